# ------------------------------------------------------------------------------
# ringchar.tcl  Ring period fit, fixed delay and trimmed error
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set temperatures {-40 25 85 125}
set points       {1 2 10}
set vreg         [setting VREF]
set level        [expr {$vreg / 2.0}]
set from         1.0e-6
set to           3.2e-6

proc label {temperature} {
    return [string map {- m} $temperature]c
}

proc scalar {name} {
    return [measure::read_value [run_file $name.txt]]
}

# ---------------------------------------------------------------- code-10 current
set code10 [expr {[scalar code10_25] * 1e6}]
set slope [scalar slope]
if {$slope > -0.001 || $slope < -0.01} {
    error "ringchar: the trim output's slope of [expr {100 * $slope}] %/C is no reference's"
}
measure::figure current_slope_pct [expr {100 * $slope}]
if {$code10 < 0.2 || $code10 > 5} {
    error "ringchar: code-10 current of $code10 uA is outside any trim setting"
}
measure::figure code10_ua_25c $code10

proc current {point temperature} {
    global code10 slope
    if {$point == 10} {
        return [expr {$code10 * (1 + $slope * ($temperature - 25))}]
    }
    return $point
}

# ---------------------------------------------------------------- frequencies and fit
# period = a / I + b, with I in uA, a in fC and b in ns.
set a_values {}
set b_values {}
foreach temperature $temperatures {
    set xs {}
    set ys {}
    foreach point $points {
        set file [expr {$point == 10 ? "stage_$temperature.txt" : "ring_${temperature}_$point.txt"}]
        lassign [waveform $file] times values
        set frequency [measure::frequency $times $values $level $from $to 5]
        set f($temperature,$point) $frequency
        set name [expr {$point == 10 ? "code10" : "${point}ua"}]
        measure::figure f_mhz_${name}_[label $temperature] [expr {$frequency / 1e6}]
        lappend xs [expr {1.0 / [current $point $temperature]}]
        lappend ys [expr {1e9 / $frequency}]
    }
    lassign [measure::line_fit $xs $ys] a b
    lappend a_values $a
    lappend b_values $b
    measure::figure a_fc_[label $temperature] $a
    measure::figure b_ns_[label $temperature] $b
}

measure::figure b_slope_ps_per_c [expr {1e3 * [lindex [measure::line_fit $temperatures $b_values] 0]}]
measure::figure b_bow_ns [measure::bow $temperatures $b_values]

# ---------------------------------------------------------------- trimmed error
set code10Frequencies [lmap temperature $temperatures {set f($temperature,10)}]
set errors [measure::trim_errors $temperatures $code10Frequencies 25 85]
foreach temperature {-40 125} {
    measure::figure trim_c_[label $temperature] [lindex $errors [lsearch $temperatures $temperature]]
}
measure::figure trim_error_c [expr {abs([measure::worst $errors])}]

# ---------------------------------------------------------------- stage 1
# Columns of each stage file: time, ring, the vreg current, then the probes
# in the order that ringchar.tcl saved them.
proc column_of {name} {
    set index [lsearch -exact $::probes $name]
    if {$index < 0} {
        error "ringchar: no probe $name"
    }
    return [expr {$index + 3}]
}

# Channel current out of node1 through a device, from its saved drain current
# (ngspice gives a pfet's as flowing from source to drain).
proc out_of_node {device rows} {
    lassign $device name model drain
    set sign [expr {([string match *nfet* $model] ? 1 : -1) * ($drain eq "node1" ? 1 : -1)}]
    return [lmap value [measure::column $rows [column_of [probe $device id]]] {expr {$sign * $value}}]
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "ringchar: nothing to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

set half [expr {$vreg / 2.0}]
foreach temperature $temperatures {
    set name [label $temperature]
    set rows [measure::read_table [run_file stage_$temperature.txt]]
    set times [measure::column $rows 0]
    set node [measure::column $rows [column_of v(xring.node1)]]
    set output [measure::column $rows [column_of v(xring.buf1)]]
    set input [measure::column $rows [column_of v(xring.buf0)]]
    set iring [expr {1e-6 * [current 10 $temperature]}]

    # Ring current from vreg, over whole periods
    set edges [lmap time [measure::crossings $times [measure::column $rows 1] $level rise] {
        if {$time < $from} continue
        set time
    }]
    set ring($temperature) [expr {1e6 * [measure::average $times [measure::column $rows 2] [lindex $edges 0] [lindex $edges end]]}]
    measure::figure ring_ua_$name $ring($temperature)

    # Trips and window, at the detector's own output where it swings most of
    # the rail, and at the stage output that switches the next stage
    set first [measure::column $rows [column_of v(xring.$detector)]]
    set low [tcl::mathfunc::min {*}$first]
    set high [tcl::mathfunc::max {*}$first]
    if {$high - $low > 0.5 * $vreg} {
        lassign [measure::trips $times $node $first [expr {($low + $high) / 2}] $from $to] rise fall
        measure::figure detector_rise_v_$name $rise
        measure::figure detector_fall_v_$name $fall
        measure::figure detector_window_mv_$name [expr {1e3 * ($rise - $fall)}]
    } else {
        measure::figure detector_swing_v_$name [expr {$high - $low}]
    }
    lassign [measure::trips $times $node $output $half $from $to] rise fall
    measure::figure trip_rise_v_$name $rise
    measure::figure trip_fall_v_$name $fall
    measure::figure window_mv_$name [expr {1e3 * ($rise - $fall)}]
    measure::figure d_$name [expr {[lindex $b_values [lsearch $temperatures $temperature]] * 1e-9 * $f($temperature,10)}]

    # Each trip with its direction, the input edge that began its ramp and
    # the node's crossing of the mean trip before it
    set middle [expr {($rise + $fall) / 2.0}]
    set inputEdges [lsort -real [concat [measure::crossings $times $input $half rise] \
                                        [measure::crossings $times $input $half fall]]]
    set ramps {}
    foreach edge {rise fall} {
        foreach time [measure::crossings $times $output $half $edge] {
            if {$time < $from || $time > $to} {
                continue
            }
            set before [measure::value_at $times $node [expr {$time - 0.2e-9}]]
            set after [measure::value_at $times $node [expr {$time + 0.2e-9}]]
            set direction [expr {$after > $before ? "rise" : "fall"}]
            set start ""
            foreach inputEdge $inputEdges {
                if {$inputEdge < $time} {
                    set start $inputEdge
                }
            }
            set crossing ""
            foreach nodeEdge [measure::crossings $times $node $middle $direction] {
                if {$nodeEdge < $time} {
                    set crossing $nodeEdge
                }
            }
            if {$start ne "" && $crossing ne ""} {
                lappend ramps [list $direction $start $crossing $time]
            }
        }
    }

    # Delivered share, source ratio and charge to the trip
    set delivered [lmap value $times {expr {0.0}}]
    foreach device $onNode {
        set delivered [lmap total $delivered out [out_of_node $device $rows] {expr {$total - $out}}]
    }
    foreach {direction type sign} {rise pfet 1 fall nfet -1} {
        set source [lmap value $times {expr {0.0}}]
        foreach unit $stageSource($type) {
            set source [lmap total $source value [measure::column $rows [column_of [probe $unit id]]] {expr {$total + abs($value)}}]
        }
        set shares {}
        set ratios {}
        set charges {}
        set responses {}
        foreach ramp $ramps {
            lassign $ramp kind start crossing trip
            if {$kind ne $direction} {
                continue
            }
            set span [expr {$trip - $start}]
            set moved [expr {$sign * $span * [measure::average $times $delivered $start $trip]}]
            set supplied [expr {$span * [measure::average $times $source $start $trip]}]
            lappend shares [expr {$moved / $supplied}]
            lappend ratios [expr {$supplied / $span / $iring}]
            lappend charges $moved
            lappend responses [expr {$trip - $crossing}]
        }
        if {[llength $shares] < 2} {
            error "ringchar: [llength $shares] $direction ramps of node1 at $temperature C"
        }
        set share($direction,$temperature) [mean $shares]
        set ratio($direction,$temperature) [mean $ratios]
        set charge($direction,$temperature) [mean $charges]
        measure::figure share_${direction}_pct_$name [expr {100 * $share($direction,$temperature)}]
        measure::figure ratio_${direction}_$name $ratio($direction,$temperature)
        measure::figure charge_${direction}_fc_$name [expr {1e15 * $charge($direction,$temperature)}]
        measure::figure response_${direction}_ns_$name [expr {1e9 * [mean $responses]}]
    }

    # Overdrive of each device that reads the node, and slews, at -40 C
    if {$temperature != -40} {
        continue
    }
    foreach device $readers {
        set vgs [measure::column $rows [column_of [probe $device vgs]]]
        set vth [measure::column $rows [column_of [probe $device vth]]]
        foreach direction {rise fall} {
            set values {}
            foreach ramp $ramps {
                lassign $ramp kind start crossing trip
                if {$kind eq $direction} {
                    lappend values [expr {[measure::value_at $times $vgs $trip] - [measure::value_at $times $vth $trip]}]
                }
            }
            measure::figure overdrive_v_[lindex $device 0]_${direction}_$name [mean $values]
        }
    }
    set ramp [measure::slew $times $node $middle $from $to]
    measure::figure node_ramp_v_per_ns_$name [expr {1e-9 * $ramp}]
    foreach net $stageNets {
        if {$net eq "node1"} {
            continue
        }
        set values [measure::column $rows [column_of v(xring.$net)]]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$high - $low < 0.5 * $vreg} {
            measure::figure swing_v_${net}_$name [expr {$high - $low}]
            continue
        }
        measure::figure slew_ratio_${net}_$name [expr {[measure::slew $times $values [expr {($low + $high) / 2}] $from $to] / $ramp}]
    }
}

# ---------------------------------------------------------------- bows
# Each term's deviation from its own 25 and 85 C chord, as degrees at the
# current's slope. A larger share or ratio, or a smaller charge, speeds the
# ring. Slopes through 25 and 85 C are printed for the comparison between
# corners.
set sums [lmap temperature $temperatures {expr {0.0}}]
foreach {term sign} {share 1 ratio 1 charge -1} {
    set values [lmap temperature $temperatures {
        expr {([set ${term}(rise,$temperature)] + [set ${term}(fall,$temperature)]) / 2.0}
    }]
    set degrees [lmap deviation [measure::chord_deviation $temperatures $values 25 85] {
        expr {$sign * $deviation / $slope}
    }]
    set sums [lmap total $sums value $degrees {expr {$total + $value}}]
    foreach temperature {-40 125} {
        measure::figure bow_${term}_c_[label $temperature] [lindex $degrees [lsearch $temperatures $temperature]]
    }
    set chord [expr {([lindex $values 2] - [lindex $values 1]) / (60.0 * [lindex $values 1])}]
    measure::figure ${term}_slope_ppm_per_c [expr {1e6 * $chord}]
}
foreach temperature {-40 125} {
    measure::figure bow_sum_c_[label $temperature] [lindex $sums [lsearch $temperatures $temperature]]
}

# ---------------------------------------------------------------- bias headroom
# The pfet bias leg's nfet sink MB has vbp on its drain.
set vbp   [scalar bias_vbp]
set vdsat [scalar bias_vdsat]
measure::figure code31_diode_v_m40c [scalar bias_diode]
measure::figure code31_sink_vds_v_m40c $vbp
measure::figure code31_sink_vdsat_v_m40c $vdsat
measure::figure code31_sink_margin_v_m40c [expr {$vbp - $vdsat}]

# ---------------------------------------------------------------- leakage at 125 C
lassign [waveform leak.txt] times supply
set leak [expr {1e9 * [measure::average $times $supply 100e-9 200e-9]}]
measure::figure leak_na_125c $leak
measure::figure leak_share_pct_125c [expr {100.0 * $leak / (1e3 * $ring(125))}]
