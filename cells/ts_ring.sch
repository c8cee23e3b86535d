v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ts_ring.sch  Five-stage steered-current ring on vreg
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=iring}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=ring}
T {Bias legs} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MD[1:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=iring}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=iring}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {MD is two units of the stage nfet source, so iring is twice the stage current} 40 360 0 0 0.2 0.2 {}
T {Sources run in saturation behind switches on their drains,} 40 380 0 0 0.2 0.2 {}
T {so the bias legs need no copies of the switches} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 300 0 0 {name=CBN model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 270 0 0 {name=l5 lab=iring}
C {devices/lab_pin.sym} -150 330 0 0 {name=l6 lab=vss}
T {0.5 pF on each bias node} -250 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 100 0 0 {name=MP L=10 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=vreg}
C {devices/lab_pin.sym} 230 100 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 270 130 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 270 100 0 0 {name=l10 lab=vreg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CBP model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 400 130 0 0 {name=l12 lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 300 0 0 {name=MB L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 230 300 0 0 {name=l14 lab=iring}
C {devices/lab_pin.sym} 270 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 270 300 0 0 {name=l16 lab=vss}
T {MB is one stage nfet source, MP one stage pfet source} 310 170 0 0 0.2 0.2 {}
T {Steered stages} 480 -120 0 0 0.3 0.3 {}
T {Both sources conduct all the time. Each drain goes to the node or, through a held-on} 480 -90 0 0 0.2 0.2 {}
T {copy of its switch, to the far rail, so it sits where the switch needs it when it turns on} 480 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MCP[4:0] L=10 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l17 lab=vreg}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l19 lab=pdrain4,pdrain3,pdrain2,pdrain1,pdrain0}
C {devices/lab_pin.sym} 520 0 0 0 {name=l20 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MSP[4:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l21 lab=pdrain4,pdrain3,pdrain2,pdrain1,pdrain0}
C {devices/lab_pin.sym} 480 100 0 0 {name=l22 lab=buf3,buf2,buf1,buf0,buf4}
C {devices/lab_pin.sym} 520 130 0 0 {name=l23 lab=node4,node3,node2,node1,node0}
C {devices/lab_pin.sym} 520 100 0 0 {name=l24 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MRP[4:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l25 lab=pdrain4,pdrain3,pdrain2,pdrain1,pdrain0}
C {devices/lab_pin.sym} 680 100 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 720 130 0 0 {name=l27 lab=pdump4,pdump3,pdump2,pdump1,pdump0}
C {devices/lab_pin.sym} 720 100 0 0 {name=l28 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MDN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l29 lab=pdump4,pdump3,pdump2,pdump1,pdump0}
C {devices/lab_pin.sym} 680 200 0 0 {name=l30 lab=buf3,buf2,buf1,buf0,buf4}
C {devices/lab_pin.sym} 720 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 200 0 0 {name=l32 lab=vss}
T {MRP copies MSP held on into vss} 760 60 0 0 0.2 0.2 {}
T {MDN dumps the pfet source while the node falls} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MSN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l33 lab=node4,node3,node2,node1,node0}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 lab=buf3,buf2,buf1,buf0,buf4}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 lab=ndrain4,ndrain3,ndrain2,ndrain1,ndrain0}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MCN[4:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l37 lab=ndrain4,ndrain3,ndrain2,ndrain1,ndrain0}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=iring}
C {devices/lab_pin.sym} 520 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MRN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l41 lab=ndump4,ndump3,ndump2,ndump1,ndump0}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 lab=vreg}
C {devices/lab_pin.sym} 720 430 0 0 {name=l43 lab=ndrain4,ndrain3,ndrain2,ndrain1,ndrain0}
C {devices/lab_pin.sym} 720 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MDP[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l45 lab=vreg}
C {devices/lab_pin.sym} 680 300 0 0 {name=l46 lab=buf3,buf2,buf1,buf0,buf4}
C {devices/lab_pin.sym} 720 330 0 0 {name=l47 lab=ndump4,ndump3,ndump2,ndump1,ndump0}
C {devices/lab_pin.sym} 720 300 0 0 {name=l48 lab=vreg}
T {MRN copies MSN held on from vreg} 760 450 0 0 0.2 0.2 {}
T {MDP feeds the nfet source while the node rises} 760 470 0 0 0.2 0.2 {}
T {Switches at minimum size: their gate overlap} 480 500 0 0 0.2 0.2 {}
T {kicks the node at every edge} 480 520 0 0 0.2 0.2 {}
T {MSP and MRP low-threshold at L 0.5, so the pfet source} 480 540 0 0 0.2 0.2 {}
T {keeps its saturation voltage at ss_cold} 480 560 0 0 0.2 0.2 {}
T {Rail clamps} 980 -120 0 0 0.3 0.3 {}
T {A clamp holds the node at its rail from the node's own trip to the next switching edge,} 980 -90 0 0 0.2 0.2 {}
T {so each ramp starts from the rail and not from where the source's triode tail left it} 980 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MLP[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l49 lab=vreg}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=buf3,buf2,buf1,buf0,buf4}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l51 lab=clamp_p4,clamp_p3,clamp_p2,clamp_p1,clamp_p0}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l52 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MKP[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l53 lab=clamp_p4,clamp_p3,clamp_p2,clamp_p1,clamp_p0}
C {devices/lab_pin.sym} 980 100 0 0 {name=l54 lab=mid4,mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l55 lab=node4,node3,node2,node1,node0}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l56 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MKN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l57 lab=node4,node3,node2,node1,node0}
C {devices/lab_pin.sym} 980 300 0 0 {name=l58 lab=mid4,mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l59 lab=clamp_n4,clamp_n3,clamp_n2,clamp_n1,clamp_n0}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MLN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l61 lab=clamp_n4,clamp_n3,clamp_n2,clamp_n1,clamp_n0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l62 lab=buf3,buf2,buf1,buf0,buf4}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l64 lab=vss}
T {The switch signal gates the device at the rail. Next to the node, a floating} 1060 450 0 0 0.2 0.2 {}
T {clamp node would dump its charge onto the node at the switching edge} 1060 470 0 0 0.2 0.2 {}
T {No node MIM. The drawn wiring puts 4.6 fF on each node beside} 1200 160 0 0 0.2 0.2 {}
T {about 11 fF of devices, and the smallest MIM (1 um) would slow} 1200 180 0 0 0.2 0.2 {}
T {the drawn ring to 4.0 MHz, under the 4.5 MHz floor} 1200 200 0 0 0.2 0.2 {}
T {Buffers and output taps} 1380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=MIP[4:0] L=0.35 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l67 lab=vreg}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l68 lab=node4,node3,node2,node1,node0}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l69 lab=mid4,mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l70 lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MIN[4:0] L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l71 lab=mid4,mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l72 lab=node4,node3,node2,node1,node0}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l74 lab=vss}
T {First inverter W 1.26: at ss_cold, -40 C it switches near threshold,} 1460 360 0 0 0.2 0.2 {}
T {and W 0.84 let the fixed delay rise by 4 ns there} 1460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 100 0 0 {name=MBP[4:0] L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 70 0 0 {name=l75 lab=vreg}
C {devices/lab_pin.sym} 1630 100 0 0 {name=l76 lab=mid4,mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 1670 130 0 0 {name=l77 lab=buf4,buf3,buf2,buf1,buf0}
C {devices/lab_pin.sym} 1670 100 0 0 {name=l78 lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 300 0 0 {name=MBN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 270 0 0 {name=l79 lab=buf4,buf3,buf2,buf1,buf0}
C {devices/lab_pin.sym} 1630 300 0 0 {name=l80 lab=mid4,mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 1670 330 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1670 300 0 0 {name=l82 lab=vss}
T {Low-threshold second inverter: with standard devices its} 1710 360 0 0 0.2 0.2 {}
T {delay fell from 1.8 to 0.5 ns over -40 to 125 C at ss_cold} 1710 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MTP[4:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l83 lab=vreg}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l84 lab=buf4,buf3,buf2,buf1,buf0}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l85 lab=ring,tap3,tap2,tap1,tap0}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l86 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MTN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l87 lab=ring,tap3,tap2,tap1,tap0}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l88 lab=buf4,buf3,buf2,buf1,buf0}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l90 lab=vss}
T {A tap on every stage loads the ring evenly, standard pfet for} 1960 360 0 0 0.2 0.2 {}
T {low leakage at ff_hot, and stage 4's tap is the output} 1960 380 0 0 0.2 0.2 {}
T {Estimated wiring} -20 620 0 0 0.3 0.3 {}
T {Each net's wiring in the extracted ring, to vss: its capacitance to the rails and bias nets} -20 650 0 0 0.2 0.2 {}
T {and half its coupling to other nets. The LVS netlist leaves these out} -20 670 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 750 0 0 {name=cwire_node[4:0] m=1 value=3.7f}
C {devices/lab_pin.sym} 0 720 0 0 {name=l91 lab=node4,node3,node2,node1,node0}
C {devices/lab_pin.sym} 0 780 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 150 750 0 0 {name=cwire_mid[4:0] m=1 value=5.0f}
C {devices/lab_pin.sym} 150 720 0 0 {name=l93 lab=mid4,mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 150 780 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 300 750 0 0 {name=cwire_buf[3:0] m=1 value=10f}
C {devices/lab_pin.sym} 300 720 0 0 {name=l95 lab=buf3,buf2,buf1,buf0}
C {devices/lab_pin.sym} 300 780 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 450 750 0 0 {name=cwire_return m=1 value=27.7f}
C {devices/lab_pin.sym} 450 720 0 0 {name=l97 lab=buf4}
C {devices/lab_pin.sym} 450 780 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 600 750 0 0 {name=cwire_pdrain[4:0] m=1 value=4.2f}
C {devices/lab_pin.sym} 600 720 0 0 {name=l99 lab=pdrain4,pdrain3,pdrain2,pdrain1,pdrain0}
C {devices/lab_pin.sym} 600 780 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 750 750 0 0 {name=cwire_ndrain[4:0] m=1 value=3.4f}
C {devices/lab_pin.sym} 750 720 0 0 {name=l101 lab=ndrain4,ndrain3,ndrain2,ndrain1,ndrain0}
C {devices/lab_pin.sym} 750 780 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 900 750 0 0 {name=cwire_pdump[4:0] m=1 value=1.6f}
C {devices/lab_pin.sym} 900 720 0 0 {name=l103 lab=pdump4,pdump3,pdump2,pdump1,pdump0}
C {devices/lab_pin.sym} 900 780 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1050 750 0 0 {name=cwire_ndump[4:0] m=1 value=1.8f}
C {devices/lab_pin.sym} 1050 720 0 0 {name=l105 lab=ndump4,ndump3,ndump2,ndump1,ndump0}
C {devices/lab_pin.sym} 1050 780 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1200 750 0 0 {name=cwire_clamp_p[4:0] m=1 value=1.8f}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l107 lab=clamp_p4,clamp_p3,clamp_p2,clamp_p1,clamp_p0}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 1350 750 0 0 {name=cwire_clamp_n[4:0] m=1 value=1.8f}
C {devices/lab_pin.sym} 1350 720 0 0 {name=l109 lab=clamp_n4,clamp_n3,clamp_n2,clamp_n1,clamp_n0}
C {devices/lab_pin.sym} 1350 780 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 1500 750 0 0 {name=cwire_tap[3:0] m=1 value=1.5f}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l111 lab=tap3,tap2,tap1,tap0}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 1650 750 0 0 {name=cwire_ring m=1 value=1.6f}
C {devices/lab_pin.sym} 1650 720 0 0 {name=l113 lab=ring}
C {devices/lab_pin.sym} 1650 780 0 0 {name=l114 lab=vss}
