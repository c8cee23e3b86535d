v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ts_trim.sch  Five-bit binary-weighted cascoded pfet trim mirror
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vbc}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=code4}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=iout}
T {Base, 18 units always on} -20 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MB[17:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=base_a}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MBC[17:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=base_a}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=vbc}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=base_b}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBS[17:0] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=base_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=iout}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {Unit W 16 L 2, 36 nA, the unit of ts_ref's M3 and M4} -20 60 0 0 0.2 0.2 {}
T {Cascode W 8 L 1, ts_ref's own cascode unit} -20 80 0 0 0.2 0.2 {}
T {Switch W 1 L 0.5 held on, so every unit sees the same drop} -20 100 0 0 0.2 0.2 {}
T {Bit 0, 1 unit} 280 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MU0 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l15 lab=bit0_a}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MC0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l17 lab=bit0_a}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l18 lab=vbc}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l19 lab=bit0_b}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MW0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 lab=bit0_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 lab=gate0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l23 lab=iout}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=vdd}
T {Bit 1, 2 units} 530 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -300 0 0 {name=MU1[1:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 570 -270 0 0 {name=l27 lab=bit1_a}
C {devices/lab_pin.sym} 570 -300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 -150 0 0 {name=MC1[1:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -180 0 0 {name=l29 lab=bit1_a}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l30 lab=vbc}
C {devices/lab_pin.sym} 570 -120 0 0 {name=l31 lab=bit1_b}
C {devices/lab_pin.sym} 570 -150 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MW1[1:0] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 0 {name=l33 lab=bit1_b}
C {devices/lab_pin.sym} 530 0 0 0 {name=l34 lab=gate1}
C {devices/lab_pin.sym} 570 30 0 0 {name=l35 lab=iout}
C {devices/lab_pin.sym} 570 0 0 0 {name=l36 lab=vdd}
T {Bit 2, 4 units} 780 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MU2[3:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l39 lab=bit2_a}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MC2[3:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l41 lab=bit2_a}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l42 lab=vbc}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l43 lab=bit2_b}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MW2[3:0] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l45 lab=bit2_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 lab=gate2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l47 lab=iout}
C {devices/lab_pin.sym} 820 0 0 0 {name=l48 lab=vdd}
T {Bit 3, 8 units} 1030 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -300 0 0 {name=MU3[7:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -330 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1070 -270 0 0 {name=l51 lab=bit3_a}
C {devices/lab_pin.sym} 1070 -300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -150 0 0 {name=MC3[7:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -180 0 0 {name=l53 lab=bit3_a}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l54 lab=vbc}
C {devices/lab_pin.sym} 1070 -120 0 0 {name=l55 lab=bit3_b}
C {devices/lab_pin.sym} 1070 -150 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MW3[7:0] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l57 lab=bit3_b}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l58 lab=gate3}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l59 lab=iout}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l60 lab=vdd}
T {Bit 4, 16 units} 1280 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MU4[15:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l63 lab=bit4_a}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MC4[15:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l65 lab=bit4_a}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l66 lab=vbc}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l67 lab=bit4_b}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MW4[15:0] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l69 lab=bit4_b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l70 lab=gate4}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l71 lab=iout}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l72 lab=vdd}
T {Code inverters, VDD logic} 1530 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -300 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -330 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l74 lab=code0}
C {devices/lab_pin.sym} 1570 -270 0 0 {name=l75 lab=gate0}
C {devices/lab_pin.sym} 1570 -300 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -220 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -250 0 0 {name=l77 lab=gate0}
C {devices/lab_pin.sym} 1530 -220 0 0 {name=l78 lab=code0}
C {devices/lab_pin.sym} 1570 -190 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1570 -220 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -130 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -160 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1530 -130 0 0 {name=l82 lab=code1}
C {devices/lab_pin.sym} 1570 -100 0 0 {name=l83 lab=gate1}
C {devices/lab_pin.sym} 1570 -130 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -50 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -80 0 0 {name=l85 lab=gate1}
C {devices/lab_pin.sym} 1530 -50 0 0 {name=l86 lab=code1}
C {devices/lab_pin.sym} 1570 -20 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1570 -50 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 40 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 10 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1530 40 0 0 {name=l90 lab=code2}
C {devices/lab_pin.sym} 1570 70 0 0 {name=l91 lab=gate2}
C {devices/lab_pin.sym} 1570 40 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 120 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 90 0 0 {name=l93 lab=gate2}
C {devices/lab_pin.sym} 1530 120 0 0 {name=l94 lab=code2}
C {devices/lab_pin.sym} 1570 150 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1570 120 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 210 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 180 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1530 210 0 0 {name=l98 lab=code3}
C {devices/lab_pin.sym} 1570 240 0 0 {name=l99 lab=gate3}
C {devices/lab_pin.sym} 1570 210 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 290 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 260 0 0 {name=l101 lab=gate3}
C {devices/lab_pin.sym} 1530 290 0 0 {name=l102 lab=code3}
C {devices/lab_pin.sym} 1570 320 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1570 290 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 380 0 0 {name=MIP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 350 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1530 380 0 0 {name=l106 lab=code4}
C {devices/lab_pin.sym} 1570 410 0 0 {name=l107 lab=gate4}
C {devices/lab_pin.sym} 1570 380 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 460 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 430 0 0 {name=l109 lab=gate4}
C {devices/lab_pin.sym} 1530 460 0 0 {name=l110 lab=code4}
C {devices/lab_pin.sym} 1570 490 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1570 460 0 0 {name=l112 lab=vss}
T {Minimum inverters: the switch gates only} 1530 560 0 0 0.2 0.2 {}
T {need a static level, code 1 turns a bit on} 1530 580 0 0 0.2 0.2 {}
