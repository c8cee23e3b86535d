v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ts_ref.sch  Threshold-referenced current source with start-up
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
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vbn}
T {Reference core} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2[3:0] L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=y}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M2 follower puts VGS1 across R} 40 -20 0 0 0.2 0.2 {}
T {wide, 0.1 V above X at ss_cold} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1[4:0] L=2.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {M1 W 25 L 2.8 puts VGS1 near 0.38 V at Iref / 2,} 40 180 0 0 0.2 0.2 {}
T {0.1 uA a unit, nearer moderate inversion, which} 40 200 0 0 0.2 0.2 {}
T {cuts the curvature of Iref, and L 2.8 balances} 40 220 0 0 0.2 0.2 {}
T {the trimmed error at -40 C against 125 C} 40 240 0 0 0.2 0.2 {}
T {Resistor, 12 segments and end dummies} 280 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -320 0 0 {name=R1 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -350 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 300 -290 0 0 {name=l10 lab=r1}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -240 0 0 {name=R2 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l12 lab=r1}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l13 lab=r2}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -160 0 0 {name=R3 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l15 lab=r2}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l16 lab=r3}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -80 0 0 {name=R4 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l18 lab=r3}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l19 lab=r4}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R5 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l21 lab=r4}
C {devices/lab_pin.sym} 300 30 0 0 {name=l22 lab=r5}
C {devices/lab_pin.sym} 280 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 80 0 0 {name=R6 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 50 0 0 {name=l24 lab=r5}
C {devices/lab_pin.sym} 300 110 0 0 {name=l25 lab=r6}
C {devices/lab_pin.sym} 280 80 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=R7 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l27 lab=r6}
C {devices/lab_pin.sym} 300 190 0 0 {name=l28 lab=r7}
C {devices/lab_pin.sym} 280 160 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 240 0 0 {name=R8 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 210 0 0 {name=l30 lab=r7}
C {devices/lab_pin.sym} 300 270 0 0 {name=l31 lab=r8}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 320 0 0 {name=R9 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 290 0 0 {name=l33 lab=r8}
C {devices/lab_pin.sym} 300 350 0 0 {name=l34 lab=r9}
C {devices/lab_pin.sym} 280 320 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R10 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l36 lab=r9}
C {devices/lab_pin.sym} 300 430 0 0 {name=l37 lab=r10}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 480 0 0 {name=R11 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 450 0 0 {name=l39 lab=r10}
C {devices/lab_pin.sym} 300 510 0 0 {name=l40 lab=r11}
C {devices/lab_pin.sym} 280 480 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 560 0 0 {name=R12 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 530 0 0 {name=l42 lab=r11}
C {devices/lab_pin.sym} 300 590 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 280 560 0 0 {name=l44 lab=vss}
T {12 x 31.3 kohm gives 375 kohm,} 340 -330 0 0 0.2 0.2 {}
T {Iref = VGS1 / R = 1.0 uA at tt, 27 C} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -400 0 0 {name=RD1 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -430 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 450 -370 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 640 0 0 {name=RD2 W=0.69 L=65.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 610 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 450 670 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 430 640 0 0 {name=l50 lab=vss}
T {end dummies, both terminals on vss} 470 -410 0 0 0.2 0.2 {}
T {PFET mirror, wide-swing cascode} 580 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M3[27:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l53 lab=a3}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M3C[27:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l55 lab=a3}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l56 lab=vbc}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M4[13:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l61 lab=a4}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M4C[13:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l63 lab=a4}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l64 lab=vbc}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l65 lab=y}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l66 lab=vdd}
T {M3 28 trim units, 36 nA a unit; M4 14, so M1's} 580 -100 0 0 0.2 0.2 {}
T {branch carries Iref / 2 (0.5 uA less supply)} 580 -80 0 0 0.2 0.2 {}
T {Unit W 16 L 2 is ts_trim's own: 32 um2 gives} 580 -60 0 0 0.2 0.2 {}
T {1.0 mV a unit, 0.33 mV between M3 and M4} 580 -40 0 0 0.2 0.2 {}
T {Cascode W 8 L 1, also ts_trim's, one a unit} 580 -20 0 0 0.2 0.2 {}
T {Cascode bias} 1080 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M7[1:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l69 lab=gbias}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l70 lab=vdd}
T {two units, 72 nA} 1140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l71 lab=gbias}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l72 lab=gbias}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l76 lab=vbc}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l77 lab=vbc}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l78 lab=vdd}
T {W/L 0.05 sets VSG5 about 0.15 V} 1340 -320 0 0 0.2 0.2 {}
T {above VSG3 + VSGC: VDS3 0.15 to 0.25 V} 1340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l79 lab=vbc}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l80 lab=gbias}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l82 lab=vss}
T {The leg is fed from vbp, not from X.} 1080 80 0 0 0.2 0.2 {}
T {Fed from X it lets a second state hold,} 1080 100 0 0 0.2 0.2 {}
T {with M3 and M4 in triode and the cascodes} 1080 120 0 0 0.2 0.2 {}
T {setting a current 0.13 V below VGS1.} 1080 140 0 0 0.2 0.2 {}
T {Start-up} 1580 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MS1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l85 lab=pull1}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MS2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l87 lab=pull1}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l88 lab=vbn}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l89 lab=pull2}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MS3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l91 lab=pull2}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l92 lab=vbn}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l93 lab=pull3}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l95 lab=pull3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l97 lab=pull4}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MS5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l99 lab=pull4}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l100 lab=vbn}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l101 lab=pull5}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MS6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l103 lab=pull5}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l104 lab=vbn}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l105 lab=sense}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l106 lab=vdd}
T {Six W 0.5 L 20 in series, gates on X:} 1640 -330 0 0 0.2 0.2 {}
T {34 nA at tt, 97 nA at ff_hot} 1640 -310 0 0 0.2 0.2 {}
T {(W 0.42 L 20 fails its ss model check)} 1640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MSN[4:0] L=2.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l107 lab=sense}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l108 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l110 lab=vss}
T {5 M1 units sink Iref / 2, so the} 1840 -20 0 0 0.2 0.2 {}
T {pull-up loses once X is near 0.29 V} 1840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MI L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l112 lab=sense}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l114 lab=vss}
T {Pulls vbp down while sense is high,} 1840 -220 0 0 0.2 0.2 {}
T {which wakes the mirror and the cascode bias} 1840 -200 0 0 0.2 0.2 {}
