# ------------------------------------------------------------------------------
# macro.tcl  Frequency of fout from 0.7 to 1.7 us
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

lassign [waveform fout.txt] times values
set frequency [measure::frequency $times $values [expr {[setting VDD] / 2.0}] 0.7e-6 1.7e-6]
measure::figure freq_mhz [expr {$frequency / 1e6}]
