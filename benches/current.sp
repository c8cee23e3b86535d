* current.sp  Macro supply current with the logic idle
* ------------------------------------------------------------------------------
* current.tcl runs this deck at code 10 and at the code that the part picks
* at 25 C, with the code and the file name edited in.

.include lib/drive.sp
.include ../spice/yuctsense.spice
.include ../flow/ts_testmode.spice
.include lib/nodeset.sp

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro and idle logic
* The routed test-mode logic is reset for its first 0.5 us, because the
* operating point can leave its registers in any state, and then idles with
* test_en and clk_ref low, so only the ring gate's clock pin follows fout.
* cwire is the rest of the 50 fF that fout may carry, for its wiring.
xdut   vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
vreset rst_n 0 pwl(0 0 0.5u 0 0.52u {vdd})
xlogic 0 fout rst_n tdo 0 0 vdd ts_testmode
cwire  fout 0 45f

.ic v(xdut.xring.node0)=0

* KLU, because with the logic's 3000 transistors the default solver spent a
* quarter of the run factoring.
.option klu

* The average is taken over 10 whole periods from 2.5 us, because the
* operating point alone can leave the ring and the latches in a false state.
* Ten periods of a settled ring give the same average as twenty, at half the
* cost of the logic's transistors.
.control
tran 0.5n 5u 0 2n
let isupply = -i(vsupply)
set wr_singlescale
wrdata supply.txt v(fout) isupply
.endc
