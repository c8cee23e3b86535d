# ------------------------------------------------------------------------------
# trimmed.tcl  Error of a two-point trim at 25 and 85 C
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

# ---------------------------------------------------------------- picked code
# A part whose code falls outside 0 to 31 fails at the first insertion.
set code [logged_value [run_file run.log] code_raw]
if {$code < 0 || $code > 31} {
    error "trimmed: the read at code 10 asks for code $code, outside 0 to 31"
}
measure::figure code [expr {int($code)}]

# ---------------------------------------------------------------- reads and trim
set level [expr {[setting VDD] / 2.0}]
foreach temperature {-40 25 85 125} frequency [sweep fout {-40 25 85 125} $level 0.8e-6 1.8e-6] {
    set measured($temperature) $frequency
}

# The reads at 25 and 85 C fix a straight line from frequency to degrees,
# which is then read at both ends of the range.
set gain [expr {60.0 / ($measured(85) - $measured(25))}]
set worst 0.0
foreach temperature {-40 125} {
    set reading [expr {25.0 + $gain * ($measured($temperature) - $measured(25))}]
    set error [expr {$reading - $temperature}]
    measure::figure error_c_[string map {- m} $temperature]c $error
    set worst [expr {max($worst, abs($error))}]
}
measure::figure freq_mhz [expr {$measured(25) / 1e6}]
measure::figure trimmed_error_c $worst
