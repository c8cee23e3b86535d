* trimmed.sp  Whole-macro frequency at the trim and end temperatures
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

* ---------------------------------------------------------------- code read at 25 C
* The code is picked as the first insertion picks it, from a read at code 10
* and 25 C, because the ring's compression depends on its frequency. The
* read spans three periods down to 1.9 MHz, which would ask for a code
* above 31.
.control
save v(fout) v(vdd)
option temp=25
tran 0.5n 2.2u 0 2n
let half = 0.5 * v(vdd)[0]
meas tran read_start when v(fout)=$&half rise=1 td=0.6u
meas tran read_stop  when v(fout)=$&half rise=4 td=0.6u
let read_hz = 3 / (read_stop - read_start)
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
* A trtol of 1 holds the truncation error of the period below 0.01 %. At the
* default of 7 the mean frequency moved by up to 0.5 % with the step limit,
* which the trim would read as degrees.
alterparam code = $code_value
reset
option trtol=1
foreach temperature -40 25 85 125
  option temp=$temperature
  tran 0.5n 1.8u 0 2n
  wrdata fout_{$temperature}.txt v(fout)
  destroy all
end
.endc
