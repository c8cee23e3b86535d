* current.sp  Macro supply current with the logic idle
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice
.include lib/nodeset.sp

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro and idle clock gate
xdut  vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
xload vdd fout ts_load

.ic v(xdut.xring.node0)=0

* The average is taken over 20 whole periods, because the operating point
* alone can leave the ring and the latches in a false state.
.control
tran 0.5n 9u 0 2n
let isupply = -i(vsupply)
set wr_singlescale
wrdata supply.txt v(fout) isupply
.endc
