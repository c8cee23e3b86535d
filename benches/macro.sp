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

* ---------------------------------------------------------------- solver
* A trtol of 1 holds the mean frequency to about 0.01 % over five periods.
* At the default of 7 it wandered by 0.5 % with the step limit and from one
* window to the next. KLU runs this netlist about 15 % faster than SPARSE.
.option klu trtol=1

* The period settles within 0.7 us of the kick to 0.02 % at tt.
.control
save v(fout)
tran 0.5n 1.7u 0 2n
wrdata fout.txt v(fout)
.endc
