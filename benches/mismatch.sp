* mismatch.sp  First-insertion read and two-point trim of the macro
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
* A trtol of 1 holds the truncation error of the period below 0.01 %. At the
* default of 7 the mean frequency moved by up to 0.5 % with the step limit,
* which the trim would read as degrees.
.option klu trtol=1

* ---------------------------------------------------------------- read at code 10 and 25 C
* The first insertion reads the part at code 10 and 25 C. That read is the
* untrimmed frequency of the sample, and it picks the code, because the
* ring's compression depends on its frequency. Two periods from 0.6 us fit
* in 1.4 us down to 2.9 MHz, below which the part would need a code above 31.
.control
save v(fout) v(vdd)
option temp=25
tran 0.5n 1.4u 0 2n
let half = 0.5 * v(vdd)[0]
meas tran read_start when v(fout)=$&half rise=1 td=0.6u
meas tran read_stop  when v(fout)=$&half rise=3 td=0.6u
let read_hz = 2 / (read_stop - read_start)
let code_raw = floor(28 * 5e6 / read_hz - 18 + 0.5)
let code_set = code_raw
if code_set < 0
  let code_set = 0
end
if code_set > 31
  let code_set = 31
end
print read_hz code_raw code_set
set code_value = $&code_set
destroy all

* ---------------------------------------------------------------- reads at the picked code
* The picked code goes to the drivers' gains, because alterparam and reset
* would parse the netlist a second time (7 s of each run).
let code = $code_value
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16) - 2 * floor(code / 32)
alter @e.xdrive.ebit0[gain] = $&bit0
alter @e.xdrive.ebit1[gain] = $&bit1
alter @e.xdrive.ebit2[gain] = $&bit2
alter @e.xdrive.ebit3[gain] = $&bit3
alter @e.xdrive.ebit4[gain] = $&bit4
let gain0 = @e.xdrive.ebit0[gain]
let gain1 = @e.xdrive.ebit1[gain]
let gain2 = @e.xdrive.ebit2[gain]
let gain3 = @e.xdrive.ebit3[gain]
let gain4 = @e.xdrive.ebit4[gain]
print gain4 gain3 gain2 gain1 gain0
foreach temperature -40 25 85 125
  option temp=$temperature
  tran 0.5n 1.8u 0 2n
  wrdata fout_{$temperature}.txt v(fout)
  destroy all
end
.endc
