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

cleanupTests
