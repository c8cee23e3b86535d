# ------------------------------------------------------------------------------
# supply.tcl  Supply error in degrees from the local slope
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

set temperatures {-40 45 125}
set supplies     {1.62 1.71 1.80 1.89 1.98}

# ---------------------------------------------------------------- frequencies
# The corner's own supply gives the nominal frequency of the slope.
foreach temperature $temperatures {
    set steps {}
    foreach supply $supplies {
        lassign [waveform supply_${temperature}_$supply.txt] times values
        set frequency [measure::frequency $times $values [expr {$supply / 2.0}] 0.3e-6 1.3e-6]
        lappend steps $frequency
        if {abs($supply - [setting VDD]) < 1e-3} {
            set nominal($temperature) $frequency
        }
    }
    if {![info exists nominal($temperature)]} {
        error "post: no supply of the sweep equals the corner's [setting VDD] V"
    }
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
