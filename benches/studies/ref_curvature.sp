* ref_curvature.sp  Reference current over temperature and its trimmed error
* ------------------------------------------------------------------------------
* A study outside sign-off, run at its corners by
* tclsh benches/studies/ref_curvature.tcl [CORNER ...]
* which supplies the models, {vdd} and the cell netlists.

* ---------------------------------------------------------------- supply
vsupply supply 0 {vdd}
rsupply supply vdd 10
vmeter_ref vdd vdd_ref 0

* ---------------------------------------------------------------- code 10 from logic drivers
rcode0 code0 0    1k
rcode1 code1 vdd  1k
rcode2 code2 0    1k
rcode3 code3 vdd  1k
rcode4 code4 0    1k

* ---------------------------------------------------------------- reference and trim mirror
xref  vdd_ref 0 vbp vbc vbn ts_ref
xtrim vdd 0 vbp vbc code0 code1 code2 code3 code4 iout ts_trim

* ---------------------------------------------------------------- loads
vmeter_ring iout ring 0
xring ring ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=15 l=2.8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 mult=1
xtail_load tail tail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

.control
* ---------------------------------------------------------------- temperature points
* Iref is read in the resistor's last segment and the start-up release in the
* injector, so this deck needs the schematic netlist of ts_ref.
option temp=-40
op
let resistor = abs(@r.xref.xr12.rbody[i])
set iref_cold = $&resistor
set iout_cold = $&i(vmeter_ring)
let release = @m.xref.xmi.msky130_fd_pr__nfet_01v8[id]
set release_cold = $&release
set x_cold = $&v(vbn)
let zx = v(vbp) - v(vbn)
set zx_cold = $&zx

option temp=25
op
let resistor = abs(@r.xref.xr12.rbody[i])
set iref_25 = $&resistor
set iout_25 = $&i(vmeter_ring)

option temp=27
op
let resistor = abs(@r.xref.xr12.rbody[i])
set iref_27 = $&resistor
set iout_27 = $&i(vmeter_ring)
let release = @m.xref.xmi.msky130_fd_pr__nfet_01v8[id]
set release_27 = $&release
set supply_27 = $&i(vmeter_ref)

option temp=85
op
let resistor = abs(@r.xref.xr12.rbody[i])
set iref_85 = $&resistor
set iout_85 = $&i(vmeter_ring)

option temp=125
op
let resistor = abs(@r.xref.xr12.rbody[i])
set iref_hot = $&resistor
set iout_hot = $&i(vmeter_ring)
let release = @m.xref.xmi.msky130_fd_pr__nfet_01v8[id]
set release_hot = $&release
set x_hot = $&v(vbn)

* ---------------------------------------------------------------- figures
let iref_cold_ua = $iref_cold * 1e6
let iref_25_ua   = $iref_25 * 1e6
let iref_27_ua   = $iref_27 * 1e6
let iref_85_ua   = $iref_85 * 1e6
let iref_hot_ua  = $iref_hot * 1e6
let iout_27_ua   = $iout_27 * 1e6
print iref_cold_ua iref_25_ua iref_27_ua iref_85_ua iref_hot_ua iout_27_ua

* Straight line through 25 and 85 C, error read at -40 and 125 C in degrees
let trim_slope      = ($iref_85 - $iref_25) / 60
let slope_pct       = 100 * trim_slope / $iref_25
let error_cold_c    = ($iref_cold - $iref_25 + 65 * trim_slope) / trim_slope
let error_hot_c     = ($iref_hot - $iref_25 - 100 * trim_slope) / trim_slope
let trimmed_error_c = (abs(error_cold_c) + abs(error_hot_c) + abs(abs(error_cold_c) - abs(error_hot_c))) / 2
print slope_pct error_cold_c error_hot_c trimmed_error_c

* The same for the trim output at code 10, which adds the off units' leakage
let trim_slope    = ($iout_85 - $iout_25) / 60
let iout_cold_c   = ($iout_cold - $iout_25 + 65 * trim_slope) / trim_slope
let iout_hot_c    = ($iout_hot - $iout_25 - 100 * trim_slope) / trim_slope
let iout_error_c  = (abs(iout_cold_c) + abs(iout_hot_c) + abs(abs(iout_cold_c) - abs(iout_hot_c))) / 2
print iout_cold_c iout_hot_c iout_error_c

let vgs1_cold_v      = $x_cold
let vgs1_hot_v       = $x_hot
let z_minus_x_cold_v = $zx_cold
let ref_supply_ua    = $supply_27 * 1e6
let release_cold_na  = $release_cold * 1e9
let release_27_na    = $release_27 * 1e9
let release_hot_na   = $release_hot * 1e9
print vgs1_cold_v vgs1_hot_v z_minus_x_cold_v ref_supply_ua release_cold_na release_27_na release_hot_na
.endc
.end
