# ------------------------------------------------------------------------------
# yuctsense.tcl  Core placement and wiring of the five blocks
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- floorplan
# The ring runs along the bottom and feeds the output buffer at its right
# end. Above it sit the trim mirror and the reference, with a gap between
# them for the bias wires, since both have their bias ports on the left.
# The regulator is mirrored, so that its load capacitor column lies over the
# reference's resistor array (x 113.1 to 130.6 um and y 0.1 to 71.1 um of
# the reference, kept clear of metal3 and above).
set channel     12.0
set tier_gap     6.0
set bias_gap    10.0
set side_gap     4.0
set array_x0   113.1
set array_y0     0.1
set ldo_lift     2.5
set bus_y       -2.4
set edge_margin  8.0

# ---------------------------------------------------------------- drawing helpers
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via2 {x y} {
    square metal2 $x $y 0.44
    square metal3 $x $y 0.44
    square via2 $x $y 0.28
}

proc wire {layer x0 y0 x1 y1 {half 0.2}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Horizontal on metal2 to xm, vertical on metal3, horizontal on metal2
# again; a jog too short for two vias stays on metal2.
proc dogleg {x0 y0 xm y1 x1} {
    if {abs($y1 - $y0) < 1.0} {
        wire metal2 $x0 $y0 $xm $y0
        wire metal2 $xm $y0 $xm $y1
        wire metal2 $xm $y1 $x1 $y1
        return
    }
    wire metal2 $x0 $y0 $xm $y0
    via2 $xm $y0
    wire metal3 $xm $y0 $xm $y1 0.25
    via2 $xm $y1
    wire metal2 $xm $y1 $x1 $y1
}

proc port_label {name x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c metal2
    port make
}

# ---------------------------------------------------------------- blocks and their ports
# Each block's size and port centres are read from its own GDS, in um.
set blocks {}
foreach block {ts_ref ts_trim ts_ldo ts_ring ts_outbuf} {
    if {[file exists $block.gds]} {
        gds read $block.gds
        lappend blocks $block
    }
}

proc read_block {block names} {
    load $block
    box values 0 0 0 0
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    set ::size($block) [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
    select clear
    foreach name $names {
        findlabel $name
        lassign [box values] x0 y0 x1 y1
        set ::port($block,$name) [list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
    }
}

set names(ts_ref)    {vdd vss vbp vbc vbn}
set names(ts_trim)   {vdd vss vbp vbc code0 code1 code2 code3 code4 iout}
set names(ts_ldo)    {vdd vss vref fb vbn vreg}
set names(ts_ring)   {vreg vss iring ring}
set names(ts_outbuf) {vreg vdd vss in fout}
# A block not drawn yet is left out with an empty size and its wires unmade.
foreach block {ts_ref ts_trim ts_ldo ts_ring ts_outbuf} {
    if {$block in $blocks} {
        read_block $block $names($block)
    } else {
        set size($block) {0 0 0 0}
        foreach name $names($block) {
            set port($block,$name) {0 0}
        }
    }
}

proc has {args} {
    foreach block $args {
        if {$block ni $::blocks} {
            return 0
        }
    }
    return 1
}

proc width {block} {
    lassign $::size($block) x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height {block} {
    lassign $::size($block) x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# ---------------------------------------------------------------- placement
set origin(ts_ring) [list $channel 0.0]
lassign $port(ts_ring,ring) - ring_y
lassign $port(ts_outbuf,in) - in_y
set origin(ts_outbuf) [list [expr {$channel + [lindex $size(ts_ring) 2] + $side_gap}] [expr {$ring_y - $in_y}]]

set tier_y [expr {[lindex $size(ts_ring) 3] + $tier_gap}]
set trim_right [expr {$channel + [lindex $size(ts_trim) 2]}]
set origin(ts_trim) [list $channel $tier_y]
set origin(ts_ref) [list [expr {$trim_right + $bias_gap}] $tier_y]
lassign $origin(ts_ref) ref_x ref_y

# The regulator is mirrored about its origin, so its x runs leftwards.
set ldo_right [lindex $size(ts_ldo) 2]
set origin(ts_ldo) [list [expr {$ref_x + $array_x0 + $ldo_right}] [expr {$ref_y + $array_y0 + $ldo_lift}]]

# Port centre in the core's coordinates
proc at {block name} {
    lassign $::origin($block) ox oy
    lassign $::port($block,$name) px py
    if {$block eq "ts_ldo"} {
        return [list [expr {$ox - $px}] [expr {$oy + $py}]]
    }
    return [list [expr {$ox + $px}] [expr {$oy + $py}]]
}

load yuctsense -force
box values 0 0 0 0
foreach block $blocks {
    lassign $origin($block) x y
    set orient [expr {$block eq "ts_ldo" ? "h" : ""}]
    box values 0 0 0 0
    getcell $block {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

lassign $origin(ts_outbuf) out_x
set right [expr {max([lindex $origin(ts_ldo) 0], $out_x + [lindex $size(ts_outbuf) 2]) + $edge_margin}]
set vdd_x [expr {$right - 3.5}]
set vss_x [expr {$right - 1.5}]

# ---------------------------------------------------------------- code inputs
foreach name {code0 code1 code2 code3 code4} {
    lassign [at ts_trim $name] x y
    if {[has ts_trim]} {
        wire metal2 0 $y $x $y 0.16
    }
    port_label $name 0 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- reference to trim mirror and regulator
# vbp and vbc leave the reference into the gap, pass over the trim mirror
# and come down the left channel to its ports.
set top_y [expr {$tier_y + [height ts_trim] + 2.0}]
foreach {name gap left step} {vbc 6.0 7.0 0.0 vbp 8.0 9.0 1.0} {
    lassign [at ts_ref $name] x0 y0
    lassign [at ts_trim $name] x1 y1
    set y [expr {$top_y + $step}]
    if {[has ts_ref ts_trim]} {
        dogleg $x0 $y0 [expr {$trim_right + $gap}] $y $left
        dogleg $left $y $left $y1 $x1
    }
}

# vbn drops through the gap, runs right between the tiers and climbs
# beside the regulator's own ports.
lassign [at ts_ref vbn] x0 y0
lassign [at ts_ldo vbn] x1 y1
lassign $origin(ts_ldo) ldo_x ldo_y
set y [expr {$tier_y - 4.0}]
if {[has ts_ref ts_ldo]} {
    dogleg $x0 $y0 [expr {$trim_right + 4.0}] $y [expr {$ldo_x + 3.5}]
    dogleg [expr {$ldo_x + 3.5}] $y [expr {$ldo_x + 3.5}] $y1 $x1
}

# ---------------------------------------------------------------- current, ring and output
# iring drops through the gap and comes down the left channel to the ring.
lassign [at ts_trim iout] x0 y0
lassign [at ts_ring iring] x1 y1
set y [expr {$tier_y - 2.0}]
if {[has ts_trim ts_ring]} {
    dogleg $x0 $y0 [expr {$trim_right + 2.0}] $y 5.0
    dogleg 5.0 $y 5.0 $y1 $x1
}

lassign [at ts_ring ring] x0 y0
lassign [at ts_outbuf in] x1
if {[has ts_ring ts_outbuf]} {
    wire metal2 $x0 $y0 $x1 $y0 0.16
}

lassign [at ts_outbuf fout] x0 y0
wire metal2 $x0 $y0 $right $y0 0.16
port_label fout [expr {$right - 0.5}] [expr {$y0 - 0.16}] $right [expr {$y0 + 0.16}]

# ---------------------------------------------------------------- vreg and fb
# The regulator's vreg port drops on metal3 to the ring's rail, and fb
# joins it under the regulator.
lassign [at ts_ldo vreg] reg_x reg_y
lassign $origin(ts_ring) ring_x ring_oy
lassign $port(ts_ring,vreg) - rail_py
set ring_rail [expr {$ring_oy + $rail_py}]

# The regulator's own vss strip runs on metal3 over its vreg port, so the
# port is left on metal2 before the drop.
set drop_y [expr {$reg_y - 1.25}]
if {[has ts_ldo ts_ring]} {
    wire metal2 $reg_x $reg_y $reg_x $drop_y
    via2 $reg_x $drop_y
    wire metal3 $reg_x $drop_y $reg_x $ring_rail 0.25
    via2 $reg_x $ring_rail
}

lassign [at ts_ldo fb] x0 y0
if {[has ts_ldo]} {
    dogleg $x0 $y0 [expr {$ldo_x + 1.5}] $drop_y $reg_x
}

set ring_end [expr {$ring_x + [lindex $size(ts_ring) 2] - 0.3}]
lassign [at ts_outbuf vreg] x1 y1
if {[has ts_ring ts_outbuf]} {
    dogleg $ring_end $ring_rail [expr {$ring_end + $side_gap / 2.0}] $y1 $x1
}

lassign [at ts_ldo vref] x0 y0
wire metal2 $x0 $y0 $right $y0 0.16
port_label vref [expr {$right - 0.5}] [expr {$y0 - 0.16}] $right [expr {$y0 + 0.16}]

# ---------------------------------------------------------------- vdd
# A metal3 trunk on the right joins the top rails of the reference and the
# mirror, the regulator's rail and the buffer's.
lassign [at ts_outbuf vdd] x0 y_low
lassign [at ts_ref vdd] - y_ref
lassign [at ts_trim vdd] - y_trim
set y_high [expr {max($y_ref, $y_trim)}]
wire metal3 $vdd_x $y_low $vdd_x $y_high 0.3
foreach {block name} {ts_ref vdd ts_trim vdd ts_outbuf vdd} {
    if {![has $block]} {
        continue
    }
    lassign [at $block $name] - y
    lassign $origin($block) ox
    wire metal2 [expr {$ox + [lindex $size($block) 2] - 0.5}] $y $vdd_x $y
    via2 $vdd_x $y
}
lassign [at ts_ldo vdd] x0 y0
wire metal2 $x0 $y0 $right $y0
via2 $vdd_x $y0
port_label vdd [expr {$right - 0.5}] [expr {$y0 - 0.2}] $right [expr {$y0 + 0.2}]

# ---------------------------------------------------------------- vss
# A metal2 bus under the ring, a metal3 trunk on the right for the
# regulator and the reference, and the left channel for the trim mirror.
rect metal2 0 [expr {$bus_y - 0.6}] [expr {$vss_x + 0.3}] [expr {$bus_y + 0.6}]
port_label vss 0 [expr {$bus_y - 0.6}] 0.5 [expr {$bus_y + 0.6}]
foreach {block name} {ts_ring vss ts_outbuf vss} {
    if {![has $block]} {
        continue
    }
    lassign [at $block $name] x y
    wire metal2 $x $bus_y $x $y
}
lassign [at ts_ldo vss] x0 ldo_vss
via2 $vss_x $bus_y
wire metal3 $vss_x $bus_y $vss_x $ldo_vss 0.3
wire metal2 $x0 $ldo_vss $vss_x $ldo_vss
via2 $vss_x $ldo_vss
lassign [at ts_ref vss] - y0
if {[has ts_ref]} {
    wire metal2 [expr {$ref_x + [lindex $size(ts_ref) 2] - 0.5}] $y0 $vss_x $y0
    via2 $vss_x $y0
}
lassign [at ts_trim vss] - y0
if {[has ts_trim]} {
    dogleg [expr {$channel + 0.3}] $y0 3.0 $bus_y 3.0
}

select top cell
gds write yuctsense
quit -noprompt
