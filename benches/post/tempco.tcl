# ------------------------------------------------------------------------------
# tempco.tcl  Least local slope of frequency over temperature
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

set temperatures {-40 -25 -10 5 20 35 50 65 80 95 110 125}
set level [expr {[setting VDD] / 2.0}]
set frequencies [sweep fout $temperatures $level 0.5e-6 1.5e-6]

# Slope of each 15 C interval against its midpoint frequency, in %/C.
set slopes {}
foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
    lappend slopes [expr {200.0 * ($high - $low) / ($high + $low) / 15.0}]
}
set sign [expr {[lindex $slopes 0] < 0 ? -1 : 1}]
set least Inf
foreach slope $slopes {
    # A change of sign is a frequency that is not monotonic, so no slope is left.
    set least [expr {$slope * $sign > 0 ? min($least, abs($slope)) : 0.0}]
    if {$least == 0.0} {
        break
    }
}
measure::figure slope_min_pct $least
measure::figure slope_mean_pct [expr {200.0 * ([lindex $frequencies end] - [lindex $frequencies 0]) \
    / ([lindex $frequencies end] + [lindex $frequencies 0]) / 165.0}]
