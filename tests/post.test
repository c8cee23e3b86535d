# ------------------------------------------------------------------------------
# post.test  Cases of the shared post-script checks
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post lib.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# ---------------------------------------------------------------- operating point fallbacks
test op-clean {a direct operating point passes} -body {
    check_operating_point [case oplog_clean.txt]
} -result {}

test op-source {source stepping fails} -body {
    check_operating_point [case oplog_source_stepping.txt]
} -returnCodes error -match glob -result {*needed a fallback: Note: Starting source stepping}

test op-transient {a transient operating point fails} -body {
    check_operating_point [case oplog_transient_op.txt]
} -returnCodes error -match glob -result {*needed a fallback:*}

test op-missing {a missing log fails} -body {
    check_operating_point [case no_such_log.txt]
} -returnCodes error -match glob -result {post: no ngspice log*}

# ---------------------------------------------------------------- printed values
test logged-last {the last of two printed values is taken} -body {
    logged_value [case log_code.txt] code_raw
} -result 4.0000000000e+00

test logged-other {a name that is a prefix of another is not confused} -body {
    logged_value [case log_code.txt] read_hz
} -result 6.4213000000e+06

test logged-absent {a value never printed fails} -body {
    logged_value [case log_code.txt] code
} -returnCodes error -match glob -result {*prints no code}

test logged-garbled {a printed value that is no number fails} -body {
    logged_value [case log_code_garbled.txt] code_raw
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
