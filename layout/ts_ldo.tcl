# ------------------------------------------------------------------------------
# ts_ldo.tcl  Layout of the ring rail regulator
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
set pair_w     4
set pair_l     2
set load_w     4
set load_l     2
set tail_w     5
set tail_l     2.8
set tail_units 3
set pass_w     6
set pass_l     1
set pass_nf    4
set cc_side    22
# Cload (31 x 31 um) is over the generator's 30 um limit, so it is drawn as
# four parallel units of 15.5 x 15.5 um with the same area, in one column
# that fits over the reference's resistor array.
set cl_side    15.5
set cl_cols    1
set cl_rows    4

# ---------------------------------------------------------------- floorplan
set yn     5.5
set yp     17.1
set x_m5   6.0
set x_m1   14.2
set x_m2   18.6
set x_m6   25.0
set rail_h 1.2
set vdd_y  22.2
set edge_x 29.8
set cc_x   31.5
set cap_y  17.6
set cap_gap 2.0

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

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# A vertical or horizontal wire of width 2 * half between two points.
proc wire {layer x0 y0 x1 y1 {half 0.16}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# One kit device centred at x y; the generator's cell has its origin at the
# channel centre, so every terminal below is placed from these centres.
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

# Source and drain stripe k of a device with nf fingers of length l.
proc stripe {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make
}

load ts_ldo -force
box 0 0 0 0

# ---------------------------------------------------------------- devices
device M5 sky130_fd_pr__nfet_01v8_lvt $x_m5 $yn w $tail_w l $tail_l nf $tail_units
device M1 sky130_fd_pr__nfet_01v8_lvt $x_m1 $yn w $pair_w l $pair_l
device M2 sky130_fd_pr__nfet_01v8_lvt $x_m2 $yn w $pair_w l $pair_l
device M3 sky130_fd_pr__pfet_01v8_lvt $x_m1 $yp w $load_w l $load_l
device M4 sky130_fd_pr__pfet_01v8_lvt $x_m2 $yp w $load_w l $load_l
device M6 sky130_fd_pr__pfet_01v8_lvt $x_m6 $yp w $pass_w l $pass_l nf $pass_nf

# One well for the three pfets, so their separate wells leave no narrow gaps.
rect nwell [expr {$x_m1 - 1.98}] [expr {$yp - 4.095}] [expr {$x_m6 + 3.415}] [expr {$yp + 4.095}]

# ---------------------------------------------------------------- capacitors
set cc_cx [expr {$cc_x + $cc_side / 2.0 + 0.93}]
device C1 sky130_fd_pr__cap_mim_m3_1 $cc_cx $cap_y w $cc_side l $cc_side bconnect 0
set cc_right [expr {$cc_x + $cc_side + 1.86}]

# The generator's unit plate is (w + 1.86) x (l + 0.4) on metal3, 1.2 apart.
set cl_unit_w [expr {$cl_side + 1.86}]
set cl_unit_h [expr {$cl_side + 0.4}]
set cl_half_w [expr {($cl_cols * ($cl_unit_w + 1.2) - 1.2) / 2.0}]
set cl_half_h [expr {($cl_rows * ($cl_unit_h + 1.2) - 1.2) / 2.0}]
set cl_cx [expr {$cc_right + $cap_gap + $cl_half_w}]
set cl_cy [expr {$cl_half_h + 1.1}]
device C2 sky130_fd_pr__cap_mim_m3_1 $cl_cx $cl_cy w $cl_side l $cl_side \
    nx $cl_cols ny $cl_rows bconnect 0
set cl_left [expr {$cl_cx - $cl_half_w}]
set cl_bottom [expr {$cl_cy - $cl_half_h}]
set cl_top [expr {$cl_cy + $cl_half_h}]

# Cload bottom plates joined into one vss plane
for {set i 1} {$i < $cl_cols} {incr i} {
    set x [expr {$cl_left + $i * ($cl_unit_w + 1.2)}]
    rect metal3 [expr {$x - 1.2}] $cl_bottom $x $cl_top
}
for {set j 1} {$j < $cl_rows} {incr j} {
    set y [expr {$cl_bottom + $j * ($cl_unit_h + 1.2)}]
    rect metal3 $cl_left [expr {$y - 1.2}] [expr {$cl_cx + $cl_half_w}] $y
}

# Cload top plates joined above the array, clear of the plate contact strips
if {$cl_cols > 1} {
    set tab_x0 [expr {$cl_left + 0.2 + $cl_side / 2.0 - 0.26}]
    set tab_x1 [expr {$tab_x0 + ($cl_cols - 1) * ($cl_unit_w + 1.2) + 0.52}]
    rect metal4 $tab_x0 [expr {$cl_top + 0.3}] $tab_x1 [expr {$cl_top + 1.1}]
}

# Cc bottom plate contact (vreg) to the Cload top plate
# at the middle of a Cload unit, clear of the gaps between units
set plate_y [expr {$cl_bottom + ($cl_unit_h + 1.2) * floor(($cap_y - $cl_bottom) / ($cl_unit_h + 1.2)) + $cl_unit_h / 2.0}]
rect metal4 [expr {$cc_right - 1.0}] [expr {$plate_y - 0.4}] \
    [expr {$cl_left + 0.8}] [expr {$plate_y + 0.4}]

# ---------------------------------------------------------------- rails
rect metal1 0 0 21.0 $rail_h
rect metal2 0 0 21.0 $rail_h
rect metal1 0 $vdd_y $edge_x [expr {$vdd_y + $rail_h}]
rect metal2 0 $vdd_y $edge_x [expr {$vdd_y + $rail_h}]
for {set x 0.6} {$x < 20.6} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$rail_h / 2.0}]
}
for {set x 0.6} {$x < $edge_x} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$vdd_y + $rail_h / 2.0}]
}

# Guard rings to the rails
foreach {x ring} [list $x_m5 3.37 $x_m1 2.87 $x_m2 2.87] {
    set y [expr {$yn - $ring + 0.085}]
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] 0.5 [expr {$x + 0.145}] [expr {$y + 0.115}]
}
foreach {x ring} [list $x_m1 2.915 $x_m2 2.915 $x_m6 3.915] {
    set y [expr {$yp + $ring - 0.085}]
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$vdd_y + 0.5}]
}

# ---------------------------------------------------------------- tail
set y_hi [expr {$yn + 1.0}]
set y_lo [expr {$yn - 1.0}]
set tail_x [list [stripe $x_m5 $tail_l $tail_units 1] [stripe $x_m5 $tail_l $tail_units 3] \
    [stripe $x_m1 $pair_l 1 0] [stripe $x_m2 $pair_l 1 0]]
foreach x $tail_x {
    via1 $x $y_hi
}
wire metal2 [lindex $tail_x 0] $y_hi [lindex $tail_x end] $y_hi

# M5 sources to vss
foreach k {0 2} {
    set x [stripe $x_m5 $tail_l $tail_units $k]
    via1 $x $y_lo
    wire metal2 $x $y_lo $x 0.6
}

# ---------------------------------------------------------------- dio and pg
# Each drain climbs on metal3 from the input pair to its load.
foreach {x net} [list [stripe $x_m1 $pair_l 1 1] dio [stripe $x_m2 $pair_l 1 1] pg] {
    via1 $x $y_lo
    via2 $x [expr {$y_lo - 0.45}]
    wire metal2 $x [expr {$y_lo - 0.45}] $x $y_lo 0.22
    via1 $x [expr {$yp - 1.0}]
    via2 $x [expr {$yp - 0.55}]
    wire metal2 $x [expr {$yp - 1.0}] $x [expr {$yp - 0.55}] 0.22
    wire metal3 $x [expr {$y_lo - 0.45}] $x [expr {$yp - 0.55}] 0.25
}

# Load gates joined below the loads and tied to dio
set pad_lo [expr {$yp - $load_w / 2.0 - 0.435}]
set x_dio [stripe $x_m1 $pair_l 1 1]
rect metal1 [expr {$x_m1 - $load_l / 2.0 + 0.02}] $pad_lo [expr {$x_m2 + $load_l / 2.0 - 0.02}] [expr {$pad_lo + 0.23}]
rect metal1 [expr {$x_dio - 0.19}] [expr {$pad_lo - 0.66}] [expr {$x_dio + 0.19}] [expr {$pad_lo + 0.23}]
via1 $x_dio [expr {$pad_lo - 0.41}]
via2 $x_dio [expr {$pad_lo - 0.86}]
wire metal2 $x_dio [expr {$pad_lo - 0.86}] $x_dio [expr {$pad_lo - 0.41}] 0.22

# Pass gate on pg, which runs on to the Miller capacitor
set x_pg [stripe $x_m2 $pair_l 1 1]
set pg_y 12.8
set pass_pad [expr {$yp - $pass_w / 2.0 - 0.435}]
rect metal1 [expr {[stripe $x_m6 $pass_l $pass_nf 0] + 0.165}] $pass_pad \
    [expr {[stripe $x_m6 $pass_l $pass_nf $pass_nf] - 0.165}] [expr {$pass_pad + 0.23}]
rect metal1 [expr {$x_m6 - 0.19}] [expr {$pg_y + 0.3}] [expr {$x_m6 + 0.19}] [expr {$pass_pad + 0.23}]
via1 $x_m6 [expr {$pg_y + 0.55}]
via2 $x_m6 $pg_y
wire metal2 $x_m6 $pg_y $x_m6 [expr {$pg_y + 0.55}] 0.22
set island [expr {$cc_x - 1.65}]
wire metal3 $x_pg $pg_y $island $pg_y 0.25
via3 $island $pg_y
wire metal4 $island $pg_y [expr {$cc_x + 1.2}] $pg_y 0.4

# ---------------------------------------------------------------- vdd and vreg of the pass device
set y_vdd [expr {$yp + 1.0}]
set y_reg [expr {$yp - 1.0}]
foreach x [list [stripe $x_m1 $load_l 1 0] [stripe $x_m2 $load_l 1 0] \
        [stripe $x_m6 $pass_l $pass_nf 0] [stripe $x_m6 $pass_l $pass_nf 2] [stripe $x_m6 $pass_l $pass_nf 4]] {
    via1 $x $y_vdd
    wire metal2 $x $y_vdd $x [expr {$vdd_y + 0.6}]
}
set x_reg [expr {$edge_x - 0.5}]
foreach k {1 3} {
    via1 [stripe $x_m6 $pass_l $pass_nf $k] $y_reg
}
wire metal2 [stripe $x_m6 $pass_l $pass_nf 1] $y_reg [expr {$x_reg + 0.7}] $y_reg
wire metal2 $x_reg $y_reg $x_reg 0
via2 [expr {$x_reg + 0.7}] $y_reg
wire metal3 [expr {$x_reg + 0.7}] $y_reg [expr {$cc_x + 0.5}] $y_reg 0.25

# ---------------------------------------------------------------- Cload to the vss rail
rect metal3 20.2 0 [expr {$cl_left + 2.0}] $rail_h
via2 20.6 [expr {$rail_h / 2.0}]

# ---------------------------------------------------------------- gates to the left edge
set pad_hi [expr {$yn + $tail_w / 2.0 + 0.16}]
set x0 [expr {[stripe $x_m5 $tail_l $tail_units 0] + 0.23}]
rect metal1 $x0 $pad_hi [expr {[stripe $x_m5 $tail_l $tail_units 3] - 0.23}] [expr {$pad_hi + 0.23}]
rect metal1 $x0 $pad_hi [expr {$x0 + 0.5}] [expr {$pad_hi + 0.8}]
via1 [expr {$x0 + 0.25}] [expr {$pad_hi + 0.55}]
wire metal2 0 [expr {$pad_hi + 0.55}] [expr {$x0 + 0.25}] [expr {$pad_hi + 0.55}]
set vbn_y [expr {$pad_hi + 0.55}]

set pad_hi [expr {$yn + $pair_w / 2.0 + 0.16}]
foreach {x y} [list $x_m1 10.0 $x_m2 11.0] {
    rect metal1 [expr {$x - 0.19}] $pad_hi [expr {$x + 0.19}] [expr {$pad_hi + 1.0}]
    via1 $x [expr {$pad_hi + 0.75}]
    wire metal2 $x [expr {$pad_hi + 0.75}] $x $y
    wire metal2 0 $y $x $y
}

# ---------------------------------------------------------------- ports
port_label vdd  metal2 0 $vdd_y 0.5 [expr {$vdd_y + $rail_h}]
port_label vss  metal2 0 0 0.5 $rail_h
port_label vref metal2 0 10.84 0.5 11.16
port_label fb   metal2 0 9.84 0.5 10.16
port_label vbn  metal2 0 [expr {$vbn_y - 0.16}] 0.5 [expr {$vbn_y + 0.16}]
port_label vreg metal2 [expr {$x_reg - 0.16}] 0 [expr {$x_reg + 0.16}] 0.5

select top cell
gds write ts_ldo
quit -noprompt
