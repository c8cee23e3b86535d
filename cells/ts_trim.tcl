#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ts_trim.tcl  Types out cells/ts_trim.sch
# ------------------------------------------------------------------------------
# Run from the project root: tclsh cells/ts_trim.tcl > cells/ts_trim.sch

source [file join [file dirname [info script]] schematic.tcl]

# ---------------------------------------------------------------- header and ports
header ts_trim {Five-bit binary-weighted cascoded pfet trim mirror}
ports {iopin vdd iopin vss iopin vbp iopin vbc ipin code0 ipin code1
       ipin code2 ipin code3 ipin code4 iopin iout}

# ---------------------------------------------------------------- base units
text -20 -440 0.3 "Base, 18 units always on"
mos pfet_01v8 0 -300 {MB[17:0]} 2 16 vdd vbp base_a vdd
mos pfet_01v8 0 -150 {MBC[17:0]} 1 8 base_a vbc base_b vdd
mos pfet_01v8 0 0 {MBS[17:0]} 0.5 1 base_b vss iout vdd
text -20 60 0.2 "Unit W 16 L 2, 36 nA, the unit of ts_ref's M3 and M4"
text -20 80 0.2 "Cascode W 8 L 1, ts_ref's own cascode unit"
text -20 100 0.2 "Switch W 1 L 0.5 held on, so every unit sees the same drop"

# ---------------------------------------------------------------- switched units
set x 300
foreach bit {0 1 2 3 4} {
    set units [expr {1 << $bit}]
    set range [expr {$units > 1 ? "\[[expr {$units - 1}]:0\]" : ""}]
    text [expr {$x - 20}] -440 0.3 "Bit $bit, $units unit[expr {$units > 1 ? "s" : ""}]"
    mos pfet_01v8 $x -300 MU$bit$range 2 16 vdd vbp bit${bit}_a vdd
    mos pfet_01v8 $x -150 MC$bit$range 1 8 bit${bit}_a vbc bit${bit}_b vdd
    mos pfet_01v8 $x 0 MW$bit$range 0.5 1 bit${bit}_b gate$bit iout vdd
    incr x 250
}

# ---------------------------------------------------------------- code inverters
text 1530 -440 0.3 "Code inverters, VDD logic"
foreach bit {0 1 2 3 4} {
    set y [expr {-300 + 170 * $bit}]
    mos pfet_01v8 1550 $y MIP$bit 0.15 0.42 vdd code$bit gate$bit vdd
    mos nfet_01v8 1550 [expr {$y + 80}] MIN$bit 0.15 0.42 gate$bit code$bit vss vss
}
text 1530 560 0.2 "Minimum inverters: the switch gates only"
text 1530 580 0.2 "need a static level, code 1 turns a bit on"
