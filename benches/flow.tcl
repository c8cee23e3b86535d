# ------------------------------------------------------------------------------
# flow.tcl  ts_testmode through ORFS, with its slacks and violations
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib flowreport.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] == 1} {
    set work [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    error "flow: give the work folder, or run under signoff"
}

# ---------------------------------------------------------------- flow
set start [clock milliseconds]
exec bash [file join $root flow run.sh] $work >@ stdout 2>@ stderr
puts [format "flow: %.0f s in ORFS" [expr {([clock milliseconds] - $start) / 1000.0}]]

# ---------------------------------------------------------------- figures
set design [file join sky130hd ts_testmode base]
set figures [flowreport::figures [file join $work reports $design] [file join $work logs $design]]
dict for {name value} $figures {
    measure::figure $name $value
}
