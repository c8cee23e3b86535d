# ------------------------------------------------------------------------------
# trim.tcl  Frequency code and trim words of a yuctsense part
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval trim {
    variable baseUnits     18
    variable nominalUnits  28
    variable lastCode      31
    variable readKeys      {temperature_c code window_us count}
    variable allOnes       1048575
    variable scale         65536
    variable closestReads  20.0
    variable roundingSpan  100
    variable roundingLimit 0.1
    namespace export frequency_code neighbour better_code pick_code read_file words_from_reads \
                     words_from_files temperature
}

proc trim::check_read {frequency} {
    if {![string is double -strict $frequency] || $frequency != $frequency || $frequency <= 0 || $frequency == Inf} {
        error "trim: '$frequency' is not a frequency"
    }
}

# ---------------------------------------------------------------- frequency code
# Code for a part read at the nominal code: the units that bring it to the
# nominal frequency, less the base units.
proc trim::frequency_code {frequency nominal} {
    variable baseUnits
    variable nominalUnits
    variable lastCode
    check_read $frequency
    check_read $nominal
    set code [expr {round($nominalUnits * $nominal / $frequency - $baseUnits)}]
    if {$code < 0 || $code > $lastCode} {
        error "trim: the part needs code $code, outside 0 to $lastCode"
    }
    return $code
}

# The code next to code on the side of the nominal frequency, or code itself
# at the end of the range.
proc trim::neighbour {code frequency nominal} {
    variable lastCode
    check_read $frequency
    set next [expr {$frequency > $nominal ? $code - 1 : $code + 1}]
    return [expr {$next < 0 || $next > $lastCode ? $code : $next}]
}

# Of two codes and their reads, the one nearer the nominal frequency.
proc trim::better_code {nominal code frequency other otherFrequency} {
    check_read $frequency
    check_read $otherFrequency
    if {abs($otherFrequency - $nominal) < abs($frequency - $nominal)} {
        return $other
    }
    return $code
}

# The first insertion's code search: a read at code 10 gives the code, a read
# at that code is checked against its neighbour on the nominal side, and the
# nearer of the two is kept. read is a command prefix that takes a code and
# returns the part's frequency at it. Returns the code, its frequency and
# the code-10 read.
proc trim::pick_code {read nominal} {
    set first [{*}$read 10]
    set code [frequency_code $first $nominal]
    set frequency [expr {$code == 10 ? $first : [{*}$read $code]}]
    set other [neighbour $code $frequency $nominal]
    if {$other != $code} {
        set otherFrequency [{*}$read $other]
        if {[better_code $nominal $code $frequency $other $otherFrequency] == $other} {
            set code $other
            set frequency $otherFrequency
        }
    }
    return [list $code $frequency $first]
}

# ---------------------------------------------------------------- one read
# Values are taken as decimal, because Tcl reads a leading zero as octal.
proc trim::value {key text} {
    variable lastCode
    variable allOnes
    set integer [regexp {^[0-9]+$} $text]
    set decimal [regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]
    switch -- $key {
        temperature_c {
            if {!$decimal} {
                error "temperature_c '$text' is not a decimal number"
            }
            return [scan $text %g]
        }
        code {
            if {!$integer || [scan $text %lld] > $lastCode} {
                error "code '$text' is not a code from 0 to $lastCode"
            }
            return [scan $text %lld]
        }
        window_us {
            if {!$decimal || [scan $text %g] <= 0} {
                error "window_us '$text' is not a positive decimal number"
            }
            return [scan $text %g]
        }
        count {
            if {!$integer || [scan $text %lld] > $allOnes} {
                error "count '$text' is not a count from 0 to $allOnes"
            }
            set count [scan $text %lld]
            if {$count == $allOnes} {
                error "count $count is all ones, the frame of a dead ring or a saturated counter"
            }
            if {$count == 0} {
                error "count is zero"
            }
            return $count
        }
    }
    error "'$key' is not a key of a read"
}

# A read held in memory, as a dict of the keys of a read file.
proc trim::checked_read {read} {
    variable readKeys
    if {[catch {dict size $read}]} {
        error "trim: '$read' is not a read"
    }
    set checked {}
    foreach key $readKeys {
        if {![dict exists $read $key]} {
            error "trim: the read has no $key"
        }
        if {[catch {value $key [dict get $read $key]} message]} {
            error "trim: $message"
        }
        dict set checked $key $message
    }
    foreach key [dict keys $read] {
        if {$key ni $readKeys} {
            error "trim: '$key' is not a key of a read"
        }
    }
    return $checked
}

proc trim::parse_read {text} {
    variable readKeys
    set read {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [regsub {#.*} $line {}]]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields key text
        if {[llength $fields] != 2 || $key ni $readKeys} {
            error "line $number is garbled: '[string trim $line]'"
        }
        if {[dict exists $read $key]} {
            error "line $number repeats $key"
        }
        if {[catch {value $key $text} message]} {
            error "line $number: $message"
        }
        dict set read $key $message
    }
    foreach key $readKeys {
        if {![dict exists $read $key]} {
            error "no $key line"
        }
    }
    return $read
}

proc trim::read_file {path} {
    if {![file isfile $path]} {
        error "trim: no read file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {parse_read $text} message]} {
        error "trim: $path: $message"
    }
    return $message
}

# ---------------------------------------------------------------- words
# The words are anchored at the colder read: G is rounded first and O is
# rounded at that read, so T is exact there to 2^-17 C and the rounding
# of G shows only as the count moves away from it.
proc trim::words_from_reads {first second} {
    variable scale
    variable closestReads
    variable roundingSpan
    variable roundingLimit
    set first [checked_read $first]
    set second [checked_read $second]
    foreach key {code window_us} {
        if {[dict get $first $key] != [dict get $second $key]} {
            error "trim: the reads differ in $key ([dict get $first $key] and [dict get $second $key])"
        }
    }

    # colder read first
    if {[dict get $first temperature_c] > [dict get $second temperature_c]} {
        lassign [list $second $first] first second
    }
    set cold [dict get $first temperature_c]
    set hot [dict get $second temperature_c]
    set coldCount [dict get $first count]
    set hotCount [dict get $second count]
    if {$cold == $hot} {
        error "trim: both reads are at $cold C"
    }
    if {$hot - $cold < $closestReads} {
        error "trim: the reads at $cold and $hot C are less than $closestReads C apart"
    }
    if {$coldCount == $hotCount} {
        error "trim: both reads count $coldCount, so there is no slope"
    }
    if {$hotCount > $coldCount} {
        error "trim: the count rises with temperature ($coldCount at $cold C, $hotCount at $hot C),\
               so the temperatures are swapped or the part is faulty"
    }

    set gain [expr {round($scale * ($hot - $cold) / double($hotCount - $coldCount))}]
    set offset [expr {round($scale * $cold - $gain * $coldCount)}]
    foreach {name word} [list G $gain O $offset] {
        if {$word < -(2**31) || $word >= 2**31} {
            error "trim: $name = $word does not fit in signed 32 bits"
        }
    }

    # A long window makes G small, and rounding it then moves T by
    # 0.5 dT / |G| at dT from the colder read.
    set rounding [expr {0.5 * $roundingSpan / abs($gain)}]
    if {$rounding > $roundingLimit} {
        error "trim: G = $gain moves T by up to [format %.2f $rounding] C at $roundingSpan C from the colder read,\
               so the window is too long for words scaled by 2^16"
    }
    return [list $gain $offset]
}

proc trim::words_from_files {firstPath secondPath} {
    return [words_from_reads [read_file $firstPath] [read_file $secondPath]]
}

# ---------------------------------------------------------------- apply
# Temperature as the microcontroller computes it. With 32-bit words and a
# 20-bit count, G N + O stays within 2^52, so the 64-bit sum is exact and
# so is its quotient by 2^16 as a double.
proc trim::temperature {gain offset count} {
    variable scale
    variable allOnes
    foreach {name word} [list G $gain O $offset] {
        if {![regexp {^[-+]?[0-9]+$} $word] || [scan $word %lld] < -(2**31) || [scan $word %lld] >= 2**31} {
            error "trim: $name '$word' is not a signed 32-bit word"
        }
    }
    if {![regexp {^[0-9]+$} $count] || [scan $count %lld] > $allOnes} {
        error "trim: '$count' is not a count from 0 to $allOnes"
    }
    set sum [expr {[scan $gain %lld] * [scan $count %lld] + [scan $offset %lld]}]
    return [expr {$sum / double($scale)}]
}

package provide trim 1.0
