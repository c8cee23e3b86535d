* modelring.sp  Ring period against current and temperature, with its load
* ------------------------------------------------------------------------------

.include lib/drive.sp

* ---------------------------------------------------------------- supplies
* vreg comes from the reference through 100 ohm onto the regulator's 2 pF.
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
rreg    vrefsrc vreg 100
xdecap  vreg 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
iring   vdd iring 1u

* ---------------------------------------------------------------- ring and load
xring vreg 0 iring ring ts_ring
xout  vreg vdd 0 ring fout ts_outbuf
xload vdd fout ts_load

.ic v(xring.node0)=0 v(xring.node1)={vref} v(xring.node2)=0 v(xring.node3)={vref}
+ v(xring.node4)=0

* ---------------------------------------------------------------- runs
* The bench writes one run a line below: a temperature, a current, and a
* transient from the operating point with the nodes held at alternate
* rails. The period settles to 0.01 % within 1 us. trtol 1 and reltol 1e-4 hold
* the mean period to about 0.05 % against a step half as long.
.control
option trtol=1 reltol=1e-4
save v(ring)
* runs
.endc
