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

# ---------------------------------------------------------------- ngspice log
proc read_log {log} {
    if {![file readable $log]} {
        error "post: no ngspice log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# The last value that ngspice printed as "name = number" in a log.
proc logged_value {log name} {
    set text [read_log $log]
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] == 0} {
        error "post: $log prints no $name"
    }
    set value [lindex $found end]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "post: $name = '$value' in $log is not a number"
    }
    return $value
}

# ngspice falls back to source stepping or a transient operating point
# without failing, and either can leave the ring or a latch in a false state.
proc check_operating_point {log} {
    set text [read_log $log]
    foreach pattern {{source stepping} {transient op}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            error "post: the operating point needed a fallback: [string trim $line]"
        }
    }
}

# ---------------------------------------------------------------- command benches
# Writes benches/DECK.sp on this corner's header and netlist as the run file
# NAME.sp, after each regular expression of edits has replaced its line, and
# starts ngspice on it. Returns the run for finish_deck.
proc start_deck {deck name {edits {}}} {
    set root [pwd]
    set channel [open [file join $root benches $deck.sp] r]
    set text [read $channel]
    close $channel
    foreach {from to} $edits {
        if {![regsub -line -- $from $text $to text]} {
            error "post: $deck.sp has no line matching '$from'"
        }
    }
    set text [string map [list ".include lib/" ".include $root/benches/lib/" \
                               ".include ../" ".include $root/"] $text]
    set lines [split $text \n]
    set text [join [list [lindex $lines 0] \
        ".include [setting HEADER]" ".include [setting NETLIST]" \
        {*}[lrange $lines 1 end] .end] \n]
    set path [run_file $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel

    set log [run_file $name.log]
    cd [setting DIR]
    set failed [catch {open |[list ngspice -b $path >& $log] w} run]
    cd $root
    if {$failed} {
        error "post: ngspice did not start on $name: $run"
    }
    return [list $run $name $log]
}

# Waits for a run of start_deck to end. Returns the path of its ngspice log.
proc finish_deck {run} {
    lassign $run channel name log
    if {[catch {close $channel} message]} {
        error "post: ngspice failed on $name: $message"
    }
    if {[regexp -line {^\s*(Error|ERROR)\b.*$} [read_log $log] line]} {
        error "post: ngspice on $name: $line"
    }
    return $log
}

# Runs one deck as start_deck writes it, to its end.
proc run_deck {deck name {edits {}}} {
    return [finish_deck [start_deck $deck $name $edits]]
}

# Times and one column of a wrdata file, the column counted from 1.
proc waveform {name {index 1}} {
    set rows [measure::read_table [run_file $name]]
    return [list [measure::column $rows 0] [measure::column $rows $index]]
}

# Frequency of each temperature's file PREFIX_T.txt between from and to,
# printed as freq_mhz_Tc (m for minus) and returned in order.
proc sweep {prefix temperatures level from to} {
    set frequencies {}
    foreach temperature $temperatures {
        lassign [waveform ${prefix}_$temperature.txt] times values
        set frequency [measure::frequency $times $values $level $from $to]
        lappend frequencies $frequency
        measure::figure freq_mhz_[string map {- m} $temperature]c [expr {$frequency / 1e6}]
    }
    return $frequencies
}
