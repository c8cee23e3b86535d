# ------------------------------------------------------------------------------
# flowreport.tcl  Slacks and violations from the ORFS reports
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval flowreport {
    namespace export read_text sections section worst_slack count drc_count antenna_count figures
}

set flowreport::number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}

# ---------------------------------------------------------------- files
proc flowreport::read_text {path} {
    if {![file readable $path]} {
        error "flowreport: no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- sections
# report_metrics writes each section as a rule of '=', a title, a rule of
# '-' and the body. Returns a dictionary of title and body lines.
proc flowreport::sections {text} {
    set lines [split $text \n]
    set found [dict create]
    set title ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^={10,}$} $line]} {
            set title [string trim [lindex $lines [expr {$index + 1}]]]
            if {![regexp {^-{10,}$} [lindex $lines [expr {$index + 2}]]] || $title eq ""} {
                error "flowreport: line [expr {$index + 2}] is not a section title"
            }
            if {[dict exists $found $title]} {
                error "flowreport: section '$title' appears twice"
            }
            dict set found $title {}
            incr index 2
        } elseif {$title ne ""} {
            dict lappend found $title $line
        }
    }
    return $found
}

proc flowreport::section {sections title} {
    if {![dict exists $sections $title]} {
        error "flowreport: no section '$title'"
    }
    return [dict get $sections $title]
}

# ---------------------------------------------------------------- figures
# Least slack over the paths of a report_checks section: one path for each
# group, each from the worst corner.
proc flowreport::worst_slack {lines} {
    variable number
    set worst {}
    foreach line $lines {
        if {![string match {*slack (*} $line]} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> value]} {
            error "flowreport: garbled slack line '[string trim $line]'"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "flowreport: a report_checks section holds no path"
    }
    return [expr {double($worst)}]
}

# The one count that a section states as "LABEL N".
proc flowreport::count {lines label} {
    set found {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp "^[string map {( \\( ) \\)} $label] (\\d+)\$" $line -> value]} {
            error "flowreport: garbled line '$line', expected '$label N'"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "flowreport: [llength $found] counts of '$label'"
    }
    return [lindex $found 0]
}

# The detailed router writes one entry for each violation left: a line
# "violation type: RULE" and indented lines about it. No entry means none.
proc flowreport::drc_count {text} {
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [regexp {^\s} $line]} {
            continue
        }
        if {![regexp {^violation type: \S} $line]} {
            error "flowreport: routing report line $number: garbled '$line'"
        }
        incr count
    }
    return $count
}

# check_antennas writes its report file only where a net fails, so the
# count is taken from the last check in the router's log.
proc flowreport::antenna_count {text} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    if {[llength $found] == 0} {
        error "flowreport: the router's log holds no antenna check"
    }
    set value [lindex $found end]
    if {![string is digit -strict $value]} {
        error "flowreport: garbled antenna count '$value'"
    }
    return $value
}

# ---------------------------------------------------------------- one run
# Setup and hold slack in ns, worst over every corner the flow loaded, and
# the violations left: routing, antenna, and slew, capacitance and fanout.
proc flowreport::figures {reports logs} {
    set finish [sections [read_text [file join $reports 6_finish.rpt]]]
    set setup [worst_slack [section $finish {finish report_checks -path_delay max}]]
    set hold [worst_slack [section $finish {finish report_checks -path_delay min}]]

    set violations [drc_count [read_text [file join $reports 5_route_drc.rpt]]]
    incr violations [antenna_count [read_text [file join $logs 5_2_route.log]]]
    foreach kind {slew fanout cap} {
        incr violations [count [section $finish "finish max_${kind}_violation_count"] "max $kind violation count"]
    }
    return [dict create setup_slack_ns $setup hold_slack_ns $hold violations $violations]
}

package provide flowreport 1.0
