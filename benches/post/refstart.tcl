# ------------------------------------------------------------------------------
# refstart.tcl  Reference current settling after VDD reaches 1.62 V
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

set rows [measure::read_table [run_file refstart.txt]]
set times [measure::column $rows 0]
set supply [measure::column $rows 1]
set current [measure::column $rows 3]

# At the low corner VDD ends at 1.62 V, so the crossing is taken just below it.
set ready [measure::first_crossing $times $supply [expr {min(1.62, [setting VDD]) - 1e-4}] rise]

set end [lindex $times end]
set final [measure::average $times $current [expr {$end - 5e-6}] $end]

# A reference held in its zero state would look settled, so it fails here.
if {$final < 0.3e-6} {
    error "refstart: the reference did not start, final current [format %.3g $final] A"
}

measure::figure settle_us [expr {[measure::settle_time $times $current $final 0.01 $ready] * 1e6}]
measure::figure iref_final_ua [expr {$final * 1e6}]
