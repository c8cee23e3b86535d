* ringchar.sp  Ring period against current and temperature, with its load
* ------------------------------------------------------------------------------

.include lib/drive.sp

* ---------------------------------------------------------------- supplies
* vreg comes from the reference through 100 ohm onto the regulator's 2 pF.
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
rreg    vrefsrc vreg 100
xdecap  vreg 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
vmeter  vreg vreg_ring 0
iring   vdd iring 1u

* ---------------------------------------------------------------- ring and load
xring vreg_ring 0 iring ring ts_ring
xout  vreg vdd 0 ring fout   ts_outbuf
xload vdd fout               ts_load

.ic v(xring.node0)=0 v(xring.node1)={vref} v(xring.node2)=0 v(xring.node3)={vref}
+ v(xring.node4)=0

* ---------------------------------------------------------------- code-10 current
* The trim output at code 10 and 25 C, from the trimop deck, and its slope.
.param    code10 = 1u
.param    slope  = -0.0038
.csparam  code10 = {code10}
.csparam  slope  = {slope}

* ---------------------------------------------------------------- sweep
* Each run starts from its own operating point with the nodes held at
* alternate rails, and the bias nodes settle within 1 us. The mean period
* moves with the time step: at the default tolerances it rose 0.46 % from a
* 0.4 ns to a 0.2 ns maximum step. With trtol 1 and reltol 1e-4 the two
* steps agree within 0.051 % at every point of the sweep (tt), so the sweep
* runs at those tolerances and a 0.4 ns step.
.control
option trtol=1 reltol=1e-4
set wr_singlescale
save v(ring) i(vmeter)
foreach temperature -40 25 85 125
  option temp=$temperature
  let current = code10 * (1 + slope * ($temperature - 25))
  foreach point 1 2 10
    if $point = 10
      alter iring dc = $&current
      tran 0.1n 3.2u 0 0.4n
      wrdata stage_{$temperature}.txt v(ring) i(vmeter)
    else
      alter iring dc = {$point}u
      tran 0.1n 3.2u 0 0.4n
      wrdata ring_{$temperature}_{$point}.txt v(ring)
    end
    destroy all
  end
end

* Bias legs at the code-31 current (49/28 of code 10) at -40 C.
option temp=-40
let code31 = code10 * (1 - slope * 65) * 49 / 28
alter iring dc = $&code31
save v(xring.vbp) v(iring)
op
wrdata bias_vbp.txt v(xring.vbp)
wrdata bias_diode.txt v(iring)
let sink_vdsat = @m.xring.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata bias_vdsat.txt sink_vdsat
destroy all

* Off-state leakage at the hot end. With no current the ring stops in the
* state that the initial conditions give, every node at a rail.
option temp=125
alter iring dc = 0
tran 0.1n 200n 0 0.4n
wrdata leak.txt i(vmeter)
.endc
