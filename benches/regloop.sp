* regloop.sp  Regulator loop margin with the ring as its load
* ------------------------------------------------------------------------------

.include lib/drive.sp

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 pwl(0 {vref} 3u {vref} 3.01u {vref + 0.05})
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=0

* ---------------------------------------------------------------- macro with the loop open at fb
* The blocks are joined as in the top level, but for the probe between
* vreg and fb. Code 0 is the lightest load, with the output pole lowest.
xref  vdd 0 vbp vbc vbn                                ts_ref
xtrim vdd 0 vbp vbc code0 code1 code2 code3 code4 iring ts_trim
xldo  vdd 0 vref fb vbn vreg                           ts_ldo
xring vreg 0 iring ring                                ts_ring
xout  vreg vdd 0 ring fout                             ts_outbuf
xload vdd fout ts_load
vprobe fb vreg dc 0 ac 1

.ic v(xring.node0)=0

* ---------------------------------------------------------------- loop gain and step
* With fb a gate, one voltage probe gives the loop gain exactly: -v(vreg)/v(fb).
.control
ac dec 40 100 100meg
let loopdb = db(-v(vreg) / v(fb))
let loopphase = 180 / pi * cph(-v(vreg) / v(fb))
set wr_singlescale
wrdata loop.txt loopdb loopphase
tran 0.5n 7u 0 2n
wrdata step.txt v(vreg) v(ring)
.endc
