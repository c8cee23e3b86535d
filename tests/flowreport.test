# ------------------------------------------------------------------------------
# flowreport.test  Known-answer cases of the ORFS report reader
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib flowreport.tcl]
set cases [file join [file dirname [info script]] cases]

proc finish {name} {
    flowreport::sections [flowreport::read_text [file join $::cases $name]]
}

# A run folder laid out as ORFS leaves it, from the cases given.
proc run_folder {finish drc log} {
    set top [makeDirectory flowrun]
    file mkdir [file join $top reports] [file join $top logs]
    file copy -force [file join $::cases $finish] [file join $top reports 6_finish.rpt]
    file copy -force [file join $::cases $drc] [file join $top reports 5_route_drc.rpt]
    file copy -force [file join $::cases $log] [file join $top logs 5_2_route.log]
    return $top
}

# ---------------------------------------------------------------- slacks and counts
test setup-worst {least setup slack, a violated path} -body {
    flowreport::worst_slack [flowreport::section [finish flow_finish.rpt] {finish report_checks -path_delay max}]
} -result -0.35

test hold-worst {least hold slack over two path groups} -body {
    flowreport::worst_slack [flowreport::section [finish flow_finish.rpt] {finish report_checks -path_delay min}]
} -result 0.2

test count-cap {capacitance violation count} -body {
    flowreport::count [flowreport::section [finish flow_finish.rpt] finish\ max_cap_violation_count] {max cap violation count}
} -result 2

test drc-two {two routing violations} -body {
    flowreport::drc_count [flowreport::read_text [file join $cases flow_drc_two.rpt]]
} -result 2

test drc-empty {an empty routing report holds none} -body {
    flowreport::drc_count ""
} -result 0

test antenna-last {the last antenna check counts} -body {
    flowreport::antenna_count [flowreport::read_text [file join $cases flow_route.log]]
} -result 1

test figures-run {every figure of one run} -body {
    set top [run_folder flow_finish.rpt flow_drc_two.rpt flow_route.log]
    flowreport::figures [file join $top reports] [file join $top logs]
} -cleanup {
    removeDirectory flowrun
} -result {setup_slack_ns -0.35 hold_slack_ns 0.2 violations 6}

# ---------------------------------------------------------------- refusals
test missing-report {a report that is not there} -body {
    flowreport::read_text [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {flowreport: no report *}

test missing-section {no hold section} -body {
    flowreport::section [finish flow_finish_no_hold.rpt] {finish report_checks -path_delay min}
} -returnCodes error -result {flowreport: no section 'finish report_checks -path_delay min'}

test missing-section-run {a run without its hold section fails} -body {
    set top [run_folder flow_finish_no_hold.rpt flow_drc_two.rpt flow_route.log]
    flowreport::figures [file join $top reports] [file join $top logs]
} -cleanup {
    removeDirectory flowrun
} -returnCodes error -match glob -result {flowreport: no section *}

test garbled-slack {a slack that is no number} -body {
    flowreport::worst_slack [flowreport::section [finish flow_finish_garbled.rpt] {finish report_checks -path_delay min}]
} -returnCodes error -match glob -result {flowreport: garbled slack line *}

test garbled-count {a count that is no number} -body {
    flowreport::count {{max slew violation count l}} {max slew violation count}
} -returnCodes error -match glob -result {flowreport: garbled line *}

test garbled-drc {an entry line without its indent} -body {
    flowreport::drc_count [flowreport::read_text [file join $cases flow_drc_garbled.rpt]]
} -returnCodes error -match glob -result {flowreport: routing report line 3: garbled *}

test no-paths {a report_checks section with no path} -body {
    flowreport::worst_slack {{No paths found.}}
} -returnCodes error -result {flowreport: a report_checks section holds no path}

test no-antenna {a router's log without an antenna check} -body {
    flowreport::antenna_count [flowreport::read_text [file join $cases flow_route_no_antenna.log]]
} -returnCodes error -result {flowreport: the router's log holds no antenna check}

cleanupTests
