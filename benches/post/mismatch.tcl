# ------------------------------------------------------------------------------
# mismatch.tcl  Untrimmed frequency and two-point trim error
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

# ---------------------------------------------------------------- read at code 10
# A part too slow for two periods in the read window would need a code above
# 31, and one whose code falls outside 0 to 31 fails at the first insertion.
set log [run_file run.log]
if {[catch {logged_value $log read_hz} untrimmed]} {
    error "mismatch: no two periods at code 10 within 1.4 us, so the part would need a code above 31"
}
measure::figure freq_mhz [expr {$untrimmed / 1e6}]
set code [logged_value $log code_raw]
if {$code < 0 || $code > 31} {
    error "mismatch: the read at code 10 asks for code $code, outside 0 to 31"
}
measure::figure code [expr {int($code)}]

# The drivers' gains, read back after the alter, must give the picked code.
set applied 0
foreach bit {0 1 2 3 4} {
    set applied [expr {$applied + (int([logged_value $log gain$bit]) << $bit)}]
}
if {$applied != int($code)} {
    error "mismatch: the reads ran at code $applied, not at the picked code [expr {int($code)}]"
}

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
measure::figure trimmed_error_c $worst
