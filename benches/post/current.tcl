# ------------------------------------------------------------------------------
# current.tcl  Supply current over 10 whole ring periods
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

set rows [measure::read_table [run_file supply.txt]]
set times [measure::column $rows 0]
set edges {}
foreach edge [measure::crossings $times [measure::column $rows 1] [expr {[setting VDD] / 2.0}] rise] {
    if {$edge >= 2.5e-6} {
        lappend edges $edge
    }
}
if {[llength $edges] < 11} {
    error "post: [llength $edges] ring edges after 2.5 us, fewer than 11"
}
set current [measure::average $times [measure::column $rows 2] [lindex $edges 0] [lindex $edges 10]]
measure::figure idd_ua [expr {$current * 1e6}]
