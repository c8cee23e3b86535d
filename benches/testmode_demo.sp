* testmode_demo.sp  ts_testmode in d_cosim beside kit inverters
* ------------------------------------------------------------------------------
* Run from the project root after the cosimulation library is built:
*   ngspice -b benches/testmode_demo.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27

.param vdd   = 1.8
.param fring = 5e6
.param fclk  = 1.6e6

* ---------------------------------------------------------------- supply
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- stimulus
* Each source drives a kit inverter through 1 kohm, so every waveform is
* written inverted.
vclk  clk_src  0 pulse({vdd} 0 0 2n 2n {0.5/fclk - 2n} {1/fclk})
vring ring_src 0 pulse({vdd} 0 37n 2n 2n {0.5/fring - 2n} {1/fring})
vrst  rst_src  0 pwl(0 0 50n 0 52n {vdd} 400n {vdd} 402n 0)
vtest test_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd})

rclk  clk_src  clk_in  1k
rring ring_src ring_in 1k
rrst  rst_src  rst_in  1k
rtest test_src test_in 1k

xclk  clk_in  0 0 vdd vdd clk_ref sky130_fd_sc_hd__inv_1
xring ring_in 0 0 vdd vdd fring   sky130_fd_sc_hd__inv_1
xrst  rst_in  0 0 vdd vdd rst_n   sky130_fd_sc_hd__inv_1
xtest test_in 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- logic
ainputs [fring test_en rst_n clk_ref] [fring_d test_en_d rst_n_d clk_ref_d] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

alogic [fring_d test_en_d rst_n_d clk_ref_d] [tdo_d] testmode
.model testmode d_cosim simulation="build/cosim/ts_testmode_cosim.so" delay=100p

aoutput [tdo_d] [tdo] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* tester input
xtdo tdo 0 0 vdd vdd tdo_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
save clk_ref fring test_en rst_n tdo
tran 1n 30u

* frame decode on the falling edges of clk_ref
meas tran t_start when v(tdo)=0.9 rise=1
let t_from = t_start - 300n
meas tran t_launch when v(clk_ref)=0.9 rise=1 td=$&t_from
meas tran t_first when v(clk_ref)=0.9 fall=1 td=$&t_start
let period = 1/1.6e6
let count  = 0
let bits   = 0
let k      = 0
let failed = 0
echo frame:
while k < 22
  let t_bit = t_first + k*period
  meas tran level find v(tdo) at=$&t_bit
  if level > 0.9
    let bit = 1
  else
    let bit = 0
  end
  if k = 0
    if bit = 0
      let failed = 1
    end
  end
  if k > 0
    if k < 21
      let count = 2*count + bit
    end
  end
  if k = 21
    if bit = 1
      let failed = 1
    end
  end
  echo "  bit $&k at $&t_bit s: $&bit"
  let k = k + 1
end
let tdo_delay_ns = (t_start - t_launch)*1e9
let start_us     = t_start*1e6
let expected     = 5e6*16/1.6e6
print start_us tdo_delay_ns count expected failed
rusage trantime tranpoints
.endc

.end
