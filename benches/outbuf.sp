* outbuf.sp  Duty cycle and delays of the output buffer at its pin load
* ------------------------------------------------------------------------------

.include lib/drive.sp

* ---------------------------------------------------------------- supplies and input
* The input swings on the vreg rail with the 40 ns ramps of a ring node.
vsupply vdd  0 {vdd}
vrail   vreg 0 {vref}
vin     in   0 pulse(0 {vref} 20n 40n 40n 60n 200n)

* ---------------------------------------------------------------- buffer and pin load
xdut  vreg vdd 0 in fout ts_outbuf
xload vdd fout ts_load

.tran 0.1n 2.2u 0 0.1n

* ---------------------------------------------------------------- duty and delays from 1 us on
.meas tran in_rise   when v(in)='vref / 2'  rise=1 td=1u
.meas tran in_fall   when v(in)='vref / 2'  fall=1 td=1u
.meas tran in_next   when v(in)='vref / 2'  rise=2 td=1u
.meas tran out_rise  when v(fout)='vdd / 2' rise=1 td=1u
.meas tran out_fall  when v(fout)='vdd / 2' fall=1 td=1u
.meas tran out_next  when v(fout)='vdd / 2' rise=2 td=1u
.meas tran duty_in_pct    param='100 * (in_fall - in_rise) / (in_next - in_rise)'
.meas tran duty_out_pct   param='100 * (out_fall - out_rise) / (out_next - out_rise)'
.meas tran duty_error_pct param='abs(duty_out_pct - duty_in_pct)'
.meas tran delay_rise_ns  param='(out_rise - in_rise) * 1e9'
.meas tran delay_fall_ns  param='(out_fall - in_fall) * 1e9'

.end
