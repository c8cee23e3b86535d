* regloop.sp  Regulator loop margin with the ring as its load
* ------------------------------------------------------------------------------

.include lib/drive.sp

* ---------------------------------------------------------------- supplies and bench bias
* The OTA tail takes vbn from a diode like the reference's M1 at 1 uA, and the
* ring runs at the code-0 current, 18/28 of that, its lightest load.
* vref steps by 40 mV up and down every 2 us from 2 us on, eight steps in
* all. At 10 mV the ring's ripple left after averaging, 0.36 mV at ff_hot,
* hid the loop's 2.6 % overshoot.
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 pulse({vref} {vref + 0.04} 2u 10n 10n 1.99u 4u)
rref    vrefsrc vref 10k
ibias   vdd vbn 1u
xbias[9:0] vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2.8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1
iring   vdd iring {18u / 28}

* ---------------------------------------------------------------- regulator with the loop open at fb
xldo  vdd 0 vref fb vbn vreg  ts_ldo
xring vreg 0 iring ring       ts_ring
xout  vreg vdd 0 ring fout    ts_outbuf
xload vdd fout ts_load
vprobe fb vreg dc 0 ac 1

.ic v(xring.node0)=0

* ---------------------------------------------------------------- loop gain and steps
* With fb a gate, one voltage probe gives the loop gain exactly: -v(vreg)/v(fb).
.control
save v(vreg) v(ring) v(fb)
ac dec 20 100 100meg
let loopdb = db(-v(vreg) / v(fb))
let loopphase = 180 / pi * cph(-v(vreg) / v(fb))
set wr_singlescale
wrdata loop.txt loopdb loopphase
tran 0.5n 18u 0 2n
wrdata step.txt v(vreg) v(ring)
.endc
