* supply.sp  Frequency over a VDD staircase at three temperatures
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice

* ---------------------------------------------------------------- supply staircase
* The corner's own supply first, then 1.62 to 1.98 V in steps of 90 mV,
* each held 2.5 us and read over its last 1.5 us.
vsupply vdd 0 pwl(0 {vdd} 4u {vdd}
+                 4.05u 1.62 6.5u 1.62 6.55u 1.71 9u 1.71 9.05u 1.80 11.5u 1.80
+                 11.55u 1.89 14u 1.89 14.05u 1.98 16.5u 1.98)
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro and load
xdut  vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
xload vdd fout ts_load

.ic v(xdut.xring.node0)=0

.control
foreach temperature -40 45 125
  option temp=$temperature
  tran 0.5n 16.5u 0 2n
  set wr_singlescale
  wrdata supply_{$temperature}.txt v(fout) v(vdd)
  destroy all
end
.endc
