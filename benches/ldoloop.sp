* ldoloop.sp  Regulator loop margin into the lightest bench load
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref    vrefsrc vref 10k

* The tail bias copies ts_ref's vbn diode, 10 units of W 5 L 2.8 at 1 uA.
ibias vdd vbn 1u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=2.8 W=5 nf=1 m=10
+ ad='5 * 0.29' as='5 * 0.29' pd='2 * (5 + 0.29)' ps='2 * (5 + 0.29)' nrd='0.29 / 5' nrs='0.29 / 5'

* ---------------------------------------------------------------- regulator with the loop open at fb
xldo   vdd 0 vref fb vbn vreg ts_ldo
vprobe fb vreg dc 0 ac 1

* The lightest ring load, code 0 at ff_hot, puts the output pole lowest.
iload  vreg 0 1.3u
cload  vreg 0 0.2p

* ---------------------------------------------------------------- loop gain
* With fb a gate, one voltage probe gives the loop gain exactly: -v(vreg)/v(fb).
.control
ac dec 40 100 100meg
let loopdb = db(-v(vreg) / v(fb))
let loopphase = 180 / pi * cph(-v(vreg) / v(fb))
meas ac ugf_hz when loopdb=0 fall=1
meas ac phase_ugf find loopphase at=ugf_hz
let pm_deg = 180 - abs(phase_ugf)
let ugf_mhz = ugf_hz / 1e6
print pm_deg ugf_mhz
.endc
