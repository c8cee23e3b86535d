#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ts_ring.tcl  Types out cells/ts_ring.sch
# ------------------------------------------------------------------------------
# Run from the project root: tclsh cells/ts_ring.tcl > cells/ts_ring.sch

source [file join [file dirname [info script]] schematic.tcl]

# One net of each stage, stage 4 first as xschem expands a vector instance.
proc stages {prefix} {
    return [join [lmap stage {4 3 2 1 0} {set _ $prefix$stage}] ,]
}

# ---------------------------------------------------------------- header and ports
header ts_ring {Five-stage buffered current-starved ring on vreg}
ports {iopin vreg iopin vss ipin iring opin ring}

# ---------------------------------------------------------------- bias legs
text -20 -120 0.3 "Bias legs"
mos nfet_01v8_lvt 0 300 MD 1.5 0.75 iring iring diode_s vss
mos nfet_01v8 0 400 MDS 0.15 0.42 diode_s vreg vss vss
text 40 450 0.2 "MD is the unit of every nfet source, iring 0.45 to 0.75 V"
text 40 470 0.2 "MDS, MBS and MPS copy the stage switches held on,"
text 40 490 0.2 "so the mirrors see the switches' drop"
mos pfet_01v8_lvt 250 0 MPS 1 0.5 vreg vss bias_p vreg
mos pfet_01v8_lvt 250 100 MP 1.5 0.75 bias_p vbp vbp vreg
mos nfet_01v8_lvt 250 300 MB 1.5 0.75 vbp iring bias_n vss
mos nfet_01v8 250 400 MBS 0.15 0.42 bias_n vreg vss vss
text 310 60 0.2 "MP low-threshold diode, VSG 0.92 V at 1 uA at ss_cold"

# ---------------------------------------------------------------- starved stages
# Stage k is switched by the buffer of stage k - 1, stage 0 by stage 4.
set inputs buf3,buf2,buf1,buf0,buf4
text 480 -120 0.3 "Starved stages, switches at the rails"
mos pfet_01v8_lvt 500 0 {MSP[4:0]} 1 0.5 vreg $inputs [stages up] vreg
mos pfet_01v8_lvt 500 100 {MCP[4:0]} 1.5 0.75 [stages up] vbp [stages node] vreg
mos nfet_01v8_lvt 500 300 {MCN[4:0]} 1.5 0.75 [stages node] iring [stages down] vss
mos nfet_01v8 500 400 {MSN[4:0]} 0.15 0.42 [stages down] $inputs vss vss
text 560 -40 0.2 "MSP L 1: at L 0.35 the low-threshold pfet leaks 0.34 uA at ff_hot"
text 560 60 0.2 "MCP, MCN W 0.75 L 1.5 balance their channel charge"
text 560 80 0.2 "against the buffer delay over temperature"
text 560 440 0.2 "Sources next to the node, so the charge of the"
text 560 460 0.2 "switch node returns to the rail, not the ring node"
mim 800 200 {C[4:0]} 3.2 3.2 [stages node] vss
text 840 180 0.2 "22.4 fF MIM, with about 13 fF of devices"
text 840 200 0.2 "gives 5 MHz at 1 uA"

# ---------------------------------------------------------------- buffers
text 980 -120 0.3 "Buffers and output taps"
mos pfet_01v8_lvt 1000 100 {MIP[4:0]} 0.35 0.84 vreg [stages node] [stages mid] vreg
mos nfet_01v8_lvt 1000 300 {MIN[4:0]} 0.15 0.84 [stages mid] [stages node] vss vss
text 1060 360 0.2 "First inverter W 0.84 at short L: fast enough at ss_cold"
text 1060 380 0.2 "to switch within a few ns of the 40 ns ramp, with"
text 1060 400 0.2 "about 3 fF of gate charge on the node"
mos pfet_01v8_lvt 1250 100 {MBP[4:0]} 0.5 0.42 vreg [stages mid] [stages buf] vreg
mos nfet_01v8 1250 300 {MBN[4:0]} 0.15 0.42 [stages buf] [stages mid] vss vss
text 1310 360 0.2 "Drives the next stage's switches, pfet L 0.5"
text 1310 380 0.2 "leaks 60 nA at ff_hot against 0.5 uA at L 0.35"
mos pfet_01v8_lvt 1500 100 {MTP[4:0]} 0.5 0.42 vreg [stages buf] ring,tap3,tap2,tap1,tap0 vreg
mos nfet_01v8 1500 300 {MTN[4:0]} 0.15 0.42 ring,tap3,tap2,tap1,tap0 [stages buf] vss vss
text 1560 360 0.2 "A tap on every stage loads the ring evenly,"
text 1560 380 0.2 "stage 4's tap is the output"
