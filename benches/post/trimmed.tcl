# ------------------------------------------------------------------------------
# trimmed.tcl  Error of a two-point trim at 25 and 85 C
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set level [expr {[setting VDD] / 2.0}]
foreach temperature {-40 25 85 125} {
    lassign [waveform fout_$temperature.txt] times values
    set frequency($temperature) [measure::frequency $times $values $level 3e-6 5e-6]
}

# The reads at 25 and 85 C fix a straight line from frequency to degrees,
# which is then read at both ends of the range.
set gain [expr {60.0 / ($frequency(85) - $frequency(25))}]
set worst 0.0
foreach temperature {-40 125} {
    set reading [expr {25.0 + $gain * ($frequency($temperature) - $frequency(25))}]
    set error [expr {$reading - $temperature}]
    measure::figure error_c_[string map {- m} $temperature]c $error
    set worst [expr {max($worst, abs($error))}]
}
measure::figure freq_mhz [expr {$frequency(25) / 1e6}]
measure::figure trimmed_error_c $worst
