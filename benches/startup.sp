* startup.sp  Frequency settling from zero state after a VDD ramp
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice

* ---------------------------------------------------------------- supply ramp
* vref is the chip's reference, which rises with VDD.
vsupply vdd     0 pwl(0 0 {tramp} {vdd})
vrefsrc vrefsrc 0 pwl(0 0 {tramp} {vref})
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro and load
xdut  vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
xload vdd fout ts_load

* ---------------------------------------------------------------- solver
* The run ends 22 us after VDD reaches 1.62 V, and the final frequency is
* read over its last 2 us, from the row's 20 us on. KLU runs this netlist
* about 15 % faster than SPARSE.
.option klu
.tran 1n {tramp * min(1, 1.62 / vdd) + 22u} 0 2n uic

.control
save v(fout) v(vdd)
run
set wr_singlescale
wrdata startup.txt v(fout) v(vdd)
.endc
