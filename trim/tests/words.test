# ------------------------------------------------------------------------------
# words.test  Cases of the trim words and their use
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. trim.tcl]
set cases [file join [file dirname [info script]] .. .. tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc read_at {temperature count {code 12} {window 1000}} {
    return [dict create temperature_c $temperature code $code window_us $window count $count]
}

set cold [read_at 25.0 5012]
set hot [read_at 85.0 4112]

# Counts of a part whose frequency falls linearly by 0.3 %/C from n25 at 25 C.
proc linear_count {n25 temperature} {
    return [expr {round($n25 * (1 - 0.003 * ($temperature - 25)))}]
}

# Worst error of the words over -40 to 125 C against the linear part, in C.
proc worst_error {n25} {
    lassign [trim::words_from_reads [read_at 25.0 [linear_count $n25 25]] \
                                    [read_at 85.0 [linear_count $n25 85]]] gain offset
    set slope [expr {60.0 / ([linear_count $n25 85] - [linear_count $n25 25])}]
    set worst 0.0
    for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
        set count [linear_count $n25 $temperature]
        set exact [expr {25 + ($count - [linear_count $n25 25]) * $slope}]
        set error [expr {abs([trim::temperature $gain $offset $count] - $exact)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# ---------------------------------------------------------------- known words
# G = round(2^16 60 / (4112 - 5012)) = round(-4369.07) = -4369
# O = 2^16 25 + 4369 5012 = 1638400 + 21897428 = 23535828
test words-known {the committed reads give the words worked by hand} -body {
    trim::words_from_files [case read25.txt] [case read85.txt]
} -result {-4369 23535828}

test words-either-order {the reads in either order give the same words} -body {
    trim::words_from_files [case read85.txt] [case read25.txt]
} -result {-4369 23535828}

test words-memory {reads held in memory give the words of the files} -body {
    list [trim::words_from_reads $cold $hot] [trim::words_from_reads $hot $cold]
} -result {{-4369 23535828} {-4369 23535828}}

test words-short-window {a 10 us window of 50 and 41 counts} -body {
    trim::words_from_reads [read_at 25.0 50 12 10] [read_at 85.0 41 12 10]
} -result {-436907 23483750}

test words-decimal {values with leading zeros are decimal, not octal} -body {
    trim::words_from_reads [read_at 025.0 05012 012 01000] $hot
} -result {-4369 23535828}

# ---------------------------------------------------------------- words applied
test apply-exact {T at 85 C is G N + O over 2^16} -body {
    trim::temperature -4369 23535828 4112
} -result 84.99908447265625

test apply-insertions {the insertions' counts read back within one count of slope} -body {
    lassign [trim::words_from_files [case read25.txt] [case read85.txt]] gain offset
    set slope [expr {60.0 / 900}]
    list [expr {abs([trim::temperature $gain $offset 5012] - 25.0) <= $slope}] \
         [expr {abs([trim::temperature $gain $offset 4112] - 85.0) <= $slope}]
} -result {1 1}

test apply-lower-read {T is exact at the colder read to 2^-17 C} -body {
    lassign [trim::words_from_reads [read_at 24.8 5017] [read_at 85.3 4109]] gain offset
    expr {abs([trim::temperature $gain $offset 5017] - 24.8) <= 2.0**-17}
} -result 1

# Rounding G moves T by at most 0.5 65 / |G| at -40 C, 0.0074 C for G = -4369.
test apply-linear {over -40 to 125 C the words of a linear part stay within their rounding} -body {
    list [expr {[worst_error 5000] <= 0.0075}] [expr {[worst_error 50] <= 0.0001}] \
         [expr {[worst_error 40000] <= 0.1}]
} -result {1 1 1}

test apply-full-count {the largest count and word are summed exactly} -body {
    trim::temperature -2147483648 2147483647 1048574
} -result [expr {(-2147483648 * 1048574 + 2147483647) / 65536.0}]

test apply-bad-word {a word outside 32 bits fails} -body {
    trim::temperature 2147483648 0 5012
} -returnCodes error -match glob -result {*G '2147483648' is not a signed 32-bit word*}

test apply-bad-count {a count wider than 20 bits fails} -body {
    trim::temperature -4369 23535828 1048576
} -returnCodes error -match glob -result {*not a count from 0 to 1048575*}

# ---------------------------------------------------------------- bad reads
test fail-missing {a missing read file fails} -body {
    trim::words_from_files [case read25.txt] [case read_none.txt]
} -returnCodes error -match glob -result {trim: no read file *read_none.txt}

test fail-garbled {a line without its key fails} -body {
    trim::words_from_files [case read25.txt] [case read_garbled.txt]
} -returnCodes error -match glob -result {*read_garbled.txt: line 3 is garbled: 'window us     1000'}

test fail-unparsable {a count that is not a number fails} -body {
    trim::words_from_files [case read_unparsable.txt] [case read85.txt]
} -returnCodes error -match glob -result {*read_unparsable.txt: line 4: count '50l2' is not a count*}

test fail-missing-key {a read without its window fails} -body {
    trim::words_from_files [case read_no_window.txt] [case read85.txt]
} -returnCodes error -match glob -result {*read_no_window.txt: no window_us line}

test fail-repeated-key {a key given twice fails} -body {
    trim::words_from_files [case read_repeated.txt] [case read85.txt]
} -returnCodes error -match glob -result {*read_repeated.txt: line 5 repeats count}

test fail-all-ones {the all-ones frame fails} -body {
    trim::words_from_files [case read25.txt] [case read_all_ones.txt]
} -returnCodes error -match glob -result {*read_all_ones.txt: line 5: count 1048575 is all ones*}

test fail-zero {a zero count fails} -body {
    trim::words_from_files [case read25.txt] [case read_zero.txt]
} -returnCodes error -match glob -result {*read_zero.txt: line 4: count is zero}

test fail-code {reads at different codes fail} -body {
    trim::words_from_reads $cold [dict replace $hot code 13]
} -returnCodes error -result {trim: the reads differ in code (12 and 13)}

test fail-window {reads over different windows fail} -body {
    trim::words_from_reads $cold [dict replace $hot window_us 10]
} -returnCodes error -result {trim: the reads differ in window_us (1000.0 and 10.0)}

test fail-one-temperature {two reads at one temperature fail} -body {
    trim::words_from_reads $cold [dict replace $hot temperature_c 25.0]
} -returnCodes error -result {trim: both reads are at 25.0 C}

test fail-close {reads less than 20 C apart fail} -body {
    trim::words_from_reads $cold [dict replace $hot temperature_c 40.0]
} -returnCodes error -result {trim: the reads at 25.0 and 40.0 C are less than 20.0 C apart}

test fail-no-slope {equal counts fail} -body {
    trim::words_from_reads $cold [dict replace $hot count 5012]
} -returnCodes error -result {trim: both reads count 5012, so there is no slope}

test fail-rising {a count that rises with temperature fails} -body {
    trim::words_from_reads [dict replace $cold temperature_c 85.0] [dict replace $hot temperature_c 25.0]
} -returnCodes error -match glob -result {trim: the count rises with temperature (4112 at 25.0 C, 5012 at 85.0 C)*}

test fail-memory-key {a read in memory without its count fails} -body {
    trim::words_from_reads $cold [dict remove $hot count]
} -returnCodes error -result {trim: the read has no count}

test fail-memory-extra {a read in memory with another key fails} -body {
    trim::words_from_reads $cold [dict replace $hot vdd 1.8]
} -returnCodes error -result {trim: 'vdd' is not a key of a read}

test fail-offset-width {an offset beyond 32 bits fails} -body {
    trim::words_from_reads [read_at 25.0 1000000] [read_at 85.0 999999]
} -returnCodes error -match glob -result {trim: O = * does not fit in signed 32 bits}

test fail-gain-width {a gain beyond 32 bits fails} -body {
    trim::words_from_reads [read_at 25.0 5012] [read_at 100025.0 5011]
} -returnCodes error -match glob -result {trim: G = * does not fit in signed 32 bits}

test fail-coarse {a window long enough to make G coarse fails} -body {
    trim::words_from_reads [read_at 25.0 500000] [read_at 85.0 410000]
} -returnCodes error -match glob -result {trim: G = -44 moves T by up to 1.14 C at 100 C from the colder read*}

cleanupTests
