# ------------------------------------------------------------------------------
# testmode.tcl  Decodes the tdo frame and compares it with ngspice
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

set rows [measure::read_table [run_file testmode.txt]]
set times [measure::column $rows 0]
set level [expr {[setting VDD] / 2.0}]
set clockRises [measure::crossings $times [measure::column $rows 2] $level rise]
set clockFalls [measure::crossings $times [measure::column $rows 2] $level fall]
set enable [measure::first_crossing $times [measure::column $rows 3] $level rise]
set tdo [measure::column $rows 4]

# ---------------------------------------------------------------- window
# Counting k from the first clk_ref rise after test_en rises, the logic's
# window is open from rise k+3 to rise k+19.
set first [lsearch -bisect -real $clockRises $enable]
incr first
set open [lindex $clockRises [expr {$first + 3}]]
set close [lindex $clockRises [expr {$first + 19}]]
if {$close eq ""} {
    error "post: the run ends before the window closes"
}
set frequency [measure::frequency $times [measure::column $rows 1] $level $open $close]
set expected [expr {$frequency * ($close - $open)}]

# ---------------------------------------------------------------- frame
# Each tdo bit is launched on a clk_ref rise, so it is read on the next fall.
proc sample {time} {
    global times tdo level
    set index [lsearch -bisect -real $times $time]
    return [expr {[lindex $tdo $index] > $level}]
}
set start ""
foreach fall $clockFalls {
    if {$fall > $close && [sample $fall]} {
        set start [lsearch -exact -real $clockFalls $fall]
        break
    }
}
if {$start eq ""} {
    error "post: no start bit on tdo after the window"
}
if {[llength $clockFalls] < $start + 22} {
    error "post: the run ends inside the frame"
}
set count 0
foreach fall [lrange $clockFalls [expr {$start + 1}] [expr {$start + 20}]] {
    set count [expr {2 * $count + [sample $fall]}]
}
if {[sample [lindex $clockFalls [expr {$start + 21}]]]} {
    error "post: tdo is not low after the frame"
}

measure::figure count $count
measure::figure expected_count $expected
measure::figure freq_mhz [expr {$frequency / 1e6}]
measure::figure count_error [expr {abs($count - $expected)}]
