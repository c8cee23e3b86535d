# ------------------------------------------------------------------------------
# trim.tcl  Frequency code and trim words of a yuctsense part
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval trim {
    variable baseUnits    18
    variable nominalUnits 28
    variable lastCode     31
    namespace export frequency_code neighbour better_code
}

proc trim::check_read {frequency} {
    if {![string is double -strict $frequency] || $frequency != $frequency || $frequency <= 0 || $frequency == Inf} {
        error "trim: '$frequency' is not a frequency"
    }
}

# ---------------------------------------------------------------- frequency code
# Code for a part read at the nominal code: the units that bring it to the
# nominal frequency, less the base units.
proc trim::frequency_code {frequency nominal} {
    variable baseUnits
    variable nominalUnits
    variable lastCode
    check_read $frequency
    check_read $nominal
    set code [expr {round($nominalUnits * $nominal / $frequency - $baseUnits)}]
    if {$code < 0 || $code > $lastCode} {
        error "trim: the part needs code $code, outside 0 to $lastCode"
    }
    return $code
}

# The code next to code on the side of the nominal frequency, or code itself
# at the end of the range.
proc trim::neighbour {code frequency nominal} {
    variable lastCode
    check_read $frequency
    set next [expr {$frequency > $nominal ? $code - 1 : $code + 1}]
    return [expr {$next < 0 || $next > $lastCode ? $code : $next}]
}

# Of two codes and their reads, the one nearer the nominal frequency.
proc trim::better_code {nominal code frequency other otherFrequency} {
    check_read $frequency
    check_read $otherFrequency
    if {abs($otherFrequency - $nominal) < abs($frequency - $nominal)} {
        return $other
    }
    return $code
}

package provide trim 1.0
