# ------------------------------------------------------------------------------
# model.tcl  Fit, trim and agreement of the real-number model
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] post lib.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]
source [file join [file dirname [info script]] .. trim trim.tcl]

set root         [pwd]
set nominal      5.0e6
set window       1000.0
set temperatures {-40 -10 25 55 85 125}
set ringPoints   {-40 25 85 125}
set shares       [list [expr {22.0 / 28}] 1.0 [expr {35.0 / 28}]]
set vdd          [setting VDD]

proc label {temperature} {
    return [string map {- m . p} $temperature]
}

proc scalar {name} {
    return [measure::read_value [run_file $name.txt]]
}

# ---------------------------------------------------------------- reference
# VGS and R are fitted at the ring's four temperatures, the trim points and
# the ends of the range. Over all six the quadratic VGS term missed by up to
# 0.13 %, 0.36 % at 125 C against the line through 25 and 85 C, which the
# trim reads as 1.3 C at ss_cold. The miss at -10 and 55 C is printed.
run_deck modelref modelref
set dts [lmap temperature $ringPoints {expr {$temperature - 25.0}}]
set vgsValues [lmap temperature $ringPoints {scalar vgs_$temperature}]
set resValues [lmap temperature $ringPoints {scalar res_$temperature}]
lassign [fit::quadratic $dts $vgsValues] v0 v1 v2
lassign [fit::quadratic $dts $resValues] r0 r1 r2
set r1 [expr {$r1 / $r0}]
set r2 [expr {$r2 / $r0}]
set worst 0.0
foreach temperature $temperatures {
    set dt [expr {$temperature - 25.0}]
    set worst [expr {max($worst, abs(($v0 + $v1 * $dt + $v2 * $dt * $dt) / [scalar vgs_$temperature] - 1))}]
}
measure::figure vgs_residual_pct [expr {100 * $worst}]

proc iref {dt} {
    global v0 v1 v2 r0 r1 r2
    return [expr {($v0 + $v1 * $dt + $v2 * $dt * $dt) / ($r0 * (1 + $r1 * $dt + $r2 * $dt * $dt))}]
}

# ---------------------------------------------------------------- trim mirror
set codes {0 5 10 15 20 26 31}
set lines {}
foreach code $codes {
    for {set bit 0} {$bit < 5} {incr bit} {
        append lines "alter @e.xdrive.ebit$bit\[gain\] = [expr {($code >> $bit) & 1}]\n"
    }
    append lines "op\nwrdata code${code}_25.txt i(vsink)\ndestroy all\n"
}
run_deck modeltrim modeltrim [list {^\* codes$} [string trimright $lines]]
set sum 0.0
set squares 0.0
foreach code $codes {
    set share [expr {[iref 0.0] * (18.0 + $code) / 28.0}]
    set measured($code) [scalar code${code}_25]
    set sum [expr {$sum + $share * $measured($code)}]
    set squares [expr {$squares + $share * $share}]
}
set km [expr {$sum / $squares}]

proc iring {dt code} {
    global km
    return [expr {[iref $dt] * $km * (18.0 + $code) / 28.0}]
}

set worst 0.0
foreach code $codes {
    set worst [expr {max($worst, abs($measured($code) / [iring 0.0 $code] - 1))}]
}
measure::figure km_code_residual_pct [expr {100 * $worst}]
set worst 0.0
foreach temperature $temperatures {
    set dt [expr {$temperature - 25.0}]
    set worst [expr {max($worst, abs([scalar code10_$temperature] / [iring $dt 10] - 1))}]
}
measure::figure km_temperature_residual_pct [expr {100 * $worst}]

set supplies {1.62 1.8 1.98}
set currents [lmap supply $supplies {scalar code10_supply_$supply}]
lassign [measure::line_fit $supplies $currents] slope
set currentSupply [expr {$slope / [lindex $currents 1]}]

# ---------------------------------------------------------------- ring
# Three currents at each temperature: codes 4, 10 and 17 of the model's own
# reference and mirror. They bound the codes that the trim picks at every
# corner, 9 to 15, with room for mismatch. Codes 0 and 31 leave the ring's
# period 0.3 % off a line in 1 / I at tt, 1.4 C, because its fixed delay
# grows at both ends of the range.
set runs {}
set index 0
foreach temperature $ringPoints {
    foreach share $shares {
        set current [expr {$share * [iring [expr {$temperature - 25.0}] 10]}]
        lappend runs [list $temperature $current]
        append lines "option temp=$temperature\nalter iring dc = $current\n" \
            "tran 0.1n 2.0u 0 0.4n\nwrdata ring_$index.txt v(ring)\ndestroy all\n"
        incr index
    }
}
run_deck modelring modelring [list {^\* runs$} [string trimright $lines]]

set points {}
set level [expr {[setting VREF] / 2.0}]
set index 0
foreach run $runs {
    lassign $run temperature current
    lassign [waveform ring_$index.txt] times values
    incr index
    set period [expr {1.0 / [measure::frequency $times $values $level 1.0e-6 2.0e-6 2]}]
    lappend points [list [expr {$temperature - 25.0}] $current $period]
}
set ring [fit::ring $points]
lassign $ring a g1 g2 b h1 h2

# The supply term carries the mirror's own supply share, less the ring's
# compression, since the ring passes a share 1 - b f of a change in current.
set f25 [expr {1.0 / ([fit::ring_period $ring 0.0 [iring 0.0 10]])}]
set sv [expr {(1 - $b * $f25) * $currentSupply}]

# ---------------------------------------------------------------- coefficients
measure::figure v0_v           $v0
measure::figure v1_mv_per_c    [expr {1e3 * $v1}]
measure::figure v2_uv_per_c2   [expr {1e6 * $v2}]
measure::figure r0_kohm        [expr {1e-3 * $r0}]
measure::figure r1_ppm_per_c   [expr {1e6 * $r1}]
measure::figure r2_ppm_per_c2  [expr {1e6 * $r2}]
measure::figure km             $km
measure::figure a_fc           [expr {1e15 * $a}]
measure::figure g1_ppm_per_c   [expr {1e6 * $g1}]
measure::figure g2_ppm_per_c2  [expr {1e6 * $g2}]
measure::figure b_ns           [expr {1e9 * $b}]
measure::figure h1_ppm_per_c   [expr {1e6 * $h1}]
measure::figure h2_ppm_per_c2  [expr {1e6 * $h2}]
measure::figure sv_pct_per_v   [expr {100 * $sv}]

# ---------------------------------------------------------------- model runs
# Each call compiles the model with the fitted coefficients and counts fout
# over the production window at every point {temperature vdd code}.
proc model_reads {name points} {
    global root window v0 v1 v2 r0 r1 r2 km a g1 g2 b h1 h2 sv
    set path [run_file $name.txt]
    set channel [open $path w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
    set parameters {}
    foreach {key value} [list V0 $v0 V1 $v1 V2 $v2 R0 $r0 R1 $r1 R2 $r2 KM $km \
                             A $a G1 $g1 G2 $g2 B $b H1 $h1 H2 $h2 SV $sv WINDOW_US $window] {
        lappend parameters -Preads.$key=[format %.12e $value]
    }
    lappend parameters "-Preads.POINTS=\"$path\""
    set binary [run_file $name.vvp]
    exec iverilog -g2012 -o $binary {*}$parameters \
        [file join $root model reads.sv] [file join $root model yuctsense.sv] 2>@1
    set output [exec vvp -n $binary]
    if {![regexp -line {^DONE$} $output]} {
        error "model: the run $name did not finish"
    }
    set reads {}
    foreach {line temperature supply code span count} \
            [regexp -all -inline -line {^read (\S+) (\S+) (\S+) (\S+) (\S+) \S+$} $output] {
        lappend reads [dict create temperature_c $temperature code $code window_us $span count $count]
    }
    if {[llength $reads] != [llength $points]} {
        error "model: the run $name read [llength $reads] of [llength $points] points"
    }
    return $reads
}

proc frequency_of {read} {
    return [expr {[dict get $read count] / ([dict get $read window_us] * 1e-6)}]
}

# Temperatures that the words of the reads at 25 and 85 C give to the others.
proc trimmed {trimReads reads} {
    lassign [trim::words_from_reads {*}$trimReads] gain offset
    return [lmap read $reads {trim::temperature $gain $offset [dict get $read count]}]
}

# ---------------------------------------------------------------- fit residual
# The ring fit's worst period error, in degrees of the model's own slope at
# code 10.
lassign [model_reads slope [list [list -40 $vdd 10] [list 125 $vdd 10]]] cold hot
set slope [expr {abs(log([frequency_of $hot] / [frequency_of $cold])) / 165.0}]
set worst 0.0
foreach point $points {
    lassign $point dt current period
    set worst [expr {max($worst, abs([fit::ring_period $ring $dt $current] / $period - 1))}]
}
measure::figure fit_residual_c [expr {$worst / $slope}]

# ---------------------------------------------------------------- production trim of the model
proc model_read_at {code} {
    global vdd
    return [frequency_of [lindex [model_reads pick_$code [list [list 25 $vdd $code]]] 0]]
}
set code [lindex [trim::pick_code model_read_at $nominal] 0]
measure::figure code $code

set trimReads [model_reads trim [list [list 25 $vdd $code] [list 85 $vdd $code]]]
set points {}
for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
    foreach supply {1.62 1.8 1.98} {
        lappend points [list $temperature $supply $code]
    }
}
set reads [model_reads sweep $points]
set worst 0.0
set worstMiddle 0.0
set channel [open [run_file trimmed.txt] w]
foreach point $points reading [trimmed $trimReads $reads] {
    lassign $point temperature supply
    puts $channel "$temperature $supply [format %.4f [expr {$reading - $temperature}]]"
    set error [expr {abs($reading - $temperature)}]
    set worst [expr {max($worst, $error)}]
    if {$temperature >= 0 && $temperature <= 70} {
        set worstMiddle [expr {max($worstMiddle, $error)}]
    }
}
close $channel
measure::figure trim_error_c $worst
measure::figure trim_error_0_70_c $worstMiddle

# ---------------------------------------------------------------- transistors
# The whole macro is read at code 10 and 25 C, and then at the code that
# the trim procedure picks. The code read only has to land within a code,
# so it stops at 1.8 us. The frequencies become production counts.
set log [run_deck modelreads read10 {{tran 0\.5n 2\.8u} {tran 0.5n 1.8u} {wrdata fout_} {wrdata read10_}}]
check_operating_point $log
lassign [waveform read10_25.txt] times values
set fread [measure::frequency $times $values [expr {$vdd / 2.0}] 0.8e-6 1.8e-6]
set macroCode [trim::frequency_code $fread $nominal]
measure::figure read_mhz [expr {$fread / 1e6}]
measure::figure macro_code $macroCode

set macroTemperatures {-40 25 27 85 125}
set log [run_deck modelreads reads [list {^\.param code = 10$} ".param code = $macroCode" \
                                        {^foreach temperature 25$} "foreach temperature $macroTemperatures"]]
check_operating_point $log
foreach temperature $macroTemperatures {
    lassign [waveform fout_$temperature.txt] times values
    set frequency [measure::frequency $times $values [expr {$vdd / 2.0}] 1.8e-6 2.8e-6]
    measure::figure macro_mhz_[label $temperature]c [expr {$frequency / 1e6}]
    set macro($temperature) [dict create temperature_c $temperature code $macroCode window_us $window \
                                 count [expr {round($frequency * $window * 1e-6)}]]
}

# ---------------------------------------------------------------- agreement
set compared {-40 27 125}
set macroReadings [trimmed [list $macro(25) $macro(85)] [lmap temperature $compared {set macro($temperature)}]]
set modelTrim [model_reads agree_trim [list [list 25 $vdd $macroCode] [list 85 $vdd $macroCode]]]
set modelReadings [trimmed $modelTrim [model_reads agree [lmap temperature $compared {list $temperature $vdd $macroCode}]]]
set worst 0.0
foreach temperature $compared macroReading $macroReadings modelReading $modelReadings {
    measure::figure macro_error_c_[label $temperature]c [expr {$macroReading - $temperature}]
    measure::figure model_error_c_[label $temperature]c [expr {$modelReading - $temperature}]
    set worst [expr {max($worst, abs($modelReading - $macroReading))}]
}
measure::figure agreement_c $worst
