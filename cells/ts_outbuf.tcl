#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ts_outbuf.tcl  Types out cells/ts_outbuf.sch
# ------------------------------------------------------------------------------
# Run from the project root: tclsh cells/ts_outbuf.tcl > cells/ts_outbuf.sch

source [file join [file dirname [info script]] schematic.tcl]

# ---------------------------------------------------------------- header and ports
header ts_outbuf {Schmitt trigger and level shifter to fout}
ports {iopin vreg iopin vdd iopin vss ipin in opin fout}

# ---------------------------------------------------------------- Schmitt trigger on vreg
text -20 -120 0.3 "Schmitt trigger, vreg"
mos pfet_01v8_lvt 0 0 MP1 0.5 0.42 vreg in schmitt_p vreg
mos pfet_01v8_lvt 0 100 MP2 0.5 0.42 schmitt_p in schmitt vreg
mos nfet_01v8 0 300 MN2 0.15 0.42 schmitt in schmitt_n vss
mos nfet_01v8 0 400 MN1 0.15 0.42 schmitt_n in vss vss
mos pfet_01v8_lvt 250 100 MP3 0.5 0.42 schmitt_p schmitt vss vreg
mos nfet_01v8 250 300 MN3 0.15 0.42 vreg schmitt schmitt_n vss
text 60 460 0.2 "Low-threshold pfets at L 0.5 work from 1.2 V at ss_cold"
text 60 480 0.2 "and leak little at ff_hot"
text 310 140 0.2 "MP3, MN3 feedback, about 0.1 V of hysteresis"
mos pfet_01v8_lvt 500 100 MP4 0.5 0.42 vreg schmitt shift_in vreg
mos nfet_01v8 500 300 MN4 0.15 0.42 shift_in schmitt vss vss
text 560 140 0.2 "Complement for the shifter"

# ---------------------------------------------------------------- level shifter to vdd
text 730 -120 0.3 "Level shifter, vdd"
mos pfet_01v8 750 100 MP5 1 0.42 vdd shift_b shift_a vdd
mos pfet_01v8 1000 100 MP6 1 0.42 vdd shift_a shift_b vdd
mos nfet_01v8 750 300 MN5 0.15 1 shift_a schmitt vss vss
mos nfet_01v8 1000 300 MN6 0.15 1 shift_b shift_in vss vss
text 810 0 0.2 "Pull-ups L 1, weak against the pull-downs"
text 810 20 0.2 "whose gates reach only 1.2 V"

# ---------------------------------------------------------------- output inverter on vdd
text 1230 -120 0.3 "Output, vdd"
mos pfet_01v8 1250 100 MP7 0.15 1.5 vdd shift_b fout vdd
mos nfet_01v8 1250 300 MN7 0.15 0.75 fout shift_b vss vss
text 1310 140 0.2 "Drives 50 fF and a clock-gate pin in under 2 ns"
