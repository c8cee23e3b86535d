* trimratio.sp  Output of ts_trim at code 31 against code 0
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- bias leg
* The diode is 28 units like the trim unit, as M3 of ts_ref, so that each
* unit carries 36 nA.  The cascode gate comes from a long pfet diode on
* 72 nA, as M5 of ts_ref.
ibias vbp 0 1u
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=28
xcasbias vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
ivbc vbc 0 72n

* ---------------------------------------------------------------- two trim mirrors, code 0 and code 31
xcode0  vdd 0 vbp vbc 0   0   0   0   0   out0  ts_trim
xcode31 vdd 0 vbp vbc vdd vdd vdd vdd vdd out31 ts_trim

* ---------------------------------------------------------------- outputs into the ring's bias level
vout0  out0  0 0.6
vout31 out31 0 0.6

.control
op
let i0_ua           = i(vout0) * 1e6
let i31_ua          = i(vout31) * 1e6
let ratio           = i31_ua / i0_ua
let ratio_error_pct = 100 * abs(ratio / (49 / 18) - 1)
print i0_ua i31_ua ratio ratio_error_pct
.endc
.end
