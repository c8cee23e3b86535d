# ------------------------------------------------------------------------------
# ts_ref.tcl  Layout of the threshold-referenced current source
# ------------------------------------------------------------------------------
# Coordinates are in Magic's internal unit of 5 nm.

snap internal
drc off
load ts_ref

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
set cascode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                 w 8 l 1 nf 2 botc 0]
set pullup [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w 0.5 l 20 nf 3 botc 0 viagb 100]
set casbias [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                 w 0.42 l 8 nf 1 botc 0 viagb 100]
set core [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
              w 5 l 2.8 nf 10 botc 0 viagb 100]
set follower [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
                  w 5 l 1 nf 4 botc 0 viagb 100]
set biasn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
               w 1 l 4 nf 2 botc 0 viagb 100]
set injector [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                  w 0.42 l 2 nf 1 botc 0 viagb 100]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
                  l 65.3 nx 14 viagt 100 viagb 100]
load ts_ref

# ---------------------------------------------------------------- floorplan
# Half sizes of the generated devices, ring centre to ring centre.
set unit_hw 343
set unit_hh 1731
set unit_s  229
set cas_hw  372
set cas_units 21
set cas_hh  931
set pull_hw 6201
set pull_hh 181
set cb_hw   943
set cb_hh   173
set res_hw  1703
set res_hh  7059

# Rows of different devices keep a gap, because their ring contacts do not
# line up when the rings overlap; li bridges join the rings across it.
set gap 100
set xa  800
set yB  [expr {2800 + $pull_hh}]
set yA  [expr {$yB + 2 * $pull_hh + $gap}]
set yM5 [expr {$yA + $pull_hh - $cb_hh}]
set yc  [expr {$yA + $pull_hh + $gap + $cas_hh}]
set ya  [expr {$yc + $cas_hh + $gap}]
set top [expr {$ya + 4 * 2 * $unit_hh}]

# Channel tracks between the nfets and the pfets
set track {vbn 1600 sense 1760 y 1920 vbp 2080 gbias 2240 vbc 2400}

proc colx {c} {
    global xa unit_hw
    return [expr {$xa + $unit_hw + 2 * $unit_hw * $c}]
}
proc rowy {r} {
    global ya unit_hh
    return [expr {$ya + $unit_hh + 2 * $unit_hh * $r}]
}

# Vertical metal3 of each net
set vbp_x   300
set vbc_x   500
set y_x     [colx 5]
set a3_x    [colx 8]
set a4_x    [colx 22]
set gbias_x [colx 15]
set array_right [expr {$xa + 31 * 2 * $unit_hw}]
set channel_x   [expr {$array_right + 300}]

# ---------------------------------------------------------------- mirror array
# M3 on every other column and M4 or a dummy unit between them; the second
# row is the first turned about the centre column, which holds M7, so that
# M3 and M4 share their centroid.  Dummy units ring the two rows.
set map {
    343D343D343D347D343D343D343D3
    3D343D343D343D743D343D343D343
}
set vdd_track  -1500
set gate_track 1637
set drain_track {3 -1300 4 -1100 7 -900}

for {set r 0} {$r < 4} {incr r} {
    set y [rowy $r]
    for {set c 0} {$c < 31} {incr c} {
        set x [colx $c]
        place $unit $x $y
        set kind D
        if {$r >= 1 && $r <= 2 && $c >= 1 && $c <= 29} {
            set kind [string index [lindex $map [expr {$r - 1}]] [expr {$c - 1}]]
        }
        via1 [expr {$x - $unit_s}] [expr {$y + $vdd_track}]
        via1 [expr {$x - $unit_hw}] [expr {$y + $vdd_track}]
        if {$kind eq "D"} {
            # Dummy: gate tied to its source strip, drain to vdd
            rect metal1 [expr {$x - 252}] [expr {$y + 1540}] [expr {$x - 190}] [expr {$y + 1651}]
            via1 [expr {$x + $unit_s}] [expr {$y + $vdd_track}]
        } else {
            via1 [expr {$x + $unit_s}] [expr {$y + [dict get $drain_track $kind]}]
            via1 $x [expr {$y + $gate_track}]
            lappend members($r,$kind) [expr {$x + $unit_s}]
        }
    }
    via1 $array_right [expr {$y + $vdd_track}]
    hwire metal2 [expr {$y + $vdd_track}] $xa $array_right
}

# Ring straps across the row boundaries, li bridges down to the cascodes
for {set c 0} {$c <= 31} {incr c} {
    set x [expr {$xa + 2 * $unit_hw * $c}]
    for {set r 0} {$r < 3} {incr r} {
        set y [expr {[rowy $r] + $unit_hh}]
        rect metal1 [expr {$x - 23}] [expr {$y - 20}] [expr {$x + 23}] [expr {$y + 20}]
    }
    if {$x < $xa + $cas_units * 2 * $cas_hw} {
        rect locali [expr {$x - 40}] [expr {$yc + $cas_hh}] [expr {$x + 40}] $ya
    }
}

# Row buses
foreach r {1 2} {
    set y [expr {[rowy $r]}]
    foreach {kind tx} [list 3 $a3_x 4 $a4_x 7 $gbias_x] {
        set ty [expr {$y + [dict get $drain_track $kind]}]
        set xs [lsort -integer [concat $members($r,$kind) $tx]]
        hwire metal2 $ty [lindex $xs 0] [lindex $xs end]
        via2 $tx $ty
    }
    hwire metal2 [expr {$y + $gate_track}] $vbp_x [colx 29]
    via2 $vbp_x [expr {$y + $gate_track}]
}

# ---------------------------------------------------------------- cascode row
# M3C and M4C as two-finger units in ABA order, sources on the outer strips.
set cas_track {vbp -700 y -500 a3 0 a4 200}
for {set k 0} {$k < $cas_units} {incr k} {
    set cx [expr {$xa + $cas_hw + 2 * $cas_hw * $k}]
    place $cascode $cx $yc
    if {[string index ABA [expr {$k % 3}]] eq "A"} {
        set outer a3
        set inner vbp
    } else {
        set outer a4
        set inner y
    }
    via1 [expr {$cx - 258}] [expr {$yc + [dict get $cas_track $outer]}]
    via1 [expr {$cx + 258}] [expr {$yc + [dict get $cas_track $outer]}]
    via1 $cx [expr {$yc + [dict get $cas_track $inner]}]
    rect metal1 [expr {$cx - 225}] [expr {$yc + 805}] [expr {$cx + 225}] [expr {$yc + 851}]
    via1 [expr {$cx - 129}] [expr {$yc + 837}]
    via1 [expr {$cx + 129}] [expr {$yc + 837}]
}
set cas_left  [expr {$xa + $cas_hw - 258}]
set cas_right [expr {$xa + 2 * $cas_units * $cas_hw - 372 + 258}]
hwire metal2 [expr {$yc + 837}] 32 $cas_right
hwire metal2 [expr {$yc + [dict get $cas_track vbp]}] $vbp_x $cas_right
hwire metal2 [expr {$yc + [dict get $cas_track y]}] $cas_left $cas_right
hwire metal2 [expr {$yc + [dict get $cas_track a3]}] $cas_left $cas_right
hwire metal2 [expr {$yc + [dict get $cas_track a4]}] $cas_left $cas_right
via2 $vbp_x [expr {$yc + [dict get $cas_track vbp]}]
via2 $vbc_x [expr {$yc + 837}]

# Mirror to cascode links
foreach {net tx} [list a3 $a3_x a4 $a4_x] {
    set y [expr {$yc + [dict get $cas_track $net]}]
    via2 $tx $y
    vwire metal3 $tx $y [expr {[rowy 2] + [dict get $drain_track [string index $net 1]]}] 45
}

# ---------------------------------------------------------------- start-up pull-ups and cascode bias
# MS1 to MS6 as one series chain of fingers folded over two rows: the upper
# row runs vdd, pull1, pull2, pull3 from the left, the lower row returns
# through pull4 and pull5 to sense at its left end.
set cxA [expr {$xa + 2 * $cb_hw + 200 + $pull_hw}]
place $pullup $cxA $yA
place $pullup $cxA $yB
set pull_strip0 [expr {$cxA - 6087}]
set pull_strip3 [expr {$cxA + 6087}]
set vbn_x [expr {$pull_strip0 + 2029}]
foreach y [list $yA $yB] {
    rect metal1 [expr {$pull_strip0 + 33}] [expr {$y + 55}] [expr {$pull_strip3 - 33}] [expr {$y + 101}]
    via1 $vbn_x [expr {$y + 87}]
    via2 $vbn_x [expr {$y + 87}]
    via1 $pull_strip3 [expr {$y - 36}]
    foreach x [list $pull_strip0 [expr {$pull_strip0 + 4058}] [expr {$pull_strip0 + 8116}]] {
        rect locali [expr {$x - 40}] [expr {$y + $pull_hh}] [expr {$x + 40}] [expr {$y + $pull_hh + $gap}]
    }
}
rect metal1 [expr {$pull_strip0 - 23}] [expr {$yA - 190}] [expr {$pull_strip0 + 23}] [expr {$yA - 86}]
vwire metal2 $pull_strip3 [expr {$yB - 36}] [expr {$yA - 36}]
via1 $pull_strip0 [expr {$yB - 36}]
via2 $pull_strip0 [expr {$yB - 36}]
set sense_x $pull_strip0

# M5, vbc diode
set cx5 [expr {$xa + $cb_hw}]
place $casbias $cx5 $yM5
rect metal1 [expr {$cx5 + 770}] [expr {$yM5 - 40}] [expr {$cx5 + 852}] [expr {$yM5 + 93}]
rect metal1 [expr {$cx5 - 852}] [expr {$yM5 - 190}] [expr {$cx5 - 806}] [expr {$yM5 - 78}]
via1 [expr {$cx5 + 829}] [expr {$yM5 - 36}]
hwire metal2 [expr {$yM5 - 36}] $vbc_x [expr {$cx5 + 829}]
via2 $vbc_x [expr {$yM5 - 36}]
rect locali [expr {$cx5 - 40}] [expr {$yM5 + $cb_hh}] [expr {$cx5 + 40}] [expr {$yc - $cas_hh}]

# ---------------------------------------------------------------- nfet row
# Ring bottoms sit on the vss rail; source strips run down to the rings.
proc nfet_source {x yc yb bar} {
    rect metal1 [expr {$x - 23}] [expr {$yc + $bar}] [expr {$x + 23}] [expr {$yc + $yb}]
}

# M1 (fingers 0 to 4, drain strips 0, 2 and 4 to y) and MSN (fingers 5 to
# 9, drain strips 6, 8 and 10 to sense) in one diffusion, on the odd strips
# as sources.
set core_hw 3204
set cxN [expr {$xa + $core_hw}]
set yN  [expr {60 + 626}]
place $core $cxN $yN
for {set i 0} {$i <= 10} {incr i} {
    set sx [expr {$cxN + ($i * 2 - 10) * 309}]
    if {$i % 2 == 1} {
        nfet_source $sx $yN -531 -620
    } elseif {$i < 5} {
        via1 $sx [expr {$yN + 200}]
    } else {
        via1 $sx [expr {$yN - 300}]
    }
    if {$i < 10} {via1 [expr {$sx + 309}] [expr {$yN + 533}]}
}
rect metal1 [expr {$cxN - 3057}] [expr {$yN + 501}] [expr {$cxN + 3057}] [expr {$yN + 547}]
hwire metal2 [expr {$yN + 533}] [expr {$cxN - 2781}] [expr {$cxN + 2781}]
hwire metal2 [expr {$yN + 200}] [expr {$cxN - 3090}] [expr {$cxN - 309}]
hwire metal2 [expr {$yN - 300}] [expr {$cxN + 618}] [expr {$cxN + 3090}]
set drop(y)     [list [expr {$cxN - 309}] [expr {$yN + 200}]]
set drop(sense) [list [expr {$cxN + 2163}] [expr {$yN - 300}]]
set drop(vbn)   [list [expr {$cxN - 1545}] [expr {$yN + 533}]]

# M2: strips 0, 2, 4 to vbn, 1 and 3 to vbp, gates on y
set cxF [expr {$cxN + $core_hw + 200 + 630}]
place $follower $cxF $yN
for {set i 0} {$i <= 4} {incr i} {
    set sx [expr {$cxF + ($i - 2) * 258}]
    via1 $sx [expr {$yN + ($i % 2 ? 200 : -300)}]
    if {$i < 4} {via1 [expr {$sx + 129}] [expr {$yN + 533}]}
}
rect metal1 [expr {$cxF - 483}] [expr {$yN + 501}] [expr {$cxF + 483}] [expr {$yN + 547}]
hwire metal2 [expr {$yN + 533}] [expr {$cxF - 387}] [expr {$cxF + 387}]
hwire metal2 [expr {$yN - 300}] [expr {$cxF - 516}] [expr {$cxF + 516}]
hwire metal2 [expr {$yN + 200}] [expr {$cxF - 258}] [expr {$cxF + 258}]
lappend drop(vbn) [expr {$cxF - 387}] [expr {$yN - 300}]
lappend drop(vbp) [expr {$cxF + 129}] [expr {$yN + 200}]
lappend drop(y)   [expr {$cxF + 387}] [expr {$yN + 533}]

# M8 (gbias diode) and M6 (vbc) sharing their vss strip
set cxB [expr {$cxF + 630 + 200 + 972}]
set yNB [expr {60 + 226}]
place $biasn $cxB $yNB
via1 [expr {$cxB - 858}] [expr {$yNB - 31}]
via1 [expr {$cxB + 858}] [expr {$yNB - 31}]
via2 [expr {$cxB + 858}] [expr {$yNB - 31}]
nfet_source $cxB $yNB -131 -220
rect metal1 [expr {$cxB - 825}] [expr {$yNB + 101}] [expr {$cxB + 825}] [expr {$yNB + 147}]
via1 [expr {$cxB - 429}] [expr {$yNB + 133}]
via1 [expr {$cxB + 429}] [expr {$yNB + 133}]
hwire metal2 [expr {$yNB + 133}] [expr {$cxB - 858}] [expr {$cxB + 429}]
vwire metal2 [expr {$cxB - 858}] [expr {$yNB - 31}] [expr {$yNB + 133}]
lappend drop(gbias) [expr {$cxB - 858}] [expr {$yNB + 133}]
lappend drop(vbc)   [expr {$cxB + 858}] [expr {$yNB - 31}]

# MI, the start-up injector on vbp
set cxI [expr {$cxB + 972 + 200 + 343}]
set yNI [expr {60 + 168}]
place $injector $cxI $yNI
via1 [expr {$cxI - 229}] [expr {$yNI - 31}]
via2 [expr {$cxI - 229}] [expr {$yNI - 31}]
nfet_source [expr {$cxI + 229}] $yNI -73 -160
via1 $cxI [expr {$yNI + 75}]
via2 $cxI [expr {$yNI + 75}]
lappend drop(vbp)   [expr {$cxI - 229}] [expr {$yNI - 31}]
lappend drop(sense) $cxI [expr {$yNI + 75}]

# Rings onto the vss rail
foreach {cx hw} [list $cxN $core_hw $cxF 630 $cxB 972 $cxI 343] {
    foreach dx [list [expr {100 - $hw}] [expr {$hw - 100}]] {via1 [expr {$cx + $dx}] 60}
}

# ---------------------------------------------------------------- resistor
# Twelve segments in series between vbn and vss, both ends at the bottom,
# with a dummy segment at each end of the row.  No metal3 is drawn over it.
set xr [expr {$array_right + 600 + $res_hw}]
set yr [expr {60 + $res_hh}]
place $resistor $xr $yr
proc segx {i} {
    global xr
    return [expr {$xr + ($i * 2 - 13) * 117}]
}
for {set k 1} {$k <= 11} {incr k} {
    set y [expr {$k % 2 ? $yr + 6519 : $yr - 6940}]
    rect metal1 [expr {[segx $k] - 59}] $y [expr {[segx [expr {$k + 1}]] + 59}] [expr {$y + 421}]
}
foreach {i side} {0 1 0 -1 13 1 13 -1 12 -1} {
    set y1 [expr {$yr + $side * 6900}]
    set y2 [expr {$yr + $side * 7050}]
    rect metal1 [expr {[segx $i] - 59}] [expr {min($y1, $y2)}] [expr {[segx $i] + 59}] [expr {max($y1, $y2)}]
}
foreach dx {-1500 0 1500} {via1 [expr {$xr + $dx}] 60}
via1 [segx 1] [expr {$yr - 6730}]
hwire metal2 [expr {$yr - 6730}] $channel_x [segx 1]
via2 $channel_x [expr {$yr - 6730}]
vwire metal3 $channel_x [expr {$yr - 6730}] [dict get $track vbn] 45
via2 $channel_x [dict get $track vbn]

# ---------------------------------------------------------------- channel
# Drops from the nfet row end on their track; rises to the pfets start there.
foreach net {vbn sense y vbp gbias vbc} {
    set ty [dict get $track $net]
    foreach {x y} $drop($net) {
        vwire metal3 $x $y $ty 45
        if {$y != $ty} {via2 $x $y}
        via2 $x $ty
    }
}
foreach {net x ytop} [list \
        vbp   $vbp_x   [expr {[rowy 2] + $gate_track}] \
        vbc   $vbc_x   [expr {$yc + 837}] \
        y     $y_x     [expr {$yc + [dict get $cas_track y]}] \
        gbias $gbias_x [expr {[rowy 2] + [dict get $drain_track 7]}] \
        vbn   $vbn_x   [expr {$yA + 87}] \
        sense $sense_x [expr {$yB - 36}]] {
    set ty [dict get $track $net]
    vwire metal3 $x $ty $ytop 45
    via2 $x $ty
}
via2 $y_x [expr {$yc + [dict get $cas_track y]}]
foreach {net left} [list vbn 32 sense $xa y $xa vbp $vbp_x gbias $xa vbc $vbc_x] {
    hwire metal2 [dict get $track $net] $left [expr {$net eq "vbn" ? $channel_x : $array_right - 400}]
}

# ---------------------------------------------------------------- supplies
foreach c {0 30} {
    set x [colx $c]
    vwire metal3 $x [expr {[rowy 0] + $vdd_track}] [expr {$top + 60}] 45
    for {set r 0} {$r < 4} {incr r} {via2 $x [expr {[rowy $r] + $vdd_track}]}
    via2 $x [expr {$top + 60}]
}

# One n-well over every pfet, so that the gaps between devices leave no notch
rect nwell [expr {$xa - 53}] [expr {$yB - $pull_hh - 53}] [expr {$array_right + 53}] [expr {$top + 53}]

# ---------------------------------------------------------------- ports
set right [expr {$xr + $res_hw + 200}]
pin vdd metal2 0 $top $right [expr {$top + 120}]
pin vss metal2 0 0 $right 120
hwire metal2 [expr {[rowy 2] + $gate_track}] 32 $vbp_x
pin vbp metal2 0 [expr {[rowy 2] + $gate_track - 32}] 200 [expr {[rowy 2] + $gate_track + 32}]
pin vbc metal2 0 [expr {$yc + 805}] 200 [expr {$yc + 869}]
pin vbn metal2 0 [expr {[dict get $track vbn] - 32}] 200 [expr {[dict get $track vbn] + 32}]

# ---------------------------------------------------------------- output
select top cell
puts "ts_ref bbox [box values]"
puts "ts_ref resistor [expr {$xr - $res_hw}] [expr {$yr - $res_hh}] [expr {$xr + $res_hw}] [expr {$yr + $res_hh}]"
gds write ts_ref
quit -noprompt
