v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ts_ldo.sch  Ring rail regulator, OTA and pfet pass device
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -350 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -400 -310 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=vreg}
T {OTA load} -100 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -300 0 1 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l2 lab=dio}
C {devices/lab_pin.sym} -120 -270 0 0 {name=l3 lab=dio}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l4 lab=vdd}
T {low threshold keeps dio 0.25 V above the tail at ss_cold} -60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=dio}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
T {matched to M3} 240 -320 0 0 0.2 0.2 {}
T {OTA input pair} -100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -100 0 1 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -120 -130 0 0 {name=l9 lab=dio}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l10 lab=fb}
C {devices/lab_pin.sym} -120 -70 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l12 lab=vss}
T {weak inversion at 0.15 uA, 8 um2 for offset} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=vref}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 lab=vss}
T {fb on the diode side, so pg rises with vreg} 240 -120 0 0 0.2 0.2 {}
T {OTA tail} 50 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 100 0 0 {name=M5[2:0] L=2.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 70 70 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 30 100 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 70 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 70 100 0 0 {name=l20 lab=vss}
T {3 of the 10 units of ts_ref M1, about 0.3 uA} 90 80 0 0 0.2 0.2 {}
T {Pass device and capacitors} 500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M6 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l23 lab=vreg}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l24 lab=vdd}
T {VSD 0.42 V at 1.62 V; L 1 keeps its leakage at ff_hot far below the lightest load} 540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l26 lab=vreg}
T {1 pF pole splitting, unity gain near gm1 / Cc} 520 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l27 lab=vreg}
C {devices/lab_pin.sym} 500 30 0 0 {name=l28 lab=vss}
T {2 pF load, 20 mV ripple for one ring transition} 520 -10 0 0 0.2 0.2 {}
