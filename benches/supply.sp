* supply.sp  Frequency over a VDD staircase at three temperatures
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice
.include lib/nodeset.sp

* ---------------------------------------------------------------- supply staircase
* The corner's own supply first, then 1.62 to 1.98 V in steps of 90 mV.
* Each step ramps in 0.5 us, because the regulator slews its pass gate at
* 0.3 V/us, and is read over the last 1.5 us of its 4.5 us.
vsupply vdd 0 pwl(0 {vdd} 4u {vdd}
+                 4.5u 1.62 8.5u 1.62 9u 1.71 13u 1.71 13.5u 1.80 17.5u 1.80
+                 18u 1.89 22u 1.89 22.5u 1.98 26.5u 1.98)
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro and load
xdut  vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
xload vdd fout ts_load

.ic v(xdut.xring.node0)=0

* A 1 ns step holds the period-to-period jitter of the time steps to 0.14 %,
* against 0.4 % at 2 ns, which the cold end's low slope turns into degrees.
.control
foreach temperature -40 45 125
  option temp=$temperature
  tran 0.5n 26.5u 0 1n
  set wr_singlescale
  wrdata supply_{$temperature}.txt v(fout) v(vdd)
  destroy all
end
.endc
