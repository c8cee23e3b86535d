* tempco.sp  Whole-macro frequency at twelve temperatures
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

.ic v(xdut.xring.node0)=0

* ---------------------------------------------------------------- solver
* The slope is a difference of frequencies 15 C apart, so the read must hold
* the mean frequency to a few hundredths of a percent. A trtol of 1 does this
* over a 1 us read, where the default of 7 wandered by 0.5 %. The read starts
* 0.5 us after the kick, and what is left of its settling is alike at
* neighbouring temperatures.
.option klu trtol=1

* ---------------------------------------------------------------- temperature sweep
.control
save v(fout)
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$temperature
  tran 0.5n 1.5u 0 2n
  wrdata fout_{$temperature}.txt v(fout)
  destroy all
end
.endc
