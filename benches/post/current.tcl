# ------------------------------------------------------------------------------
# current.tcl  Supply current over 20 whole ring periods
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

set rows [measure::read_table [run_file supply.txt]]
set times [measure::column $rows 0]
set edges {}
foreach edge [measure::crossings $times [measure::column $rows 1] [expr {[setting VDD] / 2.0}] rise] {
    if {$edge >= 3e-6} {
        lappend edges $edge
    }
}
if {[llength $edges] < 21} {
    error "post: [llength $edges] ring periods after 3 us, fewer than 20"
}
set current [measure::average $times [measure::column $rows 2] [lindex $edges 0] [lindex $edges 20]]
measure::figure idd_ua [expr {$current * 1e6}]
