# ------------------------------------------------------------------------------
# current.tcl  Idle supply current at code 10 and at the code the part picks
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] post lib.tcl]
source [file join [file dirname [info script]] .. trim trim.tcl]

set nominal 5.0e6
set vdd [setting VDD]

# The routed test-mode logic is made of the kit's standard cells, and the
# picking reads load fout with one of them, so this corner's netlist is run
# with the kit's cell library beside it.
set channel [open [setting NETLIST] r]
set cells [read $channel]
close $channel
set netlist [run_file cells_logic.spice]
set channel [open $netlist w]
puts $channel $cells
puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
close $channel
set ::env(SIGNOFF_NETLIST) $netlist

# ---------------------------------------------------------------- code the part picks
# The first insertion reads the part at 25 C, as the macro bench reads it:
# fout carries the clock gate's pin and 45 fF.
proc read_at {code} {
    set log [run_deck macro pick_$code [list {ts_drive code=10} "ts_drive code=$code" \
                                             {wrdata fout\.txt} "wrdata pick_$code.txt" \
                                             {^tran } "option temp=25\ntran "]]
    check_operating_point $log
    lassign [waveform pick_$code.txt] times values
    return [measure::frequency $times $values [expr {[setting VDD] / 2.0}] 0.7e-6 1.7e-6]
}
lassign [trim::pick_code read_at $nominal] picked
measure::figure code $picked

# ---------------------------------------------------------------- supply current
# The current deck at code 10 and at the picked code, both at once, each in
# its own ngspice run. The average is taken over 10 whole ring periods from
# 2.5 us (current.sp says why).
set codes [lsort -integer -unique [list 10 $picked]]
set runs {}
foreach code $codes {
    lappend runs [start_deck current current_$code [list {ts_drive code=10} "ts_drive code=$code" \
                                                      {wrdata supply\.txt} "wrdata supply_$code.txt"]]
}
set logs [lmap run $runs {finish_deck $run}]

foreach code $codes log $logs {
    check_operating_point $log
    set rows [measure::read_table [run_file supply_$code.txt]]
    set times [measure::column $rows 0]
    set edges {}
    foreach edge [measure::crossings $times [measure::column $rows 1] [expr {$vdd / 2.0}] rise] {
        if {$edge >= 2.5e-6} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 11} {
        error "current: [llength $edges] ring edges after 2.5 us at code $code, fewer than 11"
    }
    set start [lindex $edges 0]
    set stop [lindex $edges 10]
    set current($code) [expr {1e6 * [measure::average $times [measure::column $rows 2] $start $stop]}]
    set frequency($code) [expr {10.0 / ($stop - $start) / 1e6}]
}

measure::figure idd_code10_ua $current(10)
measure::figure freq_code10_mhz $frequency(10)
measure::figure idd_picked_ua $current($picked)
measure::figure freq_picked_mhz $frequency($picked)
measure::figure idd_ua [expr {max($current(10), $current($picked))}]
