# ------------------------------------------------------------------------------
# ref_curvature.tcl  Runs the reference curvature study at its corners
# ------------------------------------------------------------------------------

# Usage from the project root, after make netlist:
#   tclsh benches/studies/ref_curvature.tcl [CORNER ...]
# The corners are sign-off's three and the two crossings of process against
# resistors. Each run folder is build/studies/ref_curvature/CORNER.

set corners {
    tt       tt 1.8  nom  nom  res_typical__cap_typical
    ss_cold  ss 1.62 high high res_high__cap_high
    ff_hot   ff 1.98 low  low  res_low__cap_low
    ss_low   ss 1.62 low  low  res_low__cap_low
    ff_high  ff 1.98 high high res_high__cap_high
}
set root [pwd]
set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
set chosen [expr {[llength $argv] ? $argv : {tt ss_cold ff_hot ss_low ff_high}}]

set channel [open [file join $root benches studies ref_curvature.sp] r]
set lines [split [read $channel] \n]
close $channel

foreach {name process vdd res cap rescap} $corners {
    if {$name ni $chosen} {
        continue
    }

    # ---------------------------------------------------------------- deck
    set header [list \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".include $kit/continuous/parameters_fet_$process.spice" \
        ".include $kit/continuous/parameters_res_$res.spice" \
        ".include $kit/continuous/parameters_cap_$cap.spice"]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend header ".include $kit/continuous/models_$part.spice"
    }
    # The trimmed error is a small difference of currents, and at the default
    # reltol a 0.05 % error in one point moved it by 0.3 C, so tolerances are tight.
    lappend header \
        ".include $kit/corners/$process.spice" \
        ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/$rescap.spice" \
        ".include $kit/rescap/${rescap}__lin.spice" \
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9" \
        ".param vdd=$vdd" \
        ".include $root/build/cells/ts_ref.spice" \
        ".include $root/build/cells/ts_trim.spice"

    set folder [file join $root build studies ref_curvature $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel

    # ---------------------------------------------------------------- run
    cd $folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $root
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {$failed || [regexp -nocase -line {^\s*error[: ]} $log]} {
        error "ref_curvature: ngspice failed at $name, see $folder/run.log"
    }
    foreach line [split $log \n] {
        if {[regexp {^([a-z_0-9]+) += +(\S+)} $line -> figure value]} {
            puts [format "%-8s %-18s %10.4f" $name $figure $value]
        }
    }
}
