# ------------------------------------------------------------------------------
# ringchar.tcl  Ring characterisation at the code-10 current
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] post lib.tcl]

set root [pwd]

# ---------------------------------------------------------------- one deck
# Each deck runs on this corner's header and netlist in a file of its own.
# The trim mirror stays out of the ring's transients, where its 250
# transistors would cost five times the ring's own.
proc run_deck {name {map {}}} {
    global root
    set channel [open [file join $root benches $name.sp] r]
    set deck [read $channel]
    close $channel
    foreach {from to} $map {
        if {![regsub -line -- $from $deck $to deck]} {
            error "ringchar: $name.sp has no line '$from'"
        }
    }
    set deck [string map [list ".include lib/" ".include $root/benches/lib/"] $deck]
    set lines [split $deck \n]
    set text [join [list [lindex $lines 0] \
        ".include [setting HEADER]" ".include [setting NETLIST]" \
        {*}[lrange $lines 1 end] .end] \n]
    set path [run_file $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set log [run_file $name.log]
    cd [setting DIR]
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $root
    if {$failed} {
        error "ringchar: ngspice failed on $name: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR)\b.*$} $output line]} {
        error "ringchar: ngspice on $name: $line"
    }
}

# ---------------------------------------------------------------- runs
# The ring is fed with a current that follows the trim output's own slope
# from its code-10 value at 25 C, a straight line, so that the reference's
# curvature stays out of the ring's own trimmed error.
run_deck trimop
set temperatures {-40 25 85 125}
set code10 [measure::read_value [run_file code10_25.txt]]
set shares [lmap temperature $temperatures {
    expr {[measure::read_value [run_file code10_$temperature.txt]] / $code10}
}]
set slope [lindex [measure::line_fit [lmap temperature $temperatures {expr {$temperature - 25}}] $shares] 0]
set channel [open [run_file slope.txt] w]
puts $channel "0 $slope"
close $channel
run_deck ringchar [list {^\.param\s+code10\s*=.*$} ".param    code10 = $code10" \
                        {^\.param\s+slope\s*=.*$}  ".param    slope  = $slope"]

source [file join $root benches post ringchar.tcl]
