# ------------------------------------------------------------------------------
# ringchar.tcl  Ring characterisation at the code-10 current
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] post lib.tcl]

set root [pwd]

# ---------------------------------------------------------------- ring devices
# The ring's transistors as {name model drain gate source}, lower case. The
# extracted ring numbers its devices, so every probe is found by terminals.
# xschem names bus instances xname[4], which a probe path cannot hold, so
# the bench simulates a copy of the netlist with those names as xname_4.
proc ring_devices {} {
    set channel [open [setting NETLIST] r]
    set text [read $channel]
    close $channel
    regsub -all -line {^(\s*[xX][^\s\[]*)\[(\d+)\]} $text {\1_\2} text
    set copy [run_file cells_probed.spice]
    set channel [open $copy w]
    puts $channel $text
    close $channel
    set ::env(SIGNOFF_NETLIST) $copy

    if {![regexp -nocase {\n\.subckt ts_ring\M(.*?)\n\.ends} $text -> body]} {
        error "ringchar: the netlist holds no ts_ring"
    }
    regsub -all {\n\+} $body { } body
    set devices {}
    foreach line [split [string tolower $body] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set model [lindex $words 5]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend devices [list [lindex $words 0] $model {*}[lrange $words 1 3]]
        }
    }
    return $devices
}

# MB, the nfet that sinks the pfet bias leg, has vbp on its drain and iring
# on its gate.
proc bias_sink {devices} {
    set found [lsearch -all -inline -regexp $devices {^\S+ sky130_fd_pr__nfet_01v8_lvt vbp iring \S+$}]
    if {[llength $found] != 1} {
        error "ringchar: ts_ring has [llength $found] nfets with vbp on the drain and iring on the gate, not one"
    }
    return [lindex $found 0]
}

proc probe {device parameter} {
    lassign $device name model
    return "@m.xring.$name.m$model\[$parameter\]"
}

# ---------------------------------------------------------------- stage probes
# Stage 1 is probed: its node, every net named with a 1 after it, the
# channel current of every device on the node, the stage sources that feed
# it, and the bias of every device whose gate reads it.
set devices [ring_devices]
set sink [bias_sink $devices]
set stageNets {}
foreach device $devices {
    foreach net [lrange $device 2 4] {
        if {[regexp {^[a-z_]+1$} $net] && $net ni $stageNets} {
            lappend stageNets $net
        }
    }
}
foreach net {node1 buf1} {
    if {$net ni $stageNets} {
        error "ringchar: ts_ring has no net $net"
    }
}
set onNode {}
set readers {}
foreach device $devices {
    lassign $device name model drain gate source
    if {$drain eq "node1" || $source eq "node1"} {
        lappend onNode $device
    }
    if {$gate eq "node1"} {
        lappend readers $device
    }
}

# A stage source has its gate on a bias net (a name with no stage number)
# and its channel on the node or one device away from it. A source drawn
# as parallel units is the sum of its units.
set nearNode [list node1]
foreach device $onNode {
    foreach net [list [lindex $device 2] [lindex $device 4]] {
        if {$net ni [concat $nearNode vreg vss]} {
            lappend nearNode $net
        }
    }
}
foreach type {pfet nfet} {
    set found {}
    foreach device $devices {
        lassign $device name model drain gate source
        if {![string match *${type}_* $model] || [regexp {\d$} $gate] || $gate in {vreg vss}} {
            continue
        }
        if {$drain in $nearNode || $source in $nearNode} {
            lappend found $device
        }
    }
    if {[llength $found] == 0} {
        error "ringchar: stage 1 has no $type source"
    }
    set stageSource($type) $found
}

# The detector's output is the net that the node's readers drive.
set outputs {}
foreach device $readers {
    foreach net [list [lindex $device 2] [lindex $device 4]] {
        if {$net ni {vreg vss node1} && $net ni $outputs} {
            lappend outputs $net
        }
    }
}
if {[llength $outputs] == 0} {
    error "ringchar: no device reads node1"
}
set detector [lindex [lsort $outputs] 0]

set probes [list v(xring.buf0) v(xring.$detector)]
foreach net $stageNets {
    lappend probes v(xring.$net)
}
foreach device [concat $onNode $stageSource(pfet) $stageSource(nfet)] {
    lappend probes [probe $device id]
}
foreach device $readers {
    lappend probes [probe $device vgs] [probe $device vth]
}
set probes [lsort -unique $probes]

# ---------------------------------------------------------------- runs
# The ring is fed with a current that follows the trim output's own slope
# from its code-10 value at 25 C, a straight line, so that the reference's
# curvature stays out of the ring's own trimmed error.
run_deck trimop trimop
set temperatures {-40 25 85 125}
set code10 [measure::read_value [run_file code10_25.txt]]
set shares [lmap temperature $temperatures {
    expr {[measure::read_value [run_file code10_$temperature.txt]] / $code10}
}]
set slope [lindex [measure::line_fit [lmap temperature $temperatures {expr {$temperature - 25}}] $shares] 0]
set channel [open [run_file slope.txt] w]
puts $channel "0 $slope"
close $channel
run_deck ringchar ringchar [list {^\.param\s+code10\s*=.*$} ".param    code10 = $code10" \
                        {^\.param\s+slope\s*=.*$}  ".param    slope  = $slope" \
                        {^save v\(ring\) i\(vmeter\)$} "save v(ring) i(vmeter) [join $probes]" \
                        {^(\s*)wrdata stage_\{\$temperature\}\.txt v\(ring\) i\(vmeter\)$} \
                        "\\1wrdata stage_{\$temperature}.txt v(ring) i(vmeter) [join $probes]" \
                        {^let sink_vdsat = .*$} "let sink_vdsat = [probe $sink vdsat]"]

source [file join $root benches post ringchar.tcl]
