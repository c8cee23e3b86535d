# ------------------------------------------------------------------------------
# supply.tcl  Supply error in degrees from the local slope
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

set temperatures {-40 45 125}
set windows {{7e-6 8.5e-6} {11.5e-6 13e-6} {16e-6 17.5e-6} {20.5e-6 22e-6} {25e-6 26.5e-6}}

# ---------------------------------------------------------------- frequencies
foreach temperature $temperatures {
    set rows [measure::read_table [run_file supply_$temperature.txt]]
    set times [measure::column $rows 0]
    set fout [measure::column $rows 1]
    set steps {}
    foreach window $windows {
        lassign $window from to
        # The output swings to the supply of its own step.
        set level [expr {[measure::average $times [measure::column $rows 2] $from $to] / 2.0}]
        lappend steps [measure::frequency $times $fout $level $from $to]
    }
    set nominal($temperature) [measure::frequency $times $fout [expr {[setting VDD] / 2.0}] 2.5e-6 4e-6]
    set spread($temperature) [expr {[tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps]}]
}

# ---------------------------------------------------------------- local slope
# Slope of the parabola through the three nominal points, at each of them.
lassign $temperatures t0 t1 t2
set f0 $nominal($t0)
set f1 $nominal($t1)
set f2 $nominal($t2)
set worst 0.0
foreach temperature $temperatures {
    set slope [expr {$f0 * (2 * $temperature - $t1 - $t2) / (($t0 - $t1) * ($t0 - $t2)) \
        + $f1 * (2 * $temperature - $t0 - $t2) / (($t1 - $t0) * ($t1 - $t2)) \
        + $f2 * (2 * $temperature - $t0 - $t1) / (($t2 - $t0) * ($t2 - $t1))}]
    if {$slope == 0} {
        error "post: no slope at $temperature C"
    }
    set error [expr {$spread($temperature) / abs($slope)}]
    measure::figure error_c_[string map {- m} $temperature]c $error
    set worst [expr {max($worst, $error)}]
}
measure::figure error_c $worst
