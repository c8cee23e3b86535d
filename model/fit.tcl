# ------------------------------------------------------------------------------
# fit.tcl  Least-squares fits of the model coefficients
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval fit {
    namespace export solve least_squares quadratic ring
}

# ---------------------------------------------------------------- linear algebra
# Gaussian elimination with partial pivoting on a square system.
proc fit::solve {matrix vector} {
    set size [llength $vector]
    set matrix [lmap line $matrix value $vector {
        lmap entry [list {*}$line $value] {expr {double($entry)}}
    }]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set largest [lindex $matrix $pivot $column]
        if {abs($largest) < 1e-12} {
            error "fit: the system is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / $largest}]
            set updated {}
            foreach value [lindex $matrix $row] pivotValue [lindex $matrix $column] {
                lappend updated [expr {$value - $factor * $pivotValue}]
            }
            lset matrix $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Coefficients c that minimise the squared error of rows . c against ys.
# Each column is scaled to unit length first, since 1/I and dT^2 differ by
# many decades.
proc fit::least_squares {rows ys} {
    if {[llength $rows] != [llength $ys]} {
        error "fit: [llength $rows] rows against [llength $ys] values"
    }
    set width [llength [lindex $rows 0]]
    if {[llength $rows] < $width} {
        error "fit: [llength $rows] points for $width coefficients"
    }
    foreach row $rows y $ys {
        if {[llength $row] != $width} {
            error "fit: a row of [llength $row] values among rows of $width"
        }
        foreach value [list {*}$row $y] {
            if {![string is double -strict $value] || $value != $value} {
                error "fit: '$value' is not a number"
            }
        }
    }
    set scales {}
    for {set column 0} {$column < $width} {incr column} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $column] ** 2}]
        }
        if {$sum == 0} {
            error "fit: column $column is zero"
        }
        lappend scales [expr {sqrt($sum)}]
    }
    set normal {}
    set right {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j])}]
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows y $ys {
            set sum [expr {$sum + [lindex $row $i] * $y}]
        }
        lappend right [expr {$sum / [lindex $scales $i]}]
    }
    return [lmap value [solve $normal $right] scale $scales {expr {$value / $scale}}]
}

# ---------------------------------------------------------------- model terms
# y = c0 + c1 x + c2 x^2, returned as {c0 c1 c2}.
proc fit::quadratic {xs ys} {
    set rows [lmap x $xs {list 1.0 $x [expr {$x * $x}]}]
    return [least_squares $rows $ys]
}

# The ring's period a (1 + g1 dT + g2 dT^2) / I + b (1 + h1 dT + h2 dT^2)
# over points {dT current period}, returned as {a g1 g2 b h1 h2}. Each point
# is weighted by its own period, so that the fit holds the relative error,
# which is what a temperature reading sees.
proc fit::ring {points} {
    set rows {}
    set ys {}
    foreach point $points {
        lassign $point dt current period
        if {$current <= 0} {
            error "fit: a ring current of $current"
        }
        if {$period <= 0} {
            error "fit: a ring period of $period"
        }
        set share [expr {1.0 / $current}]
        lappend rows [lmap value [list $share [expr {$share * $dt}] [expr {$share * $dt * $dt}] \
                                       1.0 $dt [expr {$dt * $dt}]] {expr {$value / $period}}]
        lappend ys 1.0
    }
    lassign [least_squares $rows $ys] a0 a1 a2 b0 b1 b2
    if {$a0 <= 0 || $b0 == 0} {
        error "fit: the ring's charge term a = $a0 or fixed delay b = $b0 is no ring's"
    }
    return [list $a0 [expr {$a1 / $a0}] [expr {$a2 / $a0}] $b0 [expr {$b1 / $b0}] [expr {$b2 / $b0}]]
}

# Period of the ring fit at dT and current.
proc fit::ring_period {coefficients dt current} {
    lassign $coefficients a g1 g2 b h1 h2
    return [expr {$a * (1 + $g1 * $dt + $g2 * $dt * $dt) / $current + $b * (1 + $h1 * $dt + $h2 * $dt * $dt)}]
}

package provide fit 1.0
