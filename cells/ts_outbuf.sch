v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ts_outbuf.sch  Schmitt trigger and level shifter to fout
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=in}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=fout}
T {Schmitt trigger, vreg} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vreg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=schmitt_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=schmitt_p}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=schmitt}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=schmitt}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=schmitt_n}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=schmitt_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 100 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 0 {name=l17 lab=schmitt_p}
C {devices/lab_pin.sym} 230 100 0 0 {name=l18 lab=schmitt}
C {devices/lab_pin.sym} 270 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 270 100 0 0 {name=l20 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l21 lab=vreg}
C {devices/lab_pin.sym} 230 300 0 0 {name=l22 lab=schmitt}
C {devices/lab_pin.sym} 270 330 0 0 {name=l23 lab=schmitt_n}
C {devices/lab_pin.sym} 270 300 0 0 {name=l24 lab=vss}
T {Low-threshold pfets at L 0.5 work from 1.2 V at ss_cold} 60 460 0 0 0.2 0.2 {}
T {and leak little at ff_hot} 60 480 0 0 0.2 0.2 {}
T {MP3, MN3 feedback, about 0.1 V of hysteresis} 310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l25 lab=vreg}
C {devices/lab_pin.sym} 480 100 0 0 {name=l26 lab=schmitt}
C {devices/lab_pin.sym} 520 130 0 0 {name=l27 lab=shift_in}
C {devices/lab_pin.sym} 520 100 0 0 {name=l28 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 lab=shift_in}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=schmitt}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
T {Complement for the shifter} 560 140 0 0 0.2 0.2 {}
T {Level shifter, vdd} 730 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 730 100 0 0 {name=l34 lab=shift_b}
C {devices/lab_pin.sym} 770 130 0 0 {name=l35 lab=shift_a}
C {devices/lab_pin.sym} 770 100 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l38 lab=shift_a}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l39 lab=shift_b}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l41 lab=shift_a}
C {devices/lab_pin.sym} 730 300 0 0 {name=l42 lab=schmitt}
C {devices/lab_pin.sym} 770 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 770 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l45 lab=shift_b}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=shift_in}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l48 lab=vss}
T {Pull-ups L 1, weak against the pull-downs} 810 0 0 0 0.2 0.2 {}
T {whose gates reach only 1.2 V} 810 20 0 0 0.2 0.2 {}
T {Output, vdd} 1230 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MP7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l50 lab=shift_b}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l51 lab=fout}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MN7 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l53 lab=fout}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l54 lab=shift_b}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l56 lab=vss}
T {Drives 50 fF and a clock-gate pin in under 2 ns} 1310 140 0 0 0.2 0.2 {}
