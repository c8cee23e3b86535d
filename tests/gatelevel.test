# ------------------------------------------------------------------------------
# gatelevel.test  Known-answer cases of the CDL to SPICE conversion
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow gatelevel.tcl]
set cases [file join [file dirname [info script]] cases]

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test convert-known {taps dropped, names made plain, lines joined} -body {
    join [gatelevel::convert [case gatelevel.cdl]] \n
} -result {.subckt ts_testmode clk_ref fring rst_n tdo test_en VSS VDD
X_143_ cycles_0_ VSS VSS VDD VDD _013_ sky130_fd_sc_hd__inv_1
Xring_gate_cell fring busy VSS VSS VDD VDD count_gate_clk sky130_fd_sc_hd__dlclkp_1
Xstate_0___DFF_PN1_ clknet_1_0__leaf_clk_ref _000_ net8 VSS VSS VDD VDD state_0_ sky130_fd_sc_hd__dfstp_1
.ends}

test convert-garbled {a continuation without its '+'} -body {
    gatelevel::convert [case gatelevel_garbled.cdl]
} -returnCodes error -match glob -result {gatelevel: line 8: count_gate.clk is not a cell of the kit}

test convert-collision {two nets that become one name} -body {
    gatelevel::convert ".SUBCKT top a\nX1 n\\\[0\\\] n_0_ VSS VSS VDD VDD sky130_fd_sc_hd__nand2_1\n.ENDS"
} -returnCodes error -match glob -result {gatelevel: * both become n_0_}

test convert-foreign {a cell from outside the kit} -body {
    gatelevel::convert ".SUBCKT top a\nX1 a b my_cell\n.ENDS"
} -returnCodes error -result {gatelevel: line 2: my_cell is not a cell of the kit}

test convert-empty {no subcircuit} -body {
    gatelevel::convert "* nothing\n"
} -returnCodes error -match glob -result {gatelevel: expected one whole subcircuit*}

cleanupTests
