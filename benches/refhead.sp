* refhead.sp  Headroom of ts_ref alone with bench loads
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
vsupply vdd 0 {vdd}
vmeter_ref vdd vdd_ref 0

* ---------------------------------------------------------------- reference
xref vdd_ref 0 vbp vbc vbn ts_ref

* ---------------------------------------------------------------- loads
* One trim base unit with its cascode copies a single M4 unit into the ring's
* bias level, and the lvt nfet on vbn stands for the regulator's OTA tail.
xunit unit_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1
xunit_cas unit_b vbc unit_a vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
vmeter_unit unit_b 0 0.6
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=15 l=2.8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 mult=1
xtail_load tail tail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

.control
op
let vgs1_v        = v(vbn)
let y_headroom_v  = v(vdd) - v(xref.y)
let z_minus_x_v   = v(vbp) - v(vbn)
let iunit_na      = i(vmeter_unit) * 1e9
let iref_ua       = 28 * i(vmeter_unit) * 1e6
let ref_supply_ua = i(vmeter_ref) * 1e6
print vgs1_v y_headroom_v z_minus_x_v iunit_na iref_ua ref_supply_ua
.endc
.end
