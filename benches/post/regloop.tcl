# ------------------------------------------------------------------------------
# regloop.tcl  Worse of the AC and step phase margins
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

# ---------------------------------------------------------------- AC margin at the operating point
set rows [measure::read_table [run_file loop.txt]]
set margin [measure::margin_from_loop [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 2]]
measure::figure pm_ac_deg $margin

# ---------------------------------------------------------------- vref steps with the ring running
# vreg is first smoothed over one ring period, which takes out most of the
# ring's own ripple. The eight steps of alternating sign are then averaged in
# phase, and what is left ahead of the steps is the ripple that the
# overshoot must stand clear of.
set rows [measure::read_table [run_file step.txt]]
set times [measure::column $rows 0]
set period [expr {1.0 / [measure::frequency $times [measure::column $rows 2] 0.6 1.0e-6 2.0e-6]}]
lassign [measure::sliding_mean $times [measure::column $rows 1] $period 10e-9] grid smooth

set starts {}
set signs {}
for {set step 0} {$step < 8} {incr step} {
    lappend starts [expr {2.0e-6 + 2.0e-6 * $step}]
    lappend signs [expr {$step % 2 == 0 ? 1 : -1}]
}
lassign [measure::step_average $grid $smooth $starts $signs 0.5e-6 1.95e-6 10e-9] offsets response

set ahead [lmap offset $offsets value $response {expr {$offset < -5e-9 ? $value : [continue]}}]
set ripple [expr {[tcl::mathfunc::max {*}$ahead] - [tcl::mathfunc::min {*}$ahead]}]
set settled [measure::average $offsets $response 1.6e-6 1.9e-6]
set overshoot [measure::overshoot $offsets $response 0.0 $settled 0.0]
measure::figure ripple_pct [expr {100.0 * $ripple / $settled}]
measure::figure overshoot_pct [expr {100.0 * $overshoot}]
# An overshoot that does not stand three times clear of the ripple cannot
# be told from it, so the step is then read as the largest overshoot the
# ripple could hide, three times the ripple, which bounds the margin from
# below. An overshoot of the whole step or more is a loop that rings on.
set resolved [expr {$overshoot * $settled >= 3 * $ripple}]
measure::figure step_resolved $resolved
if {!$resolved} {
    set overshoot [expr {3 * $ripple / $settled}]
}
set stepMargin [expr {$overshoot >= 1 ? 0.0 : [measure::margin_from_overshoot $overshoot]}]
measure::figure pm_step_deg $stepMargin
measure::figure pm_deg [expr {min($margin, $stepMargin)}]
