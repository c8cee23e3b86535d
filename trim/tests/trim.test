# ------------------------------------------------------------------------------
# trim.test  Cases of the frequency code search
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. trim.tcl]

# ---------------------------------------------------------------- frequency code
test code-nominal {a part on nominal keeps code 10} -body {
    trim::frequency_code 5.0e6 5.0e6
} -result 10

test code-slow {a part 40 % slow needs code 29} -body {
    trim::frequency_code 3.0e6 5.0e6
} -result 29

test code-fast {a part 30 % fast needs code 4} -body {
    trim::frequency_code 6.5e6 5.0e6
} -result 4

test code-units {the code scales units, not frequency: 2 % fast is code 9} -body {
    trim::frequency_code 5.1e6 5.0e6
} -result 9

test code-too-slow {a part too slow for code 31 fails} -body {
    trim::frequency_code 2.5e6 5.0e6
} -returnCodes error -match glob -result {*code 38, outside*}

test code-too-fast {a part too fast for code 0 fails} -body {
    trim::frequency_code 8.5e6 5.0e6
} -returnCodes error -match glob -result {*code -2, outside*}

test code-missing {a missing read fails} -body {
    trim::frequency_code "" 5.0e6
} -returnCodes error -match glob -result {*not a frequency*}

test code-garbled {a garbled read fails} -body {
    trim::frequency_code 5.O6 5.0e6
} -returnCodes error -match glob -result {*not a frequency*}

test code-zero {a dead ring fails} -body {
    trim::frequency_code 0 5.0e6
} -returnCodes error -match glob -result {*not a frequency*}

# ---------------------------------------------------------------- check read
test neighbour-fast {a check read above nominal looks one code down} -body {
    trim::neighbour 12 5.1e6 5.0e6
} -result 11

test neighbour-slow {a check read below nominal looks one code up} -body {
    trim::neighbour 12 4.9e6 5.0e6
} -result 13

test neighbour-end {code 31 has no neighbour above} -body {
    trim::neighbour 31 4.9e6 5.0e6
} -result 31

test better-either-order {the nearer read wins in either order} -body {
    list [trim::better_code 5.0e6 12 5.2e6 11 4.95e6] [trim::better_code 5.0e6 11 4.95e6 12 5.2e6]
} -result {11 11}

test better-garbled {a garbled check read fails} -body {
    trim::better_code 5.0e6 12 5.2e6 11 x
} -returnCodes error -match glob -result {*not a frequency*}

# ---------------------------------------------------------------- code search
# A part whose frequency is known at every code: 5 MHz x units / 28 at
# code 10's 28 units, times speed, and the codes that were read.
proc fake_part {speed code} {
    lappend ::readCodes $code
    return [expr {$speed * 5.0e6 * (18 + $code) / 28.0}]
}

test pick-nominal {a nominal part keeps code 10 against code 11} -body {
    set ::readCodes {}
    list [lindex [trim::pick_code {fake_part 1.0} 5.0e6] 0] $::readCodes
} -result {10 {10 11}}

test pick-slow {a part 7 % slow picks code 12 against code 13} -body {
    set ::readCodes {}
    lassign [trim::pick_code {fake_part 0.93} 5.0e6] code frequency first
    list $code [format %.4f [expr {$frequency / 1e6}]] [format %.4f [expr {$first / 1e6}]] $::readCodes
} -result {12 4.9821 4.6500 {10 12 13}}

test pick-neighbour {a check read off nominal takes the nearer neighbour} -body {
    # The part's code step at code 12 is 3.6 %, but the read at code 12 is
    # 5.10 MHz because the part is not linear in units; code 11 reads 4.98.
    proc bent_part {code} {
        lappend ::readCodes $code
        return [dict get {10 4.65e6 12 5.10e6 11 4.98e6} $code]
    }
    set ::readCodes {}
    list {*}[lrange [trim::pick_code bent_part 5.0e6] 0 1] $::readCodes
} -result {11 4.98e6 {10 12 11}}

test pick-dead {a dead ring at code 10 fails} -body {
    trim::pick_code {apply {code {return 0}}} 5.0e6
} -returnCodes error -match glob -result {*not a frequency*}

test pick-garbled-check {a garbled check read fails} -body {
    trim::pick_code {apply {code {expr {$code == 10 ? 4.65e6 : "x"}}}} 5.0e6
} -returnCodes error -match glob -result {*not a frequency*}

cleanupTests
