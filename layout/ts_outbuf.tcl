# ------------------------------------------------------------------------------
# ts_outbuf.tcl  Layout of the Schmitt buffer and level shifter
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- devices by column
# name  model  w  l  left  right  gate; pfet above nfet in each column
set columns {
    {MP1 pfet_01v8_lvt 0.42 0.5  vreg    sp       in       MN1 nfet_01v8 0.42 0.15 vss sn       in}
    {MP2 pfet_01v8_lvt 0.42 0.5  sp      schmitt  in       MN2 nfet_01v8 0.42 0.15 sn  schmitt  in}
    {MP3 pfet_01v8_lvt 0.42 0.5  vss     sp       schmitt  MN3 nfet_01v8 0.42 0.15 sn  vreg     schmitt}
    {MP4 pfet_01v8_lvt 0.42 0.5  vreg    shift_in schmitt  MN4 nfet_01v8 0.42 0.15 vss shift_in schmitt}
    {MP5 pfet_01v8     0.42 1    vdd     shift_a  shift_b  MN5 nfet_01v8 1    0.15 vss shift_a  schmitt}
    {MP6 pfet_01v8     0.42 1    vdd     shift_b  shift_a  MN6 nfet_01v8 1    0.15 vss shift_b  shift_in}
    {MP7 pfet_01v8     1.5  0.15 vdd     fout     shift_b  MN7 nfet_01v8 0.75 0.15 vss fout     shift_b}
}

# ---------------------------------------------------------------- floorplan
set yn      3.6
set yp      10.0
set rail_h  1.0
set top_y   12.9
set pad_gap 0.9
set well_gap 4.4
set x_first 2.0
set jump_lo 1.6
set jump_hi 12.3
# Gate tracks between the rows: two for nfet gates, two for pfet gates.
array set track {in 5.6 schmitt 5.6 shift_in 6.3 shift_a 7.0 shift_b 7.7 fout 5.6}

# ---------------------------------------------------------------- drawing helpers
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcon {x y} {
    square locali $x $y 0.17
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square mcon $x $y 0.17
}

proc via1 {x y} {
    square metal1 $x $y 0.38
    square metal2 $x $y 0.38
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.44
    square metal3 $x $y 0.44
    square via2 $x $y 0.28
}

proc wire {layer x0 y0 x1 y1 {half 0.16}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc device {name model x y args} {
    box position 0um 0um
    set params [sky130::${model}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set w [expr {($x1 - $x0) * 0.005}]
    set h [expr {($y1 - $y0) * 0.005}]
    move to [format %.3fum [expr {$x - $w / 2.0}]] [format %.3fum [expr {$y - $h / 2.0}]]
    select clear
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make
}

# Half width of the generator's guard ring around one finger of length l
proc ring_half {l} {
    return [expr {($l + 0.29) / 2.0 + 0.655}]
}

load ts_outbuf -force
box 0 0 0 0

# ---------------------------------------------------------------- column positions
set x $x_first
set previous 0
set centres {}
set offsets {}
foreach column $columns {
    lassign $column pname pmodel pw pl pleft pright pgate nname nmodel nw nl
    set offset [expr {max([ring_half $pl], [ring_half $nl]) + 0.4}]
    if {$previous > 0} {
        set step [expr {$previous + $offset + $pad_gap}]
        if {$pname eq "MP5"} {
            set step [expr {max($step, $well_gap)}]
        }
        set x [expr {$x + $step}]
    }
    lappend centres $x
    lappend offsets $offset
    set previous $offset
}
set right_edge [expr {$x + $offset + 0.8}]

# ---------------------------------------------------------------- rails and wells
rect metal1 0 0 $right_edge $rail_h
rect metal2 0 0 $right_edge $rail_h
set split [expr {([lindex $centres 3] + [lindex $offsets 3] + [lindex $centres 4] - [lindex $offsets 4]) / 2.0}]
rect metal1 0 $top_y [expr {$split - 0.25}] [expr {$top_y + $rail_h}]
rect metal2 0 $top_y [expr {$split - 0.25}] [expr {$top_y + $rail_h}]
rect metal1 [expr {$split + 0.25}] $top_y $right_edge [expr {$top_y + $rail_h}]
rect metal2 [expr {$split + 0.25}] $top_y $right_edge [expr {$top_y + $rail_h}]
for {set x 0.5} {$x < $right_edge - 0.3} {set x [expr {$x + 1.5}]} {
    via1 $x [expr {$rail_h / 2.0}]
    if {abs($x - $split) > 0.6} {
        via1 $x [expr {$top_y + $rail_h / 2.0}]
    }
}
set rail_y(vss)  [expr {$rail_h / 2.0}]
set rail_y(vreg) [expr {$top_y + $rail_h / 2.0}]
set rail_y(vdd)  [expr {$top_y + $rail_h / 2.0}]

# The vreg well holds the Schmitt pfets and the vdd well the shifter and output.
set c1 [lindex $centres 0]
set c4 [lindex $centres 3]
set c5 [lindex $centres 4]
set c7 [lindex $centres 6]
rect nwell [expr {$c1 - [ring_half 0.5] - 0.18}] [expr {$yp - 1.305}] \
    [expr {$c4 + [ring_half 0.5] + 0.18}] [expr {$yp + 1.305}]
rect nwell [expr {$c5 - [ring_half 1] - 0.18}] [expr {$yp - 1.845}] \
    [expr {$c7 + [ring_half 0.15] + 0.18}] [expr {$yp + 1.845}]

# ---------------------------------------------------------------- devices, pads and gates
# Each source and drain leaves its device sideways on metal1 to a via pad
# outside the guard ring, at the height of the channel.
foreach column $columns x $centres offset $offsets {
    lassign $column pname pmodel pw pl pleft pright pgate nname nmodel nw nl nleft nright ngate
    device $pname sky130_fd_pr__$pmodel $x $yp w $pw l $pl
    device $nname sky130_fd_pr__$nmodel $x $yn w $nw l $nl

    foreach {y l net side} [list $yp $pl $pleft -1 $yp $pl $pright 1 $yn $nl $nleft -1 $yn $nl $nright 1] {
        set stripe [expr {$x + $side * ($l + 0.29) / 2.0}]
        set pad [expr {$x + $side * $offset}]
        rect metal1 [expr {min($stripe, $pad)}] [expr {$y - 0.115}] [expr {max($stripe, $pad)}] [expr {$y + 0.115}]
        via1 $pad $y
        set pads($net,[expr {$y == $yp ? "p" : "n"}],[llength [array names pads $net,*]]) [list $pad $y]
    }

    # guard rings to their rails
    set well [expr {$pname in {MP1 MP2 MP3 MP4} ? "vreg" : "vdd"}]
    set ring [expr {$yp + $pw / 2.0 + 0.915 - 0.085}]
    mcon $x $ring
    rect metal1 [expr {$x - 0.145}] [expr {$ring - 0.115}] [expr {$x + 0.145}] [expr {$top_y + 0.5}]
    set ring [expr {$yn - $nw / 2.0 - 0.87 + 0.085}]
    mcon $x $ring
    rect metal1 [expr {$x - 0.145}] 0.5 [expr {$x + 0.145}] [expr {$ring + 0.115}]

    # The unused gate pads are below the metal1 minimum area on their own.
    set pad_half [expr {max($nl / 2.0 - 0.02, 0.145)}]
    rect metal1 [expr {$x - $pad_half}] [expr {$yn - $nw / 2.0 - 0.51}] [expr {$x + $pad_half}] [expr {$yn - $nw / 2.0 - 0.16}]
    set pad_half [expr {max($pl / 2.0 - 0.02, 0.145)}]
    rect metal1 [expr {$x - $pad_half}] [expr {$yp + $pw / 2.0 + 0.205}] [expr {$x + $pad_half}] [expr {$yp + $pw / 2.0 + 0.555}]

    # gates, joined in the column where they share a net
    set npad [expr {$yn + $nw / 2.0 + 0.16}]
    set ppad [expr {$yp - $pw / 2.0 - 0.205}]
    if {$pgate eq $ngate} {
        rect metal1 [expr {$x - 0.19}] $npad [expr {$x + 0.19}] $ppad
        via1 $x $track($ngate)
        lappend gates($ngate) $x
    } else {
        rect metal1 [expr {$x - 0.19}] $npad [expr {$x + 0.19}] [expr {$track($ngate) + 0.19}]
        via1 $x $track($ngate)
        lappend gates($ngate) $x
        rect metal1 [expr {$x - 0.19}] [expr {$track($pgate) - 0.19}] [expr {$x + 0.19}] $ppad
        via1 $x $track($pgate)
        lappend gates($pgate) $x
    }
}

# ---------------------------------------------------------------- supplies
foreach net {vss vreg vdd} {
    foreach key [array names pads $net,*] {
        lassign $pads($key) x y
        if {[string match *,p,* $key] == ($net ne "vss")} {
            wire metal2 $x $y $x $rail_y($net)
        } else {
            # MP3 drains to vss and MN3 to vreg: metal3 across the other row
            set step [expr {$y == $yp ? -0.45 : 0.45}]
            via2 $x [expr {$y + $step}]
            wire metal2 $x $y $x [expr {$y + $step}] 0.22
            wire metal3 $x [expr {$y + $step}] $x $rail_y($net) 0.22
            via2 $x $rail_y($net)
        }
    }
}

# ---------------------------------------------------------------- drains from pfet to nfet row
foreach net {schmitt shift_in shift_a shift_b fout} {
    set x [lindex $pads([lindex [array names pads $net,p,*] 0]) 0]
    via2 $x [expr {$yp - 0.45}]
    wire metal2 $x $yp $x [expr {$yp - 0.45}] 0.22
    via2 $x [expr {$yn + 0.45}]
    wire metal2 $x $yn $x [expr {$yn + 0.45}] 0.22
    wire metal3 $x [expr {$yn + 0.45}] $x [expr {$yp - 0.45}] 0.22
    via2 $x $track($net)
    lappend gates($net) $x
}

# ---------------------------------------------------------------- gate tracks
foreach net {in schmitt shift_in shift_a shift_b} {
    set xs [lsort -real $gates($net)]
    if {$net eq "in"} {
        set xs [linsert $xs 0 0]
    }
    wire metal2 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
}

# ---------------------------------------------------------------- jumpers of the Schmitt internal nodes
# sp and sn join three devices each, so one of the three is reached
# around the row, above the pfets and below the nfets.
foreach {net row level} [list sp p $jump_hi sn n $jump_lo] {
    set xs {}
    foreach key [array names pads $net,$row,*] {
        lappend xs [lindex $pads($key) 0]
        set y [lindex $pads($key) 1]
    }
    set xs [lsort -real $xs]
    wire metal2 [lindex $xs 0] $y [lindex $xs 1] $y
    wire metal2 [lindex $xs 1] $y [lindex $xs 1] $level
    wire metal2 [lindex $xs 1] $level [lindex $xs end] $level
    wire metal2 [lindex $xs end] $level [lindex $xs end] $y
}

# ---------------------------------------------------------------- ports
set fout_x [lindex $pads([lindex [array names pads fout,p,*] 0]) 0]
wire metal2 $fout_x $track(fout) $right_edge $track(fout)
port_label vreg metal2 0 $top_y 0.5 [expr {$top_y + $rail_h}]
port_label vdd  metal2 [expr {$right_edge - 0.5}] $top_y $right_edge [expr {$top_y + $rail_h}]
port_label vss  metal2 0 0 0.5 $rail_h
port_label in   metal2 0 [expr {$track(in) - 0.16}] 0.5 [expr {$track(in) + 0.16}]
port_label fout metal2 [expr {$right_edge - 0.5}] [expr {$track(fout) - 0.16}] $right_edge [expr {$track(fout) + 0.16}]

select top cell
gds write ts_outbuf
quit -noprompt
