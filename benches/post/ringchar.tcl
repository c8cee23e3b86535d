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
        lassign [waveform ring_${temperature}_$point.txt] times values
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

set b25 [lindex $b_values [lsearch $temperatures 25]]
measure::figure d_25c [expr {$b25 * 1e-9 * $f(25,10)}]
measure::figure b_slope_ps_per_c [expr {1e3 * [lindex [measure::line_fit $temperatures $b_values] 0]}]
measure::figure b_bow_ns [measure::bow $temperatures $b_values]

# ---------------------------------------------------------------- trimmed error
set code10Frequencies [lmap temperature $temperatures {set f($temperature,10)}]
set errors [measure::trim_errors $temperatures $code10Frequencies 25 85]
foreach temperature {-40 125} {
    measure::figure trim_c_[label $temperature] [lindex $errors [lsearch $temperatures $temperature]]
}
measure::figure trim_error_c [expr {abs([measure::worst $errors])}]

# ---------------------------------------------------------------- ring current
# Averaged over whole periods of the code-10 run, from vreg into ts_ring.
foreach temperature {25 125} {
    set rows [measure::read_table [run_file ring_${temperature}_10.txt]]
    set times [measure::column $rows 0]
    set edges [lmap time [measure::crossings $times [measure::column $rows 1] $level rise] {
        if {$time < $from} continue
        set time
    }]
    set supply [measure::average $times [measure::column $rows 3] [lindex $edges 0] [lindex $edges end]]
    set ring($temperature) [expr {1e6 * $supply}]
}
measure::figure ring_ua_25c $ring(25)

# ---------------------------------------------------------------- charge at switching
# Node 1 is switched by buffer 0. Its ramp, extrapolated back to the buffer's
# edge, is set against the rail that it starts from.
lassign [waveform node_25_10.txt 1] times node
lassign [waveform node_25_10.txt 3] unused buffer
set low  [expr {0.1 * $vreg}]
set high [expr {0.4 * $vreg}]
foreach {edge kind} {fall rise rise fall} {
    set shares {}
    foreach time [measure::crossings $times $buffer $level $edge] {
        if {$time < $from || $time > $to - 150e-9} {
            continue
        }
        set before [measure::value_at $times $node [expr {$time - 2e-9}]]
        if {$kind eq "rise"} {
            set start [measure::ramp_start $times $node $time $low $high]
            lappend shares [expr {($start - $before) / ($vreg / 2)}]
        } else {
            set start [measure::ramp_start $times [lmap value $node {expr {$vreg - $value}}] $time $low $high]
            lappend shares [expr {($start - ($vreg - $before)) / ($vreg / 2)}]
        }
    }
    if {[llength $shares] < 3} {
        error "ringchar: [llength $shares] $kind ramps of node 1 in the window"
    }
    set share($kind) [expr {100.0 * [tcl::mathop::+ {*}$shares] / [llength $shares]}]
    measure::figure charge_${kind}_pct $share($kind)
}
measure::figure charge_share_pct [expr {max(abs($share(rise)), abs($share(fall)))}]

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
