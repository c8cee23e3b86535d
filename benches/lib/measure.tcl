# ------------------------------------------------------------------------------
# measure.tcl  Waveform measurements for the yuctsense benches
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export read_table read_value column crossings frequency periods gated settle_time \
        first_crossing average sliding_mean overshoot margin_from_overshoot \
        margin_from_loop line_fit bow trim_errors worst value_at ramp_start figure \
        sample step_average trips slew chord_deviation
}

# ---------------------------------------------------------------- reading
# ngspice's wrdata writes an x column before every vector, so a file of n
# vectors has 2n columns. Every row must hold the same count of numbers.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set rows {}
    set width -1
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        set row {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $word]} {
                close $channel
                error "measure: $path line $number: '$word' is not a number"
            }
            lappend row [expr {double($word)}]
        }
        if {$width < 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            close $channel
            error "measure: $path line $number: [llength $row] columns, expected $width"
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} {
        error "measure: $path holds fewer than two rows"
    }
    return $rows
}

# The value of an operating point that wrdata wrote as one row of scale
# and value.
proc measure::read_value {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set words [regexp -all -inline {\S+} $text]
    if {[llength [split $text \n]] != 1 || [llength $words] != 2} {
        error "measure: $path does not hold one row of two numbers"
    }
    set value [lindex $words 1]
    if {![string is double -strict $value]} {
        error "measure: $path: '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        if {$index >= [llength $row]} {
            error "measure: no column $index"
        }
        lappend values [lindex $row $index]
    }
    return $values
}

# ---------------------------------------------------------------- edges
# Crossing times of level, linearly interpolated, for edge rise or fall.
proc measure::crossings {times values level {edge rise}} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    set found {}
    set previousTime [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previousTime} {
            error "measure: time runs backwards at $time"
        }
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set share [expr {($level - $previous) / ($value - $previous)}]
            lappend found [expr {$previousTime + $share * ($time - $previousTime)}]
        }
        set previousTime $time
        set previous $value
    }
    return $found
}

proc measure::first_crossing {times values level {edge rise}} {
    set found [crossings $times $values $level $edge]
    if {[llength $found] == 0} {
        error "measure: the signal never crosses $level ($edge)"
    }
    return [lindex $found 0]
}

# Mean frequency over whole periods between the first and last rising edge
# inside the window.
proc measure::frequency {times values level from to {least 3}} {
    set inside {}
    foreach time [crossings $times $values $level rise] {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    if {[llength $inside] < $least} {
        error "measure: [llength $inside] rising edges between $from and $to, fewer than $least"
    }
    set span [expr {[lindex $inside end] - [lindex $inside 0]}]
    return [expr {([llength $inside] - 1) / $span}]
}

# Pairs {time frequency}, one for each period, stamped at its end.
proc measure::periods {times values level} {
    set edges [crossings $times $values $level rise]
    set found {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend found [list $stop [expr {1.0 / ($stop - $start)}]]
    }
    return $found
}

# Pairs {time frequency}, the frequency averaged over the whole periods that
# end within gate before each rising edge, as a counter with that gate reads.
proc measure::gated {times values level gate} {
    set edges [crossings $times $values $level rise]
    set found {}
    set first 0
    for {set last 1} {$last < [llength $edges]} {incr last} {
        set stop [lindex $edges $last]
        while {$first < $last - 1 && $stop - [lindex $edges [expr {$first + 1}]] >= $gate} {
            incr first
        }
        if {$stop - [lindex $edges $first] >= $gate} {
            lappend found [list $stop [expr {($last - $first) / ($stop - [lindex $edges $first])}]]
        }
    }
    return $found
}

# ---------------------------------------------------------------- settling
# Time after start from which every value stays within tolerance (a share)
# of final. Zero when the signal is already settled at start.
proc measure::settle_time {times values final tolerance start} {
    if {$final == 0} {
        error "measure: a final value of zero has no relative band"
    }
    set band [expr {abs($final) * $tolerance}]
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $values] - 1} {
        error "measure: the signal is outside the band at the end of the run"
    }
    # The signal is back in the band from the sample after the last one outside it.
    return [expr {max(0.0, [lindex $times [expr {$last + 1}]] - $start)}]
}

# ---------------------------------------------------------------- averages
# Time average by the trapezoid rule between from and to, both inside the run.
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "measure: an empty window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: the window $from to $to lies outside the run"
    }
    set area 0.0
    set previousTime [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set start [expr {max($previousTime, $from)}]
        set stop [expr {min($time, $to)}]
        if {$stop > $start && $time > $previousTime} {
            set slope [expr {($value - $previous) / ($time - $previousTime)}]
            set first [expr {$previous + $slope * ($start - $previousTime)}]
            set last [expr {$previous + $slope * ($stop - $previousTime)}]
            set area [expr {$area + 0.5 * ($first + $last) * ($stop - $start)}]
        }
        set previousTime $time
        set previous $value
    }
    return [expr {$area / ($to - $from)}]
}

# The signal averaged over a sliding window, on a uniform grid of step.
# A window of one ring period takes out the ring's own ripple.
proc measure::sliding_mean {times values window step} {
    set grid {}
    set smooth {}
    set start [expr {[lindex $times 0] + $window}]
    set count [expr {int(([lindex $times end] - $start) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$start + $index * $step}]
        lappend grid $time
        lappend smooth [average $times $values [expr {$time - $window}] $time]
    }
    return [list $grid $smooth]
}

# Values at the given times, linearly interpolated. The times must rise and
# lie inside the run.
proc measure::sample {times values wanted} {
    set found {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach time $wanted {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "measure: time $time lies outside the run"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        if {[lindex $times $index] > $time} {
            error "measure: sample times must rise"
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
        lappend found [expr {$v0 + $share * ($v1 - $v0)}]
    }
    return $found
}

# Response to repeated steps of alternating sign, averaged in phase: each
# step's window, from before ahead of it to after behind it, is taken
# relative to its mean over the part ahead of the step, and turned by the
# step's sign. Whatever the steps do not cause (ripple, drift) averages
# down, and what repeats with both signs alike cancels. Returns offsets and
# the averaged response.
proc measure::step_average {times values starts signs before after step} {
    if {[llength $starts] != [llength $signs] || [llength $starts] == 0} {
        error "measure: [llength $starts] steps against [llength $signs] signs"
    }
    if {[tcl::mathop::+ {*}$signs] != 0} {
        error "measure: the step signs do not alternate evenly"
    }
    set offsets {}
    for {set offset [expr {-$before}]} {$offset <= $after + 1e-3 * $step} {set offset [expr {$offset + $step}]} {
        lappend offsets $offset
    }
    set sums [lrepeat [llength $offsets] 0.0]
    foreach start $starts sign $signs {
        set base [average $times $values [expr {$start - $before}] $start]
        set window [sample $times $values [lmap offset $offsets {expr {$start + $offset}}]]
        set sums [lmap sum $sums value $window {expr {$sum + $sign * ($value - $base)}}]
    }
    set count [llength $starts]
    return [list $offsets [lmap sum $sums {expr {$sum / $count}}]]
}

# ---------------------------------------------------------------- loop stability
# Peak overshoot of a step as a share of the step, from the value before
# the step and the settled value after it.
proc measure::overshoot {times values before after from} {
    set step [expr {$after - $before}]
    if {abs($step) < 1e-12} {
        error "measure: the step has no height"
    }
    set peak 0.0
    foreach time $times value $values {
        if {$time >= $from} {
            set peak [expr {max($peak, ($value - $after) / $step)}]
        }
    }
    return $peak
}

# Phase margin of a second-order loop that gives this overshoot: the damping
# from the overshoot, then the margin from the damping. Zero overshoot means
# a damping of one or more, so the margin returned (76.3 deg) is a lower bound.
proc measure::margin_from_overshoot {overshoot} {
    if {$overshoot < 0 || $overshoot >= 1} {
        error "measure: overshoot $overshoot is outside 0 to 1"
    }
    set pi [expr {acos(-1)}]
    if {$overshoot == 0} {
        set zeta 1.0
    } else {
        set logarithm [expr {log($overshoot)}]
        set zeta [expr {-$logarithm / sqrt($pi * $pi + $logarithm * $logarithm)}]
        set zeta [expr {min($zeta, 1.0)}]
    }
    set root [expr {sqrt(sqrt(1 + 4 * pow($zeta, 4)) - 2 * $zeta * $zeta)}]
    return [expr {atan(2 * $zeta / $root) * 180 / $pi}]
}

# Phase margin from an open-loop response: frequencies, gain in dB and phase
# in degrees of the loop gain. The phase is unwrapped from its first point.
proc measure::margin_from_loop {frequencies gains phases} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] != [llength $phases]} {
        error "measure: the loop response has columns of unequal length"
    }
    if {[lindex $gains 0] <= 0} {
        error "measure: the loop gain starts below 0 dB"
    }
    set unwrapped {}
    set offset 0.0
    set previous [lindex $phases 0]
    foreach phase $phases {
        while {$phase + $offset - $previous > 180} { set offset [expr {$offset - 360}] }
        while {$phase + $offset - $previous < -180} { set offset [expr {$offset + 360}] }
        set previous [expr {$phase + $offset}]
        lappend unwrapped $previous
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] \
            p0 [lrange $unwrapped 0 end-1] p1 [lrange $unwrapped 1 end] {
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            # Margin is 180 deg less the phase lost from DC (0 or 180 deg, whatever the loop's sign).
            set reference [expr {180.0 * round([lindex $unwrapped 0] / 180.0)}]
            return [expr {180 - abs($phase - $reference)}]
        }
    }
    error "measure: the loop gain never falls through 0 dB"
}

# ---------------------------------------------------------------- fits
# Least-squares line y = slope x + intercept, returned as {slope intercept}.
proc measure::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "measure: [llength $xs] x values against [llength $ys] y values"
    }
    set count [llength $xs]
    if {$count < 2} {
        error "measure: a line needs two points at least, not $count"
    }
    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0} {
        error "measure: every x value is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meanY - $slope * $meanX}]]
}

# Largest distance of a point from the least-squares line, as a magnitude.
proc measure::bow {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set largest 0.0
    foreach x $xs y $ys {
        set largest [expr {max($largest, abs($y - $slope * $x - $intercept))}]
    }
    return $largest
}

# Values at the given temperatures, each of which must be among them.
proc measure::at_points {temperatures values points what} {
    if {[llength $temperatures] != [llength $values]} {
        error "measure: [llength $temperatures] temperatures against [llength $values] values"
    }
    set found {}
    foreach point $points {
        set index [lsearch -exact -real $temperatures $point]
        if {$index < 0} {
            error "measure: no value at the $what $point C"
        }
        lappend found [lindex $values $index]
    }
    return $found
}

# Error in degrees at each temperature after a two-point trim: each value is
# read back through the straight line that the two trim points define.
proc measure::trim_errors {temperatures values first second} {
    lassign [at_points $temperatures $values [list $first $second] "trim point"] at(first) at(second)
    if {$at(first) == $at(second)} {
        error "measure: the trim points give the same value"
    }
    set errors {}
    foreach temperature $temperatures value $values {
        set reading [expr {$first + ($value - $at(first)) * ($second - $first) / ($at(second) - $at(first))}]
        lappend errors [expr {$reading - $temperature}]
    }
    return $errors
}

# The value of largest magnitude, with its sign.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick from"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# ---------------------------------------------------------------- detector
# Node voltage at each crossing of the detector output's midway level, split
# by the node's direction there into rising and falling trips. Returns the
# means {rising falling} over the crossings between from and to.
proc measure::trips {times node output level from to} {
    set rising {}
    set falling {}
    foreach edge {rise fall} {
        foreach time [crossings $times $output $level $edge] {
            if {$time < $from || $time > $to} {
                continue
            }
            set before [value_at $times $node [expr {max([lindex $times 0], $time - 0.2e-9)}]]
            set after [value_at $times $node [expr {min([lindex $times end], $time + 0.2e-9)}]]
            set value [value_at $times $node $time]
            if {$after > $before} {
                lappend rising $value
            } elseif {$after < $before} {
                lappend falling $value
            }
        }
    }
    if {[llength $rising] < 2 || [llength $falling] < 2} {
        error "measure: [llength $rising] rising and [llength $falling] falling trips between $from and $to"
    }
    return [list [expr {[tcl::mathop::+ {*}$rising] / [llength $rising]}] \
                 [expr {[tcl::mathop::+ {*}$falling] / [llength $falling]}]]
}

# Least rate of change, in V/s, of the samples that straddle each crossing of
# level between from and to, both edges. A step longer than the edge reads
# slower than the edge, so the figure is a lower bound.
proc measure::slew {times values level from to} {
    set least {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 < $from || $t1 > $to || $t1 <= $t0} {
            continue
        }
        if {($v0 - $level) * ($v1 - $level) < 0} {
            set rate [expr {abs($v1 - $v0) / ($t1 - $t0)}]
            if {$least eq "" || $rate < $least} {
                set least $rate
            }
        }
    }
    if {$least eq ""} {
        error "measure: no crossing of $level between $from and $to"
    }
    return $least
}

# ---------------------------------------------------------------- bows
# Deviation of each value from the chord through the values at temperatures
# first and second, relative to the chord.
proc measure::chord_deviation {temperatures values first second} {
    lassign [at_points $temperatures $values [list $first $second] "chord point"] at(first) at(second)
    set deviations {}
    foreach temperature $temperatures value $values {
        set chord [expr {$at(first) + ($at(second) - $at(first)) * ($temperature - $first) / double($second - $first)}]
        if {$chord == 0} {
            error "measure: the chord passes through zero at $temperature C"
        }
        lappend deviations [expr {($value - $chord) / $chord}]
    }
    return $deviations
}

# ---------------------------------------------------------------- ramps
proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: $time lies outside the run"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Start of the ramp that follows an edge at time edge: a line fitted to the
# samples between levels low and high, on the first pass after the edge,
# extrapolated back to the edge. Set against the level before the edge, it
# gives the charge moved onto the node at the edge.
proc measure::ramp_start {times values edge low high} {
    if {$low >= $high} {
        error "measure: the ramp window $low to $high is empty"
    }
    set xs {}
    set ys {}
    set started 0
    set direction 0
    foreach time $times value $values {
        if {$time < $edge} {
            continue
        }
        if {$value > $low && $value < $high} {
            lappend xs $time
            lappend ys $value
            set started 1
        } elseif {$started} {
            set direction [expr {$value >= $high ? 1 : -1}]
            break
        }
    }
    if {$direction == 0 || [llength $xs] < 3} {
        error "measure: no whole ramp through $low to $high after $edge"
    }
    lassign [line_fit $xs $ys] slope intercept
    if {$slope * $direction <= 0} {
        error "measure: the ramp after $edge turns back"
    }
    return [expr {$slope * $edge + $intercept}]
}

# ---------------------------------------------------------------- output
proc measure::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "measure: figure $name has no number: '$value'"
    }
    puts [format "%s = %.6e" $name $value]
}

package provide measure 1.0
