* modelreads.sp  Whole-macro reads at one code over temperature
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice
.include lib/nodeset.sp

.param code = 10

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code={code}

* ---------------------------------------------------------------- macro and load
xdut  vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
xload vdd fout ts_load

.ic v(xdut.xring.node0)=0

* ---------------------------------------------------------------- solver
* A trtol of 1 holds the truncation error of the period below 0.01 %.
.option klu trtol=1

* The reads run from 1.8 to 2.8 us. vreg dips by about 50 mV once the ring
* starts and recovers with a time constant of about 0.5 us, so a read from
* 0.8 us ran 0.5 % fast at 125 C (ss_cold).
.control
save v(fout)
foreach temperature 25
  option temp=$temperature
  tran 0.5n 2.8u 0 2n
  wrdata fout_{$temperature}.txt v(fout)
  destroy all
end
.endc
