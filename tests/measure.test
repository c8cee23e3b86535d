# ------------------------------------------------------------------------------
# measure.test  Known-answer cases of the bench measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals
proc sine {frequency span step {phase 0.3}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index * $step <= $span} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {0.6 + 0.6 * sin(2 * $pi * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

proc pulse {period high span step} {
    set times {}
    set values {}
    set perPeriod [expr {round($period / $step)}]
    set perHigh [expr {round($high / $step)}]
    for {set index 0} {$index * $step <= $span} {incr index} {
        lappend times [expr {$index * $step}]
        lappend values [expr {$index % $perPeriod < $perHigh ? 1.8 : 0.0}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= abs($expected) * $tolerance}
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= abs($value) * $tolerance}
}}}

# ---------------------------------------------------------------- frequency
test frequency-sine {5 MHz sine read to 0.1 %} -body {
    lassign [sine 5e6 4e-6 1e-10] times values
    measure::frequency $times $values 0.6 0.5e-6 4e-6
} -match near -result {5e6 1e-3}

test frequency-slow {0.8 MHz pulse read to 0.1 %} -body {
    lassign [pulse 1.25e-6 0.4e-6 20e-6 1e-9] times values
    measure::frequency $times $values 0.9 1e-6 20e-6
} -match near -result {0.8e6 1e-3}

test frequency-window {edges outside the window are not counted} -body {
    lassign [pulse 200e-9 100e-9 4e-6 1e-9] times values
    measure::frequency $times $values 0.9 1.05e-6 2.05e-6
} -match near -result {5e6 1e-3}

test frequency-too-few {a stopped signal fails} -body {
    lassign [pulse 10e-6 5e-6 4e-6 1e-9] times values
    measure::frequency $times $values 0.9 0 4e-6
} -returnCodes error -match glob -result {*fewer than 3*}

test frequency-flat {a flat signal fails} -body {
    measure::frequency {0 1e-9 2e-9} {1.2 1.2 1.2} 0.6 0 2e-9
} -returnCodes error -match glob -result {*rising edges*}

# ---------------------------------------------------------------- edges
test crossings-rise {rising edges of a 30 % duty pulse} -body {
    lassign [pulse 100e-9 30e-9 350e-9 1e-9] times values
    lmap time [measure::crossings $times $values 0.9 rise] {expr {round($time * 1e9)}}
} -result {100 200 300}

test crossings-fall {falling edges are not the rising ones} -body {
    lassign [pulse 100e-9 30e-9 350e-9 1e-9] times values
    lmap time [measure::crossings $times $values 0.9 fall] {expr {round($time * 1e9)}}
} -result {30 130 230 330}

test crossings-interpolated {a crossing between samples is interpolated} -body {
    measure::crossings {0 1 2} {0.0 1.0 2.0} 1.5 rise
} -result {1.5}

test crossings-backwards {time running backwards fails} -body {
    measure::crossings {0 2 1} {0.0 1.0 2.0} 0.5 rise
} -returnCodes error -match glob -result {*backwards*}

test crossings-edge-name {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test periods-pulse {each period of a 4 MHz pulse} -body {
    lassign [pulse 250e-9 125e-9 1.2e-6 1e-9] times values
    lmap pair [measure::periods $times $values 0.9] {expr {round([lindex $pair 1] / 1e3)}}
} -result {4000 4000 4000}

test gated-pulse {a 1 us gate on a 5 MHz pulse reads 5 MHz from the first full gate} -body {
    lassign [pulse 200e-9 100e-9 3e-6 1e-9] times values
    set found [measure::gated $times $values 0.9 1e-6]
    list [expr {round([lindex $found 0 0] * 1e9)}] [expr {round([lindex $found end 1] / 1e3)}]
} -result {1200 5000}

test gated-jitter {a gate averages out a period that alternates by 4 %} -body {
    set times {0.0}
    set values {0.0}
    set time 0.0
    for {set period 0} {$period < 40} {incr period} {
        set length [expr {$period % 2 ? 204e-9 : 196e-9}]
        lappend times [expr {$time + 1e-9}] [expr {$time + $length / 2}] [expr {$time + $length / 2 + 1e-9}] [expr {$time + $length}]
        lappend values 1.8 1.8 0.0 0.0
        set time [expr {$time + $length}]
    }
    set worst 0.0
    foreach pair [measure::gated $times $values 0.9 1e-6] {
        set worst [expr {max($worst, abs([lindex $pair 1] / 5e6 - 1))}]
    }
    expr {$worst < 0.005}
} -result 1

# ---------------------------------------------------------------- settling
test settle-exponential {first-order approach to 1 % takes tau ln 100} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 20000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 1e-6 ? 0.0 : 2.0 * (1 - exp(-($time - 1e-6) / 2e-6))}]
    }
    measure::settle_time $times $values 2.0 0.01 1e-6
} -match near -result {9.2103e-6 1e-3}

test settle-falling {an approach from above settles the same way} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 20000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend values [expr {1.0 + exp(-$time / 1e-6)}]
    }
    measure::settle_time $times $values 1.0 0.01 0
} -match near -result {4.6052e-6 1e-3}

test settle-already {a settled signal gives zero} -body {
    measure::settle_time {0 1 2} {1.0 1.001 0.999} 1.0 0.01 0
} -result 0.0

test settle-never {a signal outside the band at the end fails} -body {
    measure::settle_time {0 1 2} {0.0 0.5 0.8} 1.0 0.01 0
} -returnCodes error -match glob -result {*end of the run*}

# ---------------------------------------------------------------- averages
test average-pulse {a 25 % duty pulse of 1.8 V averages 0.45 V over whole periods} -body {
    lassign [pulse 200e-9 50e-9 2e-6 1e-10] times values
    measure::average $times $values 0.4e-6 1.4e-6
} -match near -result {0.45 2e-3}

test average-ramp {a ramp averages to its midpoint} -body {
    measure::average {0 1 2 3 4} {0 1 2 3 4} 1.5 3.5
} -match near -result {2.5 1e-9}

test average-outside {a window outside the run fails} -body {
    measure::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the run*}

test average-empty {an empty window fails} -body {
    measure::average {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {*empty window*}

test sliding-ripple {a window of one period takes out the ripple} -body {
    lassign [sine 10e6 2e-6 1e-9] times values
    lassign [measure::sliding_mean $times $values 100e-9 50e-9] grid smooth
    expr {max(abs([tcl::mathfunc::max {*}$smooth] - 0.6), abs([tcl::mathfunc::min {*}$smooth] - 0.6)) < 1e-3}
} -result 1

# ---------------------------------------------------------------- loop stability
test margin-zeta-half {16.3 % overshoot is a damping of 0.5, 51.8 deg} -body {
    measure::margin_from_overshoot 0.163
} -match near -result {51.8 5e-3}

test margin-zeta-07 {4.6 % overshoot is a damping of 0.7, 65.2 deg} -body {
    measure::margin_from_overshoot 0.046
} -match near -result {65.2 5e-3}

test margin-order {more overshoot is less margin} -body {
    expr {[measure::margin_from_overshoot 0.30] < [measure::margin_from_overshoot 0.05]}
} -result 1

test margin-none {no overshoot gives the bound for critical damping} -body {
    measure::margin_from_overshoot 0.0
} -match near -result {76.35 1e-3}

test margin-bad {an overshoot of 1 or more fails} -body {
    measure::margin_from_overshoot 1.2
} -returnCodes error -match glob -result {*outside*}

test overshoot-step {a step from 1.0 to 1.2 peaking at 1.23} -body {
    measure::overshoot {0 1 2 3 4} {1.0 1.0 1.23 1.19 1.2} 1.0 1.2 1
} -match near -result {0.15 1e-6}

test overshoot-down {a falling step that undershoots is overshoot too} -body {
    measure::overshoot {0 1 2 3} {1.2 1.2 0.97 1.0} 1.2 1.0 1
} -match near -result {0.15 1e-6}

test overshoot-flat {a step of no height fails} -body {
    measure::overshoot {0 1} {1.0 1.0} 1.0 1.0 0
} -returnCodes error -match glob -result {*no height*}

proc two_pole {gain first second frequencies} {
    set gains {}
    set phases {}
    set pi [expr {acos(-1)}]
    foreach frequency $frequencies {
        set a [expr {$frequency / $first}]
        set b [expr {$frequency / $second}]
        lappend gains [expr {20 * log10($gain / sqrt((1 + $a * $a) * (1 + $b * $b)))}]
        lappend phases [expr {-(atan($a) + atan($b)) * 180 / $pi}]
    }
    return [list $gains $phases]
}

test loop-two-pole {a two-pole loop with a known margin} -body {
    set frequencies {}
    for {set step 0} {$step <= 800} {incr step} {
        lappend frequencies [expr {pow(10, 1 + $step / 100.0)}]
    }
    lassign [two_pole 1000 1e3 1e6 $frequencies] gains phases
    # Unity gain lies at 786 kHz, where the phase is -128.2 deg.
    measure::margin_from_loop $frequencies $gains $phases
} -match near -result {51.8 1e-2}

test loop-inverted {a loop read with its sign inverted has the same margin} -body {
    set frequencies {}
    for {set step 0} {$step <= 800} {incr step} {
        lappend frequencies [expr {pow(10, 1 + $step / 100.0)}]
    }
    lassign [two_pole 1000 1e3 1e6 $frequencies] gains phases
    measure::margin_from_loop $frequencies $gains [lmap phase $phases {expr {$phase + 180}}]
} -match near -result {51.8 1e-2}

test loop-no-crossing {a loop gain that never reaches 0 dB fails} -body {
    measure::margin_from_loop {1 10 100} {40 30 20} {0 -10 -20}
} -returnCodes error -match glob -result {*never falls*}

# ---------------------------------------------------------------- files
test read-two {two vectors give four columns} -body {
    set rows [measure::read_table [file join $cases wrdata_two.txt]]
    measure::column $rows 3
} -result {1.8 1.7 1.6}

test read-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no data file*}

test read-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-ragged {a short row fails} -body {
    measure::read_table [file join $cases wrdata_ragged.txt]
} -returnCodes error -match glob -result {*columns*}

test figure-nan {a figure with no number fails} -body {
    measure::figure freq_mhz NaN
} -returnCodes error -match glob -result {*no number*}

# ---------------------------------------------------------------- averaged steps
# A rail of 1.2 V stepped by 10 mV up and down every 4 time units, answering
# with a first-order lag of 0.5, plus a ripple of 2 mV that repeats every
# 2 units, so it is the same in every window.
proc stepped {ripple} {
    set times {}
    set values {}
    set starts {2 6 10 14}
    set signs {1 -1 1 -1}
    for {set index 0} {$index <= 1800} {incr index} {
        set time [expr {$index * 0.01}]
        set level 1.2
        foreach start $starts sign $signs {
            if {$time >= $start} {
                set lag [expr {0.01 * (1 - exp(-($time - $start) / 0.5))}]
                set level [expr {$level + $sign * $lag}]
            }
        }
        lappend times $time
        lappend values [expr {$level + $ripple * sin(acos(-1) * $time)}]
    }
    return [list $times $values $starts $signs]
}

test sample-line {values between samples are interpolated} -body {
    measure::sample {0 1 2} {0.0 1.0 4.0} {0.5 1.5 2.0}
} -result {0.5 2.5 4.0}

test sample-outside {a time outside the run fails} -body {
    measure::sample {0 1 2} {0.0 1.0 4.0} {2.5}
} -returnCodes error -match glob -result {*outside the run}

test step-average-lag {the first-order answer comes back with its sign} -body {
    lassign [stepped 0.0] times values starts signs
    lassign [measure::step_average $times $values $starts $signs 1.0 3.0 0.5] offsets response
    list [lindex $offsets 0] [expr {abs([lindex $response 0]) < 2e-5}] \
        [format %.4f [lindex $response 4]] [format %.4f [lindex $response end]]
} -result {-1.0 1 0.0086 0.0100}

test step-average-ripple {a ripple that repeats in every window cancels} -body {
    lassign [stepped 0.002] times values starts signs
    lassign [measure::step_average $times $values $starts $signs 1.0 3.0 0.5] offsets response
    lassign [stepped 0.0] times clean
    lassign [measure::step_average $times $clean $starts $signs 1.0 3.0 0.5] offsets expected
    expr {[tcl::mathfunc::max 0 {*}[lmap got $response want $expected {expr {abs($got - $want)}}]] < 1e-9}
} -result 1

test step-average-uneven {signs that do not cancel fail} -body {
    lassign [stepped 0.0] times values starts signs
    measure::step_average $times $values $starts {1 1 1 -1} 1.0 3.0 0.5
} -returnCodes error -match glob -result {*do not alternate evenly}

test step-average-count {a sign missing for a step fails} -body {
    lassign [stepped 0.0] times values starts signs
    measure::step_average $times $values $starts {1 -1} 1.0 3.0 0.5
} -returnCodes error -match glob -result {*4 steps against 2 signs}

# ---------------------------------------------------------------- detector
# A triangular node from 0 to 1.2 V every 200 ns, and an inverting detector
# that switches when the node passes up through rise and down through fall.
proc detector {rise fall} {
    set times {}
    set node {}
    set output {}
    set state 1.2
    for {set index 0} {$index <= 8000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set phase [expr {fmod($time, 200e-9) / 100e-9}]
        set value [expr {$phase < 1 ? 1.2 * $phase : 1.2 * (2 - $phase)}]
        if {$phase < 1 && $value >= $rise} {
            set state 0.0
        } elseif {$phase >= 1 && $value <= $fall} {
            set state 1.2
        }
        lappend times $time
        lappend node $value
        lappend output $state
    }
    return [list $times $node $output]
}

test trips-window {a 0.7 V rising and 0.5 V falling trip come back in order} -body {
    lassign [detector 0.7 0.5] times node output
    lmap value [measure::trips $times $node $output 0.6 100e-9 800e-9] {format %.2f $value}
} -result {0.70 0.50}

test trips-reversed {the same trips the other way round} -body {
    lassign [detector 0.5 0.7] times node output
    lmap value [measure::trips $times $node $output 0.6 100e-9 800e-9] {format %.2f $value}
} -result {0.50 0.70}

test trips-stopped {an output that never moves fails} -body {
    lassign [detector 0.7 0.5] times node output
    measure::trips $times $node [lmap value $output {expr {1.2}}] 0.6 100e-9 800e-9
} -returnCodes error -match glob -result {*0 rising and 0 falling trips*}

# ---------------------------------------------------------------- slew
# Two edges through 0.6 V, one at 1 V/ns and one at 0.25 V/ns, in either order.
proc edges {first second} {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.05e-9}]
        if {$time < 50e-9} {
            set value [expr {min(1.2, max(0.0, 0.6 + $first * ($time - 25e-9)))}]
        } else {
            set value [expr {min(1.2, max(0.0, 0.6 - $second * ($time - 150e-9)))}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test slew-least {the slower edge is the figure} -body {
    lassign [edges 1e9 0.25e9] times values
    measure::slew $times $values 0.61 0 200e-9
} -match near -result {0.25e9 1e-6}

test slew-order {the slower edge first gives the same figure} -body {
    lassign [edges 0.25e9 1e9] times values
    measure::slew $times $values 0.61 0 200e-9
} -match near -result {0.25e9 1e-6}

test slew-none {a window with no crossing fails} -body {
    lassign [edges 1e9 0.25e9] times values
    measure::slew $times $values 0.61 60e-9 120e-9
} -returnCodes error -match glob -result {*no crossing of 0.61*}

# ---------------------------------------------------------------- chord
test chord-line {a straight line has no deviation} -body {
    lmap value [measure::chord_deviation {-40 25 85 125} {2.65 2.0 1.4 1.0} 25 85] {expr {abs($value) < 1e-12}}
} -result {1 1 1 1}

test chord-bow {a parabola stands above its chord by the known share} -body {
    set temperatures {-40 25 85 125}
    set values [lmap t $temperatures {expr {1.0 + 1e-5 * ($t - 25) * ($t - 85)}}]
    lmap value [measure::chord_deviation $temperatures $values 25 85] {format %.5f $value}
} -result {0.08125 0.00000 0.00000 0.04000}

test chord-missing {a chord point with no value fails} -body {
    measure::chord_deviation {-40 25 125} {1.0 1.0 1.0} 25 85
} -returnCodes error -match glob -result {*chord point 85 C}

cleanupTests
