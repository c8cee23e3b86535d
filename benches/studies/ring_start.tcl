# ------------------------------------------------------------------------------
# ring_start.tcl  Settling of the whole-macro reads after the ring starts
# ------------------------------------------------------------------------------

# Usage from the project root, after make netlist layout:
#   tclsh benches/studies/ring_start.tcl [CORNER ...]
# The settled reference of each read is a start from the node voltages that
# the same read wrote at 2.5 us, taken over its first 2 us.

set root [pwd]
source [file join $root benches lib measure.tcl]
set chosen [expr {[llength $argv] ? $argv : {tt ss_cold ff_hot}}]
set temperatures {-40 25 85 125}
set study [file join $root build studies ring_start]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- bench decks
# signoff writes each corner's deck and cell netlists, and its run picks the code.
set bench [file join $study mismatch]
set missing {}
foreach corner $chosen {
    if {![file exists [file join $bench spec mismatch $corner run.log]]} {
        lappend missing $corner
    }
}
if {[llength $missing]} {
    exec signoff sim signoff/yuctsense.toml mismatch --corner [join $missing ,] \
        --samples 0 -j 2 --out $bench >@ stdout 2>@ stderr
}

# ---------------------------------------------------------------- run decks
set jobs {}
foreach corner $chosen {
    set source [file join $bench spec mismatch $corner]
    set deck [split [slurp [file join $source run.sp]] \n]
    regexp -line {^\s*code_set\s*=\s*(\S+)} [slurp [file join $source run.log]] -> code
    set stop [lsearch -exact $deck .control]
    set after [lrange $deck [expr {[lsearch -exact $deck .endc] + 1}] end]
    set before {}
    foreach line [lrange $deck 0 [expr {$stop - 1}]] {
        switch -glob -- $line {
            ".include cells.spice" { set line ".include $source/cells.spice" }
            ".param code =*"       { set line ".param code = [expr {int($code)}]" }
        }
        lappend before $line
    }
    # The start from node voltages drops the bench's kick of node0.
    set kept [lsearch -all -inline -not -glob $before {.ic v(xdut.xring.node0)=0}]

    foreach temperature $temperatures {
        set folder [file join $study $corner$temperature]
        file mkdir $folder
        spit [file join $folder .spiceinit] "set num_threads=1\n"
        spit [file join $folder settle.sp] [join [list {*}$before \
            .control "save v(fout)" "option temp=$temperature" \
            "stop when time = 2.5u" "tran 0.5n 3.5u 0 2n" "wrnodev snapshot.txt" resume \
            "wrdata settle.txt v(fout)" .endc {*}$after] \n]
        spit [file join $folder start.sp] [join [list {*}$kept \
            ".include snapshot.inc" .control "save v(fout)" "option temp=$temperature" \
            "tran 0.5n 2u 0 2n" "wrdata start.txt v(fout)" .endc {*}$after] \n]
        lappend jobs $folder
    }
}

# Two lanes of one thread each, because the cores are shared.
set lanes [list {} {}]
set index 0
foreach folder $jobs {
    lset lanes [expr {$index % 2}] end+1 [join [list \
        "cd $folder" \
        "rm -f done" \
        "ngspice -b settle.sp > settle.log 2>&1" \
        "grep '^\\.ic' snapshot.txt | grep -v -e 'v(vdd)' -e 'v(vrefsrc)' > snapshot.inc" \
        "ngspice -b start.sp > start.log 2>&1" \
        "touch done"] " && "]
    incr index
}
foreach lane $lanes {
    if {[llength $lane]} {
        exec sh -c "[join $lane { ; }]" &
    }
}
foreach folder $jobs {
    while {![file exists [file join $folder done]]} {
        after 5000
    }
}

# ---------------------------------------------------------------- table
proc window {path from to} {
    set rows [measure::read_table $path]
    return [measure::frequency [measure::column $rows 0] [measure::column $rows 1] \
        [expr {[setting_vdd $path] / 2.0}] $from $to]
}

proc setting_vdd {path} {
    regexp -line {^\.param vdd=(\S+)} [slurp [file join [file dirname $path] settle.sp]] -> vdd
    return $vdd
}

# Error at -40 and 125 C of a two-point trim at 25 and 85 C.
proc trim_errors {frequencies} {
    lassign $frequencies cold room warm hot
    set gain [expr {60.0 / ($warm - $room)}]
    return [list [expr {$gain * ($cold - $room) + 65.0}] [expr {$gain * ($hot - $room) - 100.0}]]
}

set windows {
    start  0.0 1.0
    settle 0.8 1.8
    settle 1.5 2.5
    settle 2.0 3.0
    settle 2.5 3.5
}
puts [format "%-8s %5s %9s  %s" corner temp "ref MHz" \
    "deviation in % from the reference: start 0-1, then op start 0.8-1.8, 1.5-2.5, 2.0-3.0, 2.5-3.5 us"]
foreach corner $chosen {
    set reference {}
    set reads {}
    foreach temperature $temperatures {
        set folder [file join $study $corner$temperature]
        set settled [window [file join $folder start.txt] 0 2e-6]
        lappend reference $settled
        set row {}
        set index 0
        foreach {run from to} $windows {
            set value [window [file join $folder $run.txt] ${from}e-6 ${to}e-6]
            lappend row [format %+7.3f [expr {100.0 * ($value / $settled - 1)}]]
            dict lappend reads $index $value
            incr index
        }
        puts [format "%-8s %5d %9.4f  %s" $corner $temperature [expr {$settled / 1e6}] [join $row]]
    }
    lassign [trim_errors $reference] cold hot
    set biases {}
    dict for {index values} $reads {
        lassign [trim_errors $values] error_cold error_hot
        lappend biases [format "%+.2f/%+.2f" [expr {$error_cold - $cold}] [expr {$error_hot - $hot}]]
    }
    puts [format "%-8s trimmed error %+.2f C at -40 C, %+.2f C at 125 C; bias of each window %s" \
        $corner $cold $hot [join $biases]]
}
