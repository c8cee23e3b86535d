# ------------------------------------------------------------------------------
# fcode.tcl  Frequency code search of the first insertion
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] post lib.tcl]
source [file join [file dirname [info script]] .. trim trim.tcl]

set nominal 5.0e6

# ---------------------------------------------------------------- one read
# A read is the macro bench at another code, on this corner's header and
# netlist, in a deck of its own.
proc read_at {code} {
    set log [run_deck macro read_$code [list {ts_drive code=10} "ts_drive code=$code" \
                                             {wrdata fout\.txt} "wrdata fout_$code.txt"]]
    check_operating_point $log
    lassign [waveform fout_$code.txt] times values
    return [measure::frequency $times $values [expr {[setting VDD] / 2.0}] 0.7e-6 1.7e-6]
}

# ---------------------------------------------------------------- search
lassign [trim::pick_code read_at $nominal] chosen frequency first

measure::figure read_mhz [expr {$first / 1e6}]
measure::figure code $chosen
measure::figure f25_mhz [expr {$frequency / 1e6}]
measure::figure f25_error_pct [expr {100.0 * abs($frequency - $nominal) / $nominal}]
