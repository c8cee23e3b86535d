# ------------------------------------------------------------------------------
# times.tcl  Wall time of every bench run of a sign-off run
# ------------------------------------------------------------------------------

# Usage: tclsh benches/times.tcl build/signoff/NAME
# A run's time is from its command file to the last file that it wrote.

set top [lindex $argv 0]
if {![file isdirectory [file join $top spec]]} {
    error "times: no spec folder under '$top'"
}
puts [format "%-12s %6s %9s %9s" bench runs "mean s" "total s"]
foreach bench [lsort [glob -nocomplain -type d [file join $top spec *]]] {
    set runs 0
    set total 0
    foreach run [glob -nocomplain -type d [file join $bench *]] {
        set started [glob -nocomplain [file join $run *.cmd]]
        if {$started eq ""} {
            continue
        }
        set first [tcl::mathfunc::min {*}[lmap file $started {file mtime $file}]]
        set last [tcl::mathfunc::max {*}[lmap file [glob [file join $run *]] {file mtime $file}]]
        incr runs
        incr total [expr {$last - $first}]
    }
    if {$runs > 0} {
        puts [format "%-12s %6d %9.0f %9d" [file tail $bench] $runs [expr {double($total) / $runs}] $total]
    }
}
