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

cleanupTests
