* testmode.sp  Test-mode count of the whole macro against its frequency
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice
.include lib/nodeset.sp

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro
xdut vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense

.ic v(xdut.xring.node0)=0

* ---------------------------------------------------------------- tester
* clk_ref at 1.6 MHz gives the 10 us window of 16 cycles, which closes at
* 13.75 us. From 14.15 us, in a low phase of both clocks, clk_ref runs at
* 4 MHz, the pin's highest rate, so that the frame is shifted out in 6.5 us.
* Each tester signal drives a kit inverter through 1 kohm, so its source is
* inverted.
vslow slow     0 pulse({vdd} 0 0 2n 2n 310.5n 625n)
vfast fast     0 pulse({vdd} 0 14.15u 2n 2n 123n 250n)
bclk  clk_src  0 v = time < 14.15u ? v(slow) : v(fast)
vrst  rst_src  0 pwl(0 0 50n 0 52n {vdd} 400n {vdd} 402n 0)
vtest test_src 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
rclk  clk_src  clk_in  1k
rrst  rst_src  rst_in  1k
rtest test_src test_in 1k
xclk  clk_in  0 0 vdd vdd clk_ref sky130_fd_sc_hd__inv_1
xrst  rst_in  0 0 vdd vdd rst_n   sky130_fd_sc_hd__inv_1
xtest test_in 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- test-mode logic
* fout carries the gate input of the logic's clock gate in silicon, here
* the clock pin of the kit's gate.
xgate fout 0 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
ainputs [fout test_en rst_n clk_ref] [fring_d test_en_d rst_n_d clk_ref_d] to_digital
.model to_digital adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
alogic [fring_d test_en_d rst_n_d clk_ref_d] [tdo_d] testmode
.model testmode d_cosim simulation="$ROOT/build/cosim/ts_testmode_cosim.so" delay=100p
aoutput [tdo_d] [tdo] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xtdo tdo 0 0 vdd vdd tdo_load sky130_fd_sc_hd__inv_1

* XSPICE cuts trtol to 1, which doubles the run time here. The analog
* default of 7 holds the count. KLU runs this netlist about 15 % faster
* than SPARSE.
.option xtrtol=7 klu

.control
save fout clk_ref test_en tdo
tran 1n 21.5u 0 2n
set wr_singlescale
wrdata testmode.txt v(fout) v(clk_ref) v(test_en) v(tdo)
.endc
