# ------------------------------------------------------------------------------
# post.test  Cases of the shared post-script checks
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post lib.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# ---------------------------------------------------------------- operating point fallbacks
test op-clean {a direct operating point passes} -body {
    check_operating_point [case oplog_clean.txt]
} -result {}

test op-source {source stepping fails} -body {
    check_operating_point [case oplog_source_stepping.txt]
} -returnCodes error -match glob -result {*needed a fallback: Note: Starting source stepping}

test op-transient {a transient operating point fails} -body {
    check_operating_point [case oplog_transient_op.txt]
} -returnCodes error -match glob -result {*needed a fallback:*}

test op-missing {a missing log fails} -body {
    check_operating_point [case no_such_log.txt]
} -returnCodes error -match glob -result {post: no ngspice log*}

# ---------------------------------------------------------------- printed values
test logged-last {the last of two printed values is taken} -body {
    logged_value [case log_code.txt] code_raw
} -result 4.0000000000e+00

test logged-other {a name that is a prefix of another is not confused} -body {
    logged_value [case log_code.txt] read_hz
} -result 6.4213000000e+06

test logged-absent {a value never printed fails} -body {
    logged_value [case log_code.txt] code
} -returnCodes error -match glob -result {*prints no code}

test logged-garbled {a printed value that is no number fails} -body {
    logged_value [case log_code_garbled.txt] code_raw
} -returnCodes error -match glob -result {*is not a number}

# ---------------------------------------------------------------- deck runner
# The runner reads benches/DECK.sp below the folder it starts in, so these
# cases start in tests/cases and run in a fresh folder of their own.
proc runner_setup {} {
    set ::env(SIGNOFF_DIR) [file join [tcltest::temporaryDirectory] runs[clock microseconds]]
    file mkdir $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_HEADER) [case empty.spice]
    set ::env(SIGNOFF_NETLIST) [case empty.spice]
    set ::start [pwd]
    cd [file join $::here cases]
}
proc runner_cleanup {} {
    cd $::start
    file delete -force $::env(SIGNOFF_DIR)
}

# A 1 ns ramp into R C: v(5 ns) = 1 - tau/T (1 - exp(-T/tau)) exp(-(5 ns - T)/tau)
# with T = 1 ns, which is 0.988 for tau = 1 ns and 0.893 for tau = 2 ns.
test deck-one {a deck runs to its end and its log holds its measure} -setup runner_setup -body {
    format %.3f [logged_value [run_deck rc one] vend]
} -cleanup runner_cleanup -result 0.988

test deck-two {two decks started together both finish} -setup runner_setup -body {
    set runs [list [start_deck rc first] [start_deck rc second {{^cload out 0 1p$} {cload out 0 2p}}]]
    lmap log [lmap run $runs {finish_deck $run}] {format %.3f [logged_value $log vend]}
} -cleanup runner_cleanup -result {0.988 0.893}

test deck-failed {a deck that ngspice fails on is an error, not a log} -setup runner_setup -body {
    finish_deck [start_deck rc_broken broken]
} -cleanup runner_cleanup -returnCodes error -match glob -result {post: ngspice failed on broken*}

test deck-edit-missing {an edit that matches no line is an error} -setup runner_setup -body {
    start_deck rc none {{^cload in 0} {cload in 0 2p}}
} -cleanup runner_cleanup -returnCodes error -match glob -result {*has no line matching*}

cleanupTests
