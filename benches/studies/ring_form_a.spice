* ring_form_a.spice  Starved ring read by single-nfet regenerative detectors
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- stage
.subckt ts_ring_stage vreg vss vbp vbn in node buf tap

* ---------------------------------------------------------------- pfet source, switch on the rail side
xmsp0 psrc in vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ switch unit, one a source unit for equal drops
xmsp1 psrc in vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 psrc in vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp3 psrc in vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp0 node vbp psrc vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ pfet mirror unit, four make the stage current
xmcp1 node vbp psrc vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcp2 node vbp psrc vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcp3 node vbp psrc vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- nfet source, switch on the rail side
xmcn0 node vbn nsrc vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ nfet mirror unit, four make the stage current
xmcn1 node vbn nsrc vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn2 node vbn nsrc vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn3 node vbn nsrc vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn0 nsrc in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ switch unit, one a source unit for equal drops
xmsn1 nsrc in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2 nsrc in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn3 nsrc in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- node
xcnode node vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1                                                    $ mostly MIM, about 5 MHz at code 10
cwire_node node vss 5f

* ---------------------------------------------------------------- detector
xmdet det node vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ long for 0.1 V overdrive at 1 uA, ss, -40 C
xmhl0 pload vss vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ held-on copy of a switch
xmhl1 pload vss vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld0 det vbp pload vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ load, two mirror units
xmld1 det vbp pload vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrs0 pextra buf vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ off once the output rises
xmrs1 pextra buf vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrx0 det vbp pextra vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ switched load, k = 1 sets the window
xmrx1 det vbp pextra vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_det det vss 4f

* ---------------------------------------------------------------- output and tap inverters
xmbp buf det vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ low threshold, so it follows the detector edge
xmbn buf det vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp tap buf vreg vreg sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ tap output, same on every stage
xmtn tap buf vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_tap tap vss 4f
.ends ts_ring_stage

* ---------------------------------------------------------------- ring
.subckt ts_ring vreg vss iring ring

* ---------------------------------------------------------------- nfet bias leg
xmd0 iring iring dsrc vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ mirror units, two carry iring
xmd1 iring iring dsrc vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhd0 dsrc vreg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ held-on copy of a switch
xmhd1 dsrc vreg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbn iring vss sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1                                                   $ large, so that switching sources barely kick the bias

* ---------------------------------------------------------------- pfet bias leg
xmhp bsrc vss vreg vreg sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ held-on copy of a switch
xmp vbp vbp bsrc vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ mirror unit
xmb vbp iring bsink vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one unit sinks the pfet leg
xmhb bsink vreg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ held-on copy of a switch
xcbp vbp vreg sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1                                                    $ large, so that switching sources barely kick the bias

* ---------------------------------------------------------------- stages
xstage0 vreg vss vbp iring buf4 node0 buf0 tap0 ts_ring_stage
xstage1 vreg vss vbp iring buf0 node1 buf1 tap1 ts_ring_stage
xstage2 vreg vss vbp iring buf1 node2 buf2 tap2 ts_ring_stage
xstage3 vreg vss vbp iring buf2 node3 buf3 tap3 ts_ring_stage
xstage4 vreg vss vbp iring buf3 node4 buf4 ring ts_ring_stage

* ---------------------------------------------------------------- wiring estimate
cwire_buf0 buf0 vss 4f
cwire_buf1 buf1 vss 4f
cwire_buf2 buf2 vss 4f
cwire_buf3 buf3 vss 4f
cwire_buf4 buf4 vss 15f
.ends ts_ring
