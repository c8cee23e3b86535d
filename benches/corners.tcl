# ------------------------------------------------------------------------------
# corners.tcl  Table of the crossing-corner runs
# ------------------------------------------------------------------------------

# Usage: tclsh benches/corners.tcl build/corners/sim.log build/corners/signoff
# Every line of the log that is neither a bench's figures nor a row's verdict
# is kept as it stands, so that a run that failed is never left out.

lassign $argv log top
if {![file readable $log]} {
    error "corners: no log '$log'"
}
set rowTable [file join $top spec table.md]
if {![file readable $rowTable]} {
    error "corners: no row table '$rowTable'"
}

set channel [open $log r]
set lines [split [string trimright [read $channel]] \n]
close $channel

# ---------------------------------------------------------------- log lines
set figures {}
set verdicts {}
set other {}
foreach line $lines {
    if {[regexp {^(\S+) ([^:]+): (\S+=\S+(?:, \S+=\S+)*)$} $line -> bench corner values]} {
        lappend figures [list $bench $corner [string map {", " " "} $values]]
    } elseif {[regexp {^row } $line]} {
        lappend verdicts $line
    } elseif {[string trim $line] ne ""} {
        lappend other $line
    }
}
if {[llength $figures] == 0 && [llength $verdicts] == 0} {
    error "corners: '$log' holds no figures and no verdicts"
}

# ---------------------------------------------------------------- table
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit unknown
} elseif {[catch {exec git status --porcelain --untracked-files=no} changes] || $changes ne ""} {
    append commit " with local changes"
}

puts "# Crossing corners\n"
puts "Run of commit $commit at [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, schematic.\n"
puts "The figures of each bench at each crossing are given in the following table.\n"
puts "| Bench | Corner | Figures |"
puts "|---|---|---|"
foreach entry [lsort -index 0 [lsort -index 1 $figures]] {
    lassign $entry bench corner values
    puts "| $bench | $corner | $values |"
}

puts "\nThe rows at the crossings are judged against their limits below.\n"
set channel [open $rowTable r]
puts [string trimright [read $channel]]
close $channel

puts "\nVerdicts as printed:\n"
puts "```"
foreach line $verdicts {
    puts $line
}
puts "```"
if {[llength $other] > 0} {
    puts "\nOther output, failures included:\n"
    puts "```"
    foreach line $other {
        puts $line
    }
    puts "```"
}
