# ------------------------------------------------------------------------------
# lib.tcl  Shared set-up of the bench post scripts
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. lib measure.tcl]

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        error "post: SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc run_file {name} {
    return [file join [setting DIR] $name]
}

# ---------------------------------------------------------------- operating point
# ngspice falls back to source stepping or a transient operating point
# without failing, and either can leave the ring or a latch in a false state.
proc check_operating_point {log} {
    if {![file readable $log]} {
        error "post: no ngspice log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{source stepping} {transient op}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            error "post: the operating point needed a fallback: [string trim $line]"
        }
    }
}

# Times and one column of a wrdata file, the column counted from 1.
proc waveform {name {index 1}} {
    set rows [measure::read_table [run_file $name]]
    return [list [measure::column $rows 0] [measure::column $rows $index]]
}

# Frequency of each temperature's file PREFIX_T.txt from 3 to 5 us, printed
# as freq_mhz_Tc (m for minus) and returned in order.
proc sweep {prefix temperatures level} {
    set frequencies {}
    foreach temperature $temperatures {
        lassign [waveform ${prefix}_$temperature.txt] times values
        set frequency [measure::frequency $times $values $level 3e-6 5e-6]
        lappend frequencies $frequency
        measure::figure freq_mhz_[string map {- m} $temperature]c [expr {$frequency / 1e6}]
    }
    return $frequencies
}
