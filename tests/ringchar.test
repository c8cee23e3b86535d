# ------------------------------------------------------------------------------
# ringchar.test  Known-answer cases of the ring fit and trim measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]

customMatch near {apply {{expected actual} {
    foreach value $expected found $actual {
        if {$found eq "" || abs($found - $value) > 1e-5 * abs($value) + 1e-12} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

# Periods of a ring with a = 200 fC and b = 13 ns at 1, 2 and 1.05 uA.
proc ring_periods {a b currents} {
    lmap current $currents {expr {$a / $current + $b}}
}

# ---------------------------------------------------------------- line fit
test fit-exact {a ring's period against 1/I gives a and b} -body {
    set currents {1.0 2.0 1.05}
    measure::line_fit [lmap current $currents {expr {1.0 / $current}}] [ring_periods 200.0 13.0 $currents]
} -match near -result {200.0 13.0}

test fit-negative {a falling line keeps its sign} -body {
    measure::line_fit {-40 25 85 125} {20.0 13.5 7.5 3.5}
} -match near -result {-0.1 16.0}

test fit-scatter {least squares through three scattered points} -body {
    measure::line_fit {0 1 2} {0.0 2.0 1.0}
} -match near -result {0.5 0.5}

test fit-order {the order of the points does not change the fit} -body {
    measure::line_fit {2 0 1} {1.0 0.0 2.0}
} -match near -result {0.5 0.5}

test fit-one-point {a single point fails} -body {
    measure::line_fit {1} {2}
} -returnCodes error -match glob -result {*two points*}

test fit-same-x {points at one x fail} -body {
    measure::line_fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*same*}

test fit-ragged {unequal lists fail} -body {
    measure::line_fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*against*}

test fit-garbled {a word that is not a number fails} -body {
    measure::line_fit {1 2 x} {1 2 3}
} -returnCodes error -match glob -result {*}

# ---------------------------------------------------------------- bow
test bow-line {points on a line have no bow} -body {
    measure::bow {-40 25 85 125} {12.0 12.65 13.25 13.65}
} -match near -result {0.0}

test bow-parabola {a parabola through four points} -body {
    # y = x^2 at 0, 1, 2, 3: fit y = 3x - 1, deviations 1, -1, -1, 1
    measure::bow {0 1 2 3} {0 1 4 9}
} -match near -result {1.0}

test bow-sign {a bow downwards is a positive magnitude too} -body {
    measure::bow {0 1 2 3} {0 -1 -4 -9}
} -match near -result {1.0}

# ---------------------------------------------------------------- trimmed error
# f = 5 MHz (1 - 0.0038 dT) is read exactly. A curvature of 1e-6 /C^2 in
# f/f0 reads 60 (-0.0038 dT + 1e-6 dT^2) / (-0.228 + 0.0036) - dT, that is
# 2.172 C low at -40 C and 1.070 C low at 125 C.
proc linear_frequency {temperature {curvature 0.0}} {
    set dt [expr {$temperature - 25}]
    expr {5e6 * (1 - 0.0038 * $dt + $curvature * $dt * $dt)}
}

test trim-linear {a straight line reads back with no error} -body {
    set temperatures {-40 25 85 125}
    measure::trim_errors $temperatures [lmap t $temperatures {linear_frequency $t}] 25 85
} -match near -result {0.0 0.0 0.0 0.0}

test trim-curved {a curvature reads its known error at each end} -body {
    set temperatures {-40 25 85 125}
    measure::trim_errors $temperatures [lmap t $temperatures {linear_frequency $t 1e-6}] 25 85
} -match near -result {-2.17246 0.0 0.0 -1.06952}

test trim-rising {a rising frequency gives the same errors} -body {
    set temperatures {-40 25 85 125}
    measure::trim_errors $temperatures [lmap t $temperatures {expr {1e7 - [linear_frequency $t 1e-6]}}] 25 85
} -match near -result {-2.17246 0.0 0.0 -1.06952}

test trim-order {the temperatures in another order give the same errors} -body {
    set temperatures {125 85 25 -40}
    measure::trim_errors $temperatures [lmap t $temperatures {linear_frequency $t 1e-6}] 25 85
} -match near -result {-1.06952 0.0 0.0 -2.17246}

test trim-missing {a missing trim point fails} -body {
    measure::trim_errors {-40 25 125} {5.6e6 5e6 4.6e6} 25 85
} -returnCodes error -match glob -result {*trim point 85*}

test trim-flat {equal trim readings fail} -body {
    measure::trim_errors {-40 25 85 125} {5e6 5e6 5e6 5e6} 25 85
} -returnCodes error -match glob -result {*same value*}

test worst-negative {the worst keeps its sign} -body {
    measure::worst {0.5 -2.0 1.5}
} -result -2.0

test worst-order {the worst is found in either order} -body {
    list [measure::worst {1.0 -0.5 3.0}] [measure::worst {3.0 -0.5 1.0}]
} -result {3.0 3.0}

test worst-empty {no values fail} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

# ---------------------------------------------------------------- ramp start
# A node held at 0 V until an edge at 10 ns, stepped by 30 mV there, then
# rising at 30 mV/ns to 1.2 V.
proc stepped_ramp {step} {
    set times {}
    set values {}
    for {set index 0} {$index <= 600} {incr index} {
        set time [expr {$index * 1e-10}]
        lappend times $time
        if {$time < 10e-9} {
            lappend values 0.0
        } else {
            lappend values [expr {min(1.2, $step + 0.03e9 * ($time - 10e-9))}]
        }
    }
    return [list $times $values]
}

test ramp-step {the extrapolated start of a stepped ramp is the step} -body {
    lassign [stepped_ramp 0.03] times values
    measure::ramp_start $times $values 10e-9 0.12 0.48
} -match near -result {0.03}

test ramp-lag {a ramp that starts late gives a negative start} -body {
    lassign [stepped_ramp -0.06] times values
    measure::ramp_start $times $values 10e-9 0.12 0.48
} -match near -result {-0.06}

test ramp-falling {a falling ramp extrapolates to its stepped start} -body {
    lassign [stepped_ramp 0.03] times values
    measure::ramp_start $times [lmap value $values {expr {1.2 - $value}}] 10e-9 0.12 0.48
} -match near -result {1.17}

test ramp-turning {a node that turns back inside the window fails} -body {
    measure::ramp_start {0 1 2 3 4 5} {0.0 0.15 0.25 0.35 0.2 0.05} 0 0.1 0.4
} -returnCodes error -match glob -result {*turns back*}

test ramp-short {a ramp that never leaves the window fails} -body {
    measure::ramp_start {0 1 2 3} {0.0 0.2 0.3 0.35} 0 0.1 0.4
} -returnCodes error -match glob -result {*no whole ramp*}

test value-inside {a value between samples is interpolated} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 1.5
} -match near -result {2.0}

test value-outside {a time outside the run fails} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 2.5
} -returnCodes error -match glob -result {*outside the run*}

# ---------------------------------------------------------------- operating-point files
proc scratch_file {text} {
    set path [makeFile $text op_value.txt]
    return $path
}

test value-file {one row of scale and value gives the value} -body {
    measure::read_value [scratch_file " 1.8000000000e+00  1.0062584858e-06 "]
} -match near -result {1.0062584858e-06}

test value-file-missing {a missing file fails} -body {
    measure::read_value [file join [temporaryDirectory] no_such_file.txt]
} -returnCodes error -match glob -result {*no data file*}

test value-file-garbled {a word that is not a number fails} -body {
    measure::read_value [scratch_file "1.8 nan(x)"]
} -returnCodes error -match glob -result {*not a number*}

test value-file-rows {two rows are not one operating point} -body {
    measure::read_value [scratch_file "0 1.0\n1 2.0"]
} -returnCodes error -match glob -result {*one row*}

test value-file-empty {an empty file fails} -body {
    measure::read_value [scratch_file ""]
} -returnCodes error -match glob -result {*one row*}

cleanupTests
