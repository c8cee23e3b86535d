# ------------------------------------------------------------------------------
# run.tcl  Runs every tcltest file of the project
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set files [lsort [concat [glob -nocomplain [file join $root tests *.test]] \
                         [glob -nocomplain [file join $root trim tests *.test]]]]
if {[llength $files] == 0} {
    error "run.tcl: no test files"
}

set passed 0
set failed 0
foreach file $files {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    if {$skipped > 0 || $total == 0} {
        puts "[file tail $file]: $skipped skipped of $total"
        incr failed
    }
    incr passed $good
    incr failed $bad
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
