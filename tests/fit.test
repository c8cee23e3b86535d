# ------------------------------------------------------------------------------
# fit.test  Cases of the model's least-squares fits
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]

proc near {values expected tolerance} {
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > $tolerance * max(abs($wanted), 1e-30)} {
            return "$values against $expected"
        }
    }
    return ok
}

# ---------------------------------------------------------------- solve
test solve-known {a 3 x 3 system with a known answer} -body {
    near [fit::solve {{2 1 -1} {-3 -1 2} {-2 1 2}} {8 -11 -3}] {2 3 -1} 1e-12
} -result ok

test solve-pivot {a zero on the diagonal needs a row swap} -body {
    near [fit::solve {{0 1} {1 0}} {3 5}] {5 3} 1e-12
} -result ok

test solve-singular {a singular system fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

# ---------------------------------------------------------------- quadratic
test quadratic-exact {an exact quadratic returns its coefficients} -body {
    set xs {-65 -35 0 30 60 100}
    near [fit::quadratic $xs [lmap x $xs {expr {0.3776 - 9.2e-4 * $x - 2.0e-7 * $x * $x}}]] \
        {0.3776 -9.2e-4 -2.0e-7} 1e-9
} -result ok

test quadratic-line {a line has no square term, and the sign of its slope stays} -body {
    set xs {-2 -1 0 1 2}
    lassign [fit::quadratic $xs [lmap x $xs {expr {1.0 - 2.0 * $x}}]] c0 c1 c2
    list [format %.6f $c0] [format %.6f $c1] [expr {abs($c2) < 1e-12}]
} -result {1.000000 -2.000000 1}

test quadratic-few {two points can't fix three coefficients} -body {
    fit::quadratic {0 1} {1 2}
} -returnCodes error -match glob -result {*2 points for 3 coefficients*}

test quadratic-garbled {a value that is no number fails} -body {
    fit::quadratic {0 1 2} {1 x 2}
} -returnCodes error -match glob -result {*'x' is not a number*}

test quadratic-ragged {unequal lists fail} -body {
    fit::quadratic {0 1 2} {1 2}
} -returnCodes error -match glob -result {*3 rows against 2 values*}

# ---------------------------------------------------------------- ring
# Periods made from known coefficients, at the bench's three currents and
# four temperatures, are fitted back.
proc ring_points {coefficients} {
    set points {}
    foreach dt {-65 0 60 100} {
        foreach current {0.79e-6 1.0e-6 1.25e-6} {
            lappend points [list $dt $current [fit::ring_period $coefficients $dt $current]]
        }
    }
    return $points
}

test ring-exact {periods of a known ring give its coefficients} -body {
    set known {2.0e-13 3.0e-4 -1.5e-6 1.3e-8 -8.6e-4 4.7e-5}
    near [fit::ring [ring_points $known]] $known 1e-6
} -result ok

test ring-terms {the charge and the fixed delay are not swapped} -body {
    lassign [fit::ring [ring_points {2.0e-13 0 0 1.3e-8 0 0}]] a g1 g2 b
    list [format %.3e $a] [format %.3e $b]
} -result {2.000e-13 1.300e-08}

test ring-order {the points in either order give the same fit} -body {
    set points [ring_points {2.0e-13 3.0e-4 -1.5e-6 1.3e-8 -8.6e-4 4.7e-5}]
    near [fit::ring [lreverse $points]] [fit::ring $points] 1e-9
} -result ok

test ring-current {a ring with no current fails} -body {
    fit::ring [lreplace [ring_points {2.0e-13 0 0 1.3e-8 0 0}] 0 0 {0 0 1e-7}]
} -returnCodes error -match glob -result {*ring current of 0*}

test ring-period {a ring with no period fails} -body {
    fit::ring [lreplace [ring_points {2.0e-13 0 0 1.3e-8 0 0}] 0 0 {0 1e-6 0}]
} -returnCodes error -match glob -result {*ring period of 0*}

test ring-one-current {one current a temperature can't split a from b} -body {
    set points {}
    foreach dt {-65 0 60 100} {
        lappend points [list $dt 1e-6 [expr {2e-7 + 1e-8}]]
        lappend points [list $dt 1e-6 [expr {2e-7 + 1e-8}]]
    }
    fit::ring $points
} -returnCodes error -match glob -result {*singular*}

cleanupTests
