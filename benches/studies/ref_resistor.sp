* ref_resistor.sp  Reference slope with res_high_po against res_xhigh_po
* ------------------------------------------------------------------------------
* A study outside sign-off: ngspice -b benches/studies/ref_resistor.sp, with PDK_ROOT set
* Both references are the ts_ref core at its first sizes, with M1 as 32 units
* of W 5 L 2. Each resistor segment is 27.5 kohm at 27 C (res_high_po
* W 0.69 L 57.3, res_xhigh_po W 0.69 L 8.73). The start-up is left out, so a
* nodeset puts both on the working point. The res_xhigh_po body can also
* settle at a false point of hundreds of volts, so check that vgs_xhigh stays
* near 0.33 V at 27 C.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* ---------------------------------------------------------------- reference core
.subckt ref_core vdd vbn y vbp vbc
xm1  y    vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=32
xm2  vbp  y   vbn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=4
xm3  a3   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=28
xm3c vbp  vbc a3  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=28
xm4  a4   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=28
xm4c y    vbc a4  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=28
xm7  gb   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=2
xm8  gb   gb  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
xm5  vbc  vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xm6  vbc  gb  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
vss vss 0 0
.ends

.subckt r_high top
x1  top n1  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x2  n1  n2  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x3  n2  n3  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x4  n3  n4  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x5  n4  n5  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x6  n5  n6  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x7  n6  n7  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x8  n7  n8  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x9  n8  n9  0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x10 n9  n10 0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x11 n10 n11 0 sky130_fd_pr__res_high_po w=0.69 l=57.3
x12 n11 0   0 sky130_fd_pr__res_high_po w=0.69 l=57.3
.ends

.subckt r_xhigh top
x1  top n1  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x2  n1  n2  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x3  n2  n3  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x4  n3  n4  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x5  n4  n5  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x6  n5  n6  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x7  n6  n7  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x8  n7  n8  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x9  n8  n9  0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x10 n9  n10 0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x11 n10 n11 0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
x12 n11 0   0 sky130_fd_pr__res_xhigh_po w=0.69 l=8.73
.ends

* ---------------------------------------------------------------- the two references
vsupply vdd 0 {vdd}
xcore_high  vdd xh yh vbph vbch ref_core
vmeter_high xh rh 0
xr_high     rh r_high
xcore_xhigh vdd xx yx vbpx vbcx ref_core
vmeter_xhigh xx rx 0
xr_xhigh    rx r_xhigh
.nodeset v(xh)=0.33 v(xx)=0.33 v(yh)=0.8 v(yx)=0.8 v(vbph)=0.95 v(vbpx)=0.95

.control
set temps = ( -40 -25 -10 5 20 27 35 50 65 80 95 110 125 )
foreach t $temps
  option temp=$t
  op
  echo "temp $t high_ua $&i(vmeter_high) xhigh_ua $&i(vmeter_xhigh) vgs_high $&v(xh) vgs_xhigh $&v(xx)"
end

* ---------------------------------------------------------------- slopes over -40 to 125 C
option temp=-40
op
set high_cold  = $&i(vmeter_high)
set xhigh_cold = $&i(vmeter_xhigh)
set vgs_cold   = $&v(xx)
option temp=27
op
set high_27  = $&i(vmeter_high)
set xhigh_27 = $&i(vmeter_xhigh)
set vgs_27   = $&v(xx)
option temp=125
op
set high_hot  = $&i(vmeter_high)
set xhigh_hot = $&i(vmeter_xhigh)
set vgs_hot   = $&v(xx)

let slope_high_pct  = 100 * ($high_hot - $high_cold) / (165 * $high_27)
let slope_xhigh_pct = 100 * ($xhigh_hot - $xhigh_cold) / (165 * $xhigh_27)

* The same xhigh slope with the body coefficients of the kit's model
* (tc1 = -1.47e-3 - 5e-7 * 2000 /C, tc2 = 2.7e-6 /C^2, tnom 25) applied by hand,
* because ngspice drops them from the behavioural body resistor. VGS comes
* from the run without them, which is close because VGS moves only with the
* logarithm of the current.
let tc1 = -1.47e-3 - 5e-7 * 2000
let tc2 = 2.7e-6
let r25 = $vgs_27 / $xhigh_27 / (1 + tc1 * 2 + tc2 * 4)
let xhigh_cold_tc = $vgs_cold / (r25 * (1 + tc1 * (-65) + tc2 * 4225))
let xhigh_hot_tc  = $vgs_hot / (r25 * (1 + tc1 * 100 + tc2 * 10000))
let slope_xhigh_tc_pct = 100 * (xhigh_hot_tc - xhigh_cold_tc) / (165 * $xhigh_27)
print slope_high_pct slope_xhigh_pct slope_xhigh_tc_pct
.endc
.end
