* refstart.sp  Start-up of ts_ref from zero state on a VDD ramp
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply ramp
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10

* ---------------------------------------------------------------- code 10 from logic drivers
rcode0 code0 0    1k
rcode1 code1 vdd  1k
rcode2 code2 0    1k
rcode3 code3 vdd  1k
rcode4 code4 0    1k

* ---------------------------------------------------------------- reference and trim mirror
xref  vdd 0 vbp vbc vbn ts_ref
xtrim vdd 0 vbp vbc code0 code1 code2 code3 code4 iout ts_trim

* ---------------------------------------------------------------- loads
vmeter_ring iout ring 0
xring ring ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=15 l=2.8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 mult=1
xtail_load tail tail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* ---------------------------------------------------------------- estimated wire loads
cwire_vbp  vbp  0 20f
cwire_vbc  vbc  0 20f
cwire_vbn  vbn  0 30f
cwire_iout iout 0 20f

* Gear integration, because the trapezoidal rule rings on the ammeter
* current of the diode load by several percent long after settling.
.option method=gear
.tran 10n {tramp + 40u} 0 100n uic

.control
run
wrdata refstart.txt v(vdd) i(vmeter_ring)
.endc
.end
