# ------------------------------------------------------------------------------
# tb.tcl  One bench at one condition, outside sign-off
# ------------------------------------------------------------------------------

# Usage: tclsh benches/tb.tcl BENCH CORNER VDD TEMP ?VIEW?
# The deck gets the kit's models, the cell netlists and the conditions that
# sign-off would give it, and its post script prints the figures. VIEW is
# extracted (the default, as sign-off judges the macro) or schematic.

lassign $argv bench corner vdd temp view
if {[llength $argv] < 4 || [llength $argv] > 5} {
    error "usage: tclsh benches/tb.tcl BENCH CORNER VDD TEMP ?VIEW?"
}
if {$view eq ""} {
    set view extracted
}
if {$view ni {extracted schematic}} {
    error "tb: view '$view' is neither extracted nor schematic"
}
set root [pwd]
set kit $::env(PDK_ROOT)/sky130A
set folder [file join $root build tb $bench-$view-$corner-$vdd-$temp]
file mkdir $folder

set channel [open [file join $root benches $bench.sp] r]
set lines [split [read $channel] \n]
close $channel

# ---------------------------------------------------------------- deck
set header [list \
    ".lib $kit/libs.tech/combined/sky130.lib.spice $corner" \
    ".include $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    ".option reltol=3e-4" \
    ".temp $temp" \
    ".param vdd=$vdd vref=1.2 tramp=1e-6"]
# A drawn leaf's extracted netlist stands in for its schematic.
foreach netlist [lsort [glob [file join $root build cells *.spice]]] {
    set extracted [file join $root build extracted [file tail $netlist]]
    set drawn [file exists [file join $root layout [file rootname [file tail $netlist]].tcl]]
    if {$view eq "extracted" && $drawn} {
        if {![file exists $extracted]} {
            error "tb: no extracted netlist $extracted; run make extract first"
        }
        set netlist $extracted
    }
    lappend header ".include $netlist"
    lappend used [file rootname [file tail $netlist]]:[lindex [file split $netlist] end-1]
}
set body [string map [list ".include lib/" ".include $root/benches/lib/" ".include ../" ".include $root/" \
    "\$ROOT" $root] [join [lrange $lines 1 end] \n]]
set channel [open [file join $folder tb.sp] w]
puts $channel [join [list [lindex $lines 0] {*}$header $body .end] \n]
close $channel

set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $channel

# ---------------------------------------------------------------- run
cd $folder
if {[catch {exec ngspice -b tb.sp > run.log 2>@1} message]} {
    error "tb: ngspice failed, see $folder/run.log"
}
cd $root
puts "view = $view ([join $used {, }])"
set post [file join $root benches post $bench.tcl]
if {[file exists $post]} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set ::env(SIGNOFF_TEMP) $temp
    puts [exec tclsh $post]
} else {
    puts [exec grep -E {^[a-z_0-9]+ += } [file join $folder run.log]]
}
