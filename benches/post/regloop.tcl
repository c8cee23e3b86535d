# ------------------------------------------------------------------------------
# regloop.tcl  Worse of the AC and step phase margins
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
check_operating_point [run_file run.log]

# ---------------------------------------------------------------- AC margin at the operating point
set rows [measure::read_table [run_file loop.txt]]
set margin [measure::margin_from_loop [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 2]]
measure::figure pm_ac_deg $margin

# ---------------------------------------------------------------- vref step with the ring running
set rows [measure::read_table [run_file step.txt]]
set times [measure::column $rows 0]
set period [expr {1.0 / [measure::frequency $times [measure::column $rows 2] 0.6 1.5e-6 3e-6]}]
lassign [measure::sliding_mean $times [measure::column $rows 1] $period 10e-9] grid smooth
set before [measure::average $grid $smooth 2.5e-6 3e-6]
set after [measure::average $grid $smooth 6.4e-6 6.9e-6]
set overshoot [measure::overshoot $grid $smooth $before $after 3e-6]
# An overshoot of the whole step or more is a loop that rings on, so no margin is left.
set stepMargin [expr {$overshoot >= 1 ? 0.0 : [measure::margin_from_overshoot $overshoot]}]
measure::figure overshoot_pct [expr {$overshoot * 100}]
measure::figure pm_step_deg $stepMargin
measure::figure pm_deg [expr {min($margin, $stepMargin)}]
