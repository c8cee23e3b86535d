#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ring_linearity.tcl  Ring period against current and trimmed ring error
# ------------------------------------------------------------------------------
# A study outside sign-off, run from the project root after make netlist:
#   tclsh benches/studies/ring_linearity.tcl ?corner ...?
# Each corner's deck and data go to build/studies/ring_linearity/CORNER, and two
# corners run at a time.

source [file join [file dirname [info script]] .. lib measure.tcl]

set root   [pwd]
set kit    $::env(PDK_ROOT)/sky130A/libs.tech/combined
set output [file join $root build studies ring_linearity]

# ---------------------------------------------------------------- corners
# name    fet rescap                    vdd   temperature
set corners {
    tt      tt  res_typical__cap_typical  1.8   27
    ss_cold ss  res_high__cap_high        1.62  -40
    ff_hot  ff  res_low__cap_low          1.98  125
}
set currents     {0.5 1 2 2.5}
set temperatures {-40 25 85 125}

# iring of the trimmed case follows the reference's slope of -0.38 %/C. The
# temperature points keep the corner's process, supply and resistor corner.
proc trimmed_current {temperature} {
    return [expr {1.0 - 0.0038 * ($temperature - 27)}]
}

# ---------------------------------------------------------------- deck
proc write_deck {folder fet rescap vdd temperature} {
    global kit root currents temperatures
    set rescapNames [list $rescap ${rescap}__lin]
    set lines {}
    lappend lines "* ring_linearity  $fet $rescap $vdd V $temperature C"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    regexp {res_(\w+)__cap_(\w+)} $rescap -> res cap
    foreach {kind level} [list fet $fet res [string map {typical nom} $res] cap [string map {typical nom} $cap]] {
        lappend lines ".include $kit/continuous/parameters_${kind}_$level.spice"
    }
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $kit/continuous/models_$name.spice"
    }
    lappend lines ".include $kit/corners/$fet.spice"
    lappend lines ".include $kit/corners/$fet/specialized_cells.spice"
    foreach name $rescapNames {
        lappend lines ".include $kit/rescap/$name.spice"
    }
    lappend lines ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    foreach cell {ts_ring ts_outbuf} {
        lappend lines ".include $root/build/cells/$cell.spice"
    }
    lappend lines ".include $root/benches/lib/drive.sp"
    lappend lines ".option reltol=3e-4"
    lappend lines ".param vdd=$vdd vref=1.2"
    lappend lines ".temp $temperature"
    lappend lines {
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
rreg    vrefsrc vreg 100
xdecap  vreg 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
iring   vdd iring 1u
xring   vreg 0 iring ring    ts_ring
xout    vreg vdd 0 ring fout ts_outbuf
xload   vdd fout             ts_load
.ic v(xring.node0)=0

.control
save v(ring) i(vrefsrc)}
    foreach current $currents {
        lappend lines "alter iring dc = ${current}u"
        lappend lines "tran 0.2n 5u 0 1n"
        lappend lines "meas tran supply avg i(vrefsrc) from=2u to=5u"
        lappend lines "echo \"supply_$current = \$&supply\""
        lappend lines "wrdata current_$current.txt v(ring)"
        lappend lines "destroy all"
    }
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature"
        lappend lines "alter iring dc = [format %.5f [trimmed_current $temperature]]u"
        lappend lines "tran 0.2n 5u 0 1n"
        lappend lines "wrdata temperature_$temperature.txt v(ring)"
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    file mkdir $folder
    set channel [open [file join $folder ring_linearity.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
}

proc ring_frequency {folder name} {
    set rows [measure::read_table [file join $folder $name]]
    return [measure::frequency [measure::column $rows 0] [measure::column $rows 1] 0.6 2e-6 5e-6]
}

# ---------------------------------------------------------------- report
# Least-squares fit of period = a / I + b over the current points.
proc report {name folder} {
    global currents temperatures
    set log [read [set channel [open [file join $folder run.log]]]]
    close $channel
    set xs {}
    set ys {}
    set ratios {}
    foreach current $currents {
        set frequency [ring_frequency $folder current_$current.txt]
        lappend xs [expr {1.0 / $current}]
        lappend ys [expr {1e9 / $frequency}]
        lappend ratios [expr {$frequency / $current}]
        set supply nan
        regexp "supply_$current = (\\S+)" $log -> supply
        puts [format "%-8s iring %4.2f uA  f %7.4f MHz  f/iring %7.4f  vreg %6.2f uA" \
            $name $current [expr {$frequency / 1e6}] [expr {$frequency / 1e6 / $current}] \
            [expr {-$supply * 1e6}]]
    }
    set n [llength $xs]
    set sx [tcl::mathop::+ {*}$xs]
    set sy [tcl::mathop::+ {*}$ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set a [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set b [expr {($sy - $a * $sx) / $n}]
    set low [tcl::mathfunc::min {*}$ratios]
    set high [tcl::mathfunc::max {*}$ratios]
    set mean [expr {[tcl::mathop::+ {*}$ratios] / $n}]
    puts [format "%-8s a %.1f ns uA  b %.2f ns  f/iring spread %.2f %%" $name $a $b \
        [expr {100.0 * ($high - $low) / $mean}]]

    foreach temperature $temperatures {
        set measured($temperature) [ring_frequency $folder temperature_$temperature.txt]
    }
    set slope [expr {($measured(85) - $measured(25)) / 60.0}]
    set line "$name trimmed"
    foreach temperature $temperatures {
        set reading [expr {25 + ($measured($temperature) - $measured(25)) / $slope}]
        append line [format "  %d C %.4f MHz err %+.2f C" $temperature \
            [expr {$measured($temperature) / 1e6}] [expr {$reading - $temperature}]]
    }
    puts $line
}

# ---------------------------------------------------------------- runs
set chosen [expr {$argc ? $argv : {tt ss_cold ff_hot}}]
set running {}
foreach {name fet rescap vdd temperature} $corners {
    if {$name ni $chosen} {
        continue
    }
    set folder [file join $output $name]
    write_deck $folder $fet $rescap $vdd $temperature
    lappend running [list $name $folder [open "|sh -c {cd $folder && ngspice -b ring_linearity.sp > run.log 2>&1}" r]]
    if {[llength $running] == 2} {
        lassign [lindex $running 0] first folderFirst channel
        close $channel
        report $first $folderFirst
        set running [lrange $running 1 end]
    }
}
foreach entry $running {
    lassign $entry first folderFirst channel
    close $channel
    report $first $folderFirst
}
