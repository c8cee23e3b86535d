* macro.sp  Whole-macro frequency at the nominal code
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice
.include lib/nodeset.sp

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro and load
xdut  vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
xload vdd fout ts_load

* Kick one ring node, so the ring leaves its balanced operating point.
.ic v(xdut.xring.node0)=0

.control
tran 0.5n 5u 0 2n
wrdata fout.txt v(fout)
.endc
