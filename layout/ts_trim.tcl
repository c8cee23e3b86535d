# ------------------------------------------------------------------------------
# ts_trim.tcl  Layout of the five-bit trim mirror
# ------------------------------------------------------------------------------
# Coordinates are in Magic's internal unit of 5 nm.

snap internal
drc off
load ts_trim

# ---------------------------------------------------------------- drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
    rect metal3 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
    rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

proc hwire {layer y x1 x2 {half 32}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 32}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc place {cell x y {orient {}}} {
    box values $x $y $x $y
    getcell $cell {*}$orient child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Strip i of an nf-finger device: x offset from its centre at a finger pitch
# of L + 0.29 um.
proc strip {i nf pitch} {
    return [expr {($i * 2 - $nf) * $pitch / 2}]
}

# ---------------------------------------------------------------- devices
set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
              w 16 l 2 nf 1 botc 0 viagl 100 viagr 100]
foreach nf {18 16 8 4 2 1} {
    set cascode($nf) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                          w 8 l 1 nf $nf botc 0]
    set switch($nf) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                         w 1 l 0.5 nf $nf botc 0]
}
set invp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
              w 0.42 l 0.15 nf 1 botc 0 viagb 100]
set invn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 0.42 l 0.15 nf 1 botc 0 viagb 100]
load ts_trim

# ---------------------------------------------------------------- floorplan
# Half sizes and pitches of the generated devices, ring centre to ring centre.
set unit_hw   343
set unit_hh   1731
set unit_s    229
set cas_pitch 258
set cas_hh    931
set sw_pitch  158
set sw_hh     231
set inv_hh    173
set invn_hh   168

# Rows of different devices keep a gap, because their ring contacts do not
# line up when the rings overlap; li bridges join the rings across it.
set gap 100
set xa  600
set yn  228
set yp  [expr {$yn + $invn_hh + 1000 + $inv_hh}]
set ys  [expr {$yp + $inv_hh + $gap + $sw_hh}]
set yc  [expr {$ys + $sw_hh + $gap + $cas_hh}]
set ya  [expr {$yc + $cas_hh + $gap}]
set top [expr {$ya + 5 * 2 * $unit_hh}]

# Groups in track order: base, then bits 0 to 4
set groups  {B 0 1 2 3 4}
set nunits  {B 18 0 1 1 2 2 4 3 8 4 16}
set gindex  {B 0 0 1 1 2 2 3 3 4 4 5}

# ---------------------------------------------------------------- unit array
# Common-centroid map of the 49 units, point-symmetric about the centre,
# inside a ring of dummy units (D also marks the spare symmetric pair).
set map {
    4BB3443B24BB4423B
    DB14B34B0B43B41BD
    B3244BB42B3443BB4
}

proc colx {c} {
    global xa unit_hw
    return [expr {$xa + $unit_hw + 2 * $unit_hw * $c}]
}
proc rowy {r} {
    global ya unit_hh
    return [expr {$ya + $unit_hh + 2 * $unit_hh * $r}]
}

# Drain tracks below the centre, vdd near the bottom, gate above the diffusion
set vdd_track  -1500
set gate_track 1637
proc drain_track {g} {return [expr {-1300 + 200 * $g}]}

# a-trunk column of each group on metal3
set trunk_col {B 3 0 6 1 9 2 12 3 15 4 17}

for {set r 0} {$r < 5} {incr r} {
    set y [rowy $r]
    for {set c 0} {$c < 19} {incr c} {
        set x [colx $c]
        place $unit $x $y
        set kind D
        if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 17} {
            set kind [string index [lindex $map [expr {$r - 1}]] [expr {$c - 1}]]
        }
        via1 [expr {$x - $unit_s}] [expr {$y + $vdd_track}]
        via1 [expr {$x - $unit_hw}] [expr {$y + $vdd_track}]
        if {$kind eq "D"} {
            # Dummy: gate tied to its source strip, drain to vdd
            rect metal1 [expr {$x - 252}] [expr {$y + 1540}] [expr {$x - 190}] [expr {$y + 1651}]
            via1 [expr {$x + $unit_s}] [expr {$y + $vdd_track}]
        } else {
            set g [dict get $gindex $kind]
            via1 [expr {$x + $unit_s}] [expr {$y + [drain_track $g]}]
            via1 $x [expr {$y + $gate_track}]
            lappend members($r,$g) [expr {$x + $unit_s}]
        }
    }
    via1 [expr {[colx 18] + $unit_hw}] [expr {$y + $vdd_track}]
    hwire metal2 [expr {$y + $vdd_track}] [expr {[colx 0] - $unit_hw}] [expr {[colx 18] + $unit_hw}]
}

# Ring straps across the row boundaries
for {set c 0} {$c <= 19} {incr c} {
    set x [expr {$xa + 2 * $unit_hw * $c}]
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {[rowy $r] + $unit_hh}]
        rect metal1 [expr {$x - 23}] [expr {$y - 20}] [expr {$x + 23}] [expr {$y + 20}]
    }
    rect locali [expr {$x - 40}] [expr {$yc + $cas_hh}] [expr {$x + 40}] $ya
}

# Row buses of the drains and the gate
set vbp_x 245
for {set r 1} {$r <= 3} {incr r} {
    set y [rowy $r]
    foreach kind $groups {
        set g [dict get $gindex $kind]
        if {![info exists members($r,$g)]} continue
        set tx [colx [dict get $trunk_col $kind]]
        set xs [lsort -integer [concat $members($r,$g) $tx]]
        hwire metal2 [expr {$y + [drain_track $g]}] [lindex $xs 0] [lindex $xs end]
        via2 $tx [expr {$y + [drain_track $g]}]
        lappend trunk_y($g) [expr {$y + [drain_track $g]}]
    }
    hwire metal2 [expr {$y + $gate_track}] $vbp_x [colx 17]
    via2 $vbp_x [expr {$y + $gate_track}]
}
vwire metal3 $vbp_x [expr {[rowy 1] + $gate_track}] [expr {[rowy 3] + $gate_track}] 45

# ---------------------------------------------------------------- cascode row
# Even strips are the sources (a nets), odd strips the drains (b nets).
proc cascode_track {side g} {
    return [expr {-790 + 120 * ($side eq "a" ? 6 + $g : $g)}]
}

set x $xa
foreach kind {B 4 3 2 1 0} {
    set nf [dict get $nunits $kind]
    set g [dict get $gindex $kind]
    set hw [expr {$nf * $cas_pitch / 2 + 114}]
    set cx [expr {$x + $hw}]
    place $cascode($nf) $cx $yc
    set cas_x($g) $cx
    set cas_hw($g) $hw
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + [strip $i $nf $cas_pitch]}]
        set side [expr {$i % 2 ? "b" : "a"}]
        via1 $sx [expr {$yc + [cascode_track $side $g]}]
        lappend cas_strips($side,$g) $sx
    }
    # Gate bar across the fingers, tapped to vbc at every finger
    set x1 [expr {$cx + [strip 0 $nf $cas_pitch] + 33}]
    set x2 [expr {$cx + [strip $nf $nf $cas_pitch] - 33}]
    rect metal1 $x1 [expr {$yc + 805}] $x2 [expr {$yc + 851}]
    for {set i 0} {$i < $nf} {incr i} {
        via1 [expr {$cx + [strip $i $nf $cas_pitch] + $cas_pitch / 2}] [expr {$yc + 837}]
    }
    set x [expr {$cx + $hw}]
}
set cas_end $x
hwire metal2 [expr {$yc + 837}] 32 [expr {$cas_end - 114}]

# a nets up to the array
foreach kind $groups {
    set g [dict get $gindex $kind]
    set tx [colx [dict get $trunk_col $kind]]
    set y [expr {$yc + [cascode_track a $g]}]
    set xs [lsort -integer [concat $cas_strips(a,$g) $tx]]
    hwire metal2 $y [lindex $xs 0] [lindex $xs end]
    via2 $tx $y
    set ys_top [lindex [lsort -integer $trunk_y($g)] end]
    vwire metal3 $tx $y $ys_top 45
}

# ---------------------------------------------------------------- switch row
# Flipped, so that the gates face the code inverters below.  Even strips are
# the sources (b nets), odd strips drive iout.
set x $xa
foreach kind {B 4 3 2 1 0} {
    set nf [dict get $nunits $kind]
    set g [dict get $gindex $kind]
    set hw [expr {$nf * $sw_pitch / 2 + 114}]
    set cx [expr {$x + $hw}]
    place $switch($nf) $cx $ys v
    set sw_x($g) $cx
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + [strip $i $nf $sw_pitch]}]
        if {$i % 2} {
            via1 $sx [expr {$ys + 104}]
        } else {
            via1 $sx [expr {$ys - 32}]
            lappend sw_strips($g) $sx
        }
    }
    set x1 [expr {$cx + [strip 0 $nf $sw_pitch] + 33}]
    set x2 [expr {$cx + [strip $nf $nf $sw_pitch] - 33}]
    rect metal1 $x1 [expr {$ys - 151}] $x2 [expr {$ys - 105}]
    via1 $cx [expr {$ys - 157}]

    # b net from the cascode down to the switch
    set bx [expr {$cx - $sw_pitch / 2}]
    set xs [lsort -integer [concat $sw_strips($g) $bx]]
    hwire metal2 [expr {$ys - 32}] [lindex $xs 0] [lindex $xs end]
    set yb [expr {$yc + [cascode_track b $g]}]
    set xs [lsort -integer [concat $cas_strips(b,$g) $bx]]
    hwire metal2 $yb [lindex $xs 0] [lindex $xs end]
    via2 $bx $yb
    via2 $bx [expr {$ys - 32}]
    vwire metal3 $bx $yb [expr {$ys - 32}] 45
    rect locali [expr {$cx - 40}] [expr {$ys + $sw_hh}] [expr {$cx + 40}] [expr {$yc - $cas_hh}]
    set x [expr {$cx + $hw}]
}
set right [expr {$cas_end + 400}]
hwire metal2 [expr {$ys + 104}] [expr {$xa + 114}] [expr {$right - 32}]

# ---------------------------------------------------------------- code inverters
# Each inverter sits under its switch, its drain line rising straight to the
# switch gate.  The input leaves on metal3 in the gap above the nfets.
set track 0
foreach kind {0 1 2 3 4} {
    set g [dict get $gindex $kind]
    set cx [expr {$sw_x($g) - 44}]
    place $invp $cx $yp
    place $invn $cx $yn
    foreach {y yt gy pad} [list $yp 6 79 47 $yn 11 75 43] {
        # Source strip to the ring, gate pad out to the left
        rect metal1 [expr {$cx - 67}] [expr {$y - 160}] [expr {$cx - 21}] [expr {$y + $yt - 84}]
        rect metal1 [expr {$cx - 132}] [expr {$y + $pad}] [expr {$cx + 29}] [expr {$y + $pad + 46}]
        via1 [expr {$cx - 100}] [expr {$y + $gy}]
        via1 [expr {$cx + 44}] [expr {$y + $yt - 42}]
    }
    rect locali [expr {$cx - 40}] [expr {$yp + $inv_hh}] [expr {$cx + 40}] [expr {$ys - $sw_hh}]
    vwire metal2 [expr {$cx - 100}] [expr {$yn + 75}] [expr {$yp + 79}]
    vwire metal2 [expr {$cx + 44}] [expr {$yn - 31}] [expr {$ys - 157}]

    set ty [expr {$yp - $inv_hh - 180 - 160 * $track}]
    via2 [expr {$cx - 100}] $ty
    hwire metal3 $ty 100 [expr {$cx - 100}] 45
    via2 100 $ty
    pin code$kind metal2 0 [expr {$ty - 45}] 145 [expr {$ty + 45}]
    incr track
}

# Base switches held on from vss
vwire metal2 $sw_x(0) 60 [expr {$ys - 157}]

# ---------------------------------------------------------------- supplies
# The nfet rings sit on the vss rail; every array row strap reaches the vdd
# rail through the trunks over the dummy columns.
foreach kind {0 1 2 3 4} {
    set cx [expr {$sw_x([dict get $gindex $kind]) - 44}]
    via1 [expr {$cx - 44}] 60
    via1 [expr {$cx + 120}] 60
}
foreach c {0 18} {
    set x [colx $c]
    vwire metal3 $x [expr {[rowy 0] + $vdd_track}] [expr {$top + 60}] 45
    for {set r 0} {$r < 5} {incr r} {via2 $x [expr {[rowy $r] + $vdd_track}]}
    via2 $x [expr {$top + 60}]
}

# One n-well over every pfet, so that the gaps between devices leave no notch
rect nwell [expr {$xa - 53}] [expr {$yp - $inv_hh - 53}] [expr {$cas_end + 53}] [expr {$top + 53}]

# ---------------------------------------------------------------- ports
pin vdd  metal2 0 [expr {$top + 0}] $right [expr {$top + 120}]
pin vss  metal2 0 0 $right 120
pin vbp  metal2 0 [expr {[rowy 2] + $gate_track - 32}] 200 [expr {[rowy 2] + $gate_track + 32}]
pin vbc  metal2 0 [expr {$yc + 805}] 200 [expr {$yc + 869}]
pin iout metal2 [expr {$right - 200}] [expr {$ys + 72}] $right [expr {$ys + 136}]
hwire metal2 [expr {[rowy 2] + $gate_track}] 32 $vbp_x

# ---------------------------------------------------------------- output
select top cell
puts "ts_trim bbox [box values]"
gds write ts_trim
quit -noprompt
