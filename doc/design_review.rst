..
   ------------------------------------------------------------------------------
   design_review.rst  Findings of the plan reviews and their tests
   ------------------------------------------------------------------------------

=========================
yuctsense design review
=========================

1. Findings
===========

The plan was reviewed twice before circuit work, by reviewers who had only the
specification and the plan. Each finding below has the case that broke the
plan, its severity, the fix, and the test or run that covers it now. The
second review's cases are numbered R2-n. DR9 came from the first circuit,
and DR10 to DR14 from a review of the plan's sections that DR9 changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A plain starved ring switches at the next stage's threshold, so f
       follows VGS_n + abs(VGS_p), 1.25 to 1.5 V and falling 2.5 mV/C. The
       trimmed line read 10.6 C off at -40 C, with a kink where that sum
       crosses the rail.
     - serious
     - Each starved node drives a two-inverter buffer on vreg that switches
       the next stage fully. The node swings rail to rail, so
       f = iring / (5 C vreg), with MIM node capacitors.
     - Bench ringdrift (row ring_drift, at most 0.03 %/C at every corner),
       bench tempco (row slope).
   * - DR2
     - VGS1 = 0.45 V put M1 at threshold, with only 0.5 mV/C of slope, and
       left M2 cut off at ss_cold.
     - serious
     - M1 in weak inversion near 0.33 V at tt, with R near 330 kohm. The
       pfet mirror runs in weak inversion too.
     - Bench refop (rows ref_y_headroom, at least 0.3 V, and ref_z_minus_x,
       at least 0.1 V, at every corner), bench tempco.
   * - DR3
     - A part 40 % slow needed code 39, which five bits can't hold.
     - serious
     - Nominal at code 10 of 18 + 31 units, covering 0.57 to 1.56 of
       nominal. The code search fails a part outside 0 to 31 and keeps the
       better of the code and its neighbour.
     - Bench fcode (row frequency_code at every corner), tcltest cases of
       the code search.
   * - DR4
     - A ring slower than a short window, or stopped, never returned the
       close, so tdo hung low. A stopped clk_ref let the count wrap.
     - serious
     - clk_ref at most 4 MHz, a timeout that shifts out all ones, and a
       saturating count.
     - Logic bench cases for a stopped ring, a ring slower than the window
       and a saturated count, with fring taken from the real-number model
       (rtl/tests/tb_dr4.sv, row logic_bench); bench testmode (row count).
       The planted fault window_one_long is caught by the same bench.
   * - DR5
     - Every fout edge clocked the counter, adding about 3.4 uA while a bench
       of the analog part alone read 8.1 uA.
     - serious
     - A clock gate on fring, closed unless a measurement runs.
     - Bench current (row idle_current, fout loaded by the routed
       gate-level ts_testmode with test_en low); the logic bench case
       that counts no gated clock edge with test_en low
       (rtl/tests/tb_idle.sv).
   * - DR6
     - Whole-macro points each started from zero state, 2.7 to 5.5 CPU hours
       in all.
     - serious
     - Points start from the operating point with a kick on one ring node.
       Only the start-up benches start from zero state.
     - The time of each bench in the CI log, recorded in the design notes.
   * - DR7
     - The AC margin was taken at the ring's balanced operating point, about
       four times the running load, while code 0 at ff_hot is lightest.
     - minor
     - regloop also steps vref with the ring running at code 0 and takes the
       margin that the overshoot implies.
     - Bench regloop (row regulator_phase_margin), tcltest cases of the
       overshoot-to-margin conversion.
   * - DR8
     - The resistor's share of the curvature budget was misstated.
     - minor
     - The curvature is written b = beta - alpha r1 + r1^2 - r2 plus the
       ring's terms.
     - The model bench, which prints the reference's r1 and r2 and the
       ring's temperature terms beside the trim error (make model).
   * - DR9
     - The first circuit's ring ran as a/iring + b with b = 32.6 ns at tt,
       47.0 ns at ss_cold and 30.9 ns at ff_hot against a 200 ns period.
       With no mismatch the trimmed macro read 2.6 C off at -40 C at tt and
       18.5 C at ss_cold. The ring's pfet bias leg left saturation at
       ss_cold above 1 uA.
     - serious
     - A delay fraction d = b f of at most 0.065 at tt, a bias leg that
       stays saturated at code 31 at ss_cold, and three stage forms
       compared on one ring bench before one is chosen.
     - Bench ringchar (a, b, d, bias-leg headroom, row ring_trim_error),
       bench mismatch with no mismatch at every corner (row
       trimmed_error_nominal).
   * - DR10
     - A slope of b of 0.06 ns/C at fixed current moves the trimmed error at
       -40 C by about 5 C, while ringdrift reads it as 0.03 %/C and passes.
       A bow of 0.5 ns adds 1.1 C.
     - serious
     - The ring is held to its own trimmed error, fed with a current that
       follows the reference's slope, with b's slope at most 6 ps/C and its
       bow at most 0.25 ns, and frequency read to 0.05 %.
     - Bench ringchar (row ring_trim_error at every corner, b's slope and
       bow printed).
   * - DR11
     - Stage sources of 25 um2 sized for mismatch hold about 137 fF of gate
       capacitance. A 0.3 V swing of their source pushes about 41 fC into a
       node that needs 20 fC to reach the buffer's threshold.
     - serious
     - Each device is sized by its share of the period, and a stage may move
       at most 5 % of C vreg/2 onto its node, so large gate capacitance
       sits on terminals that never swing.
     - Bench ringchar (charge share and ring current), frequency_sigma,
       idle_current.
   * - DR12
     - A weak-inversion offset leaves about 0.26 C at -40 C for each 1 % at
       27 C after the trim. The first circuit's worst of 30 samples moved
       1.14 C for each 1 % of sigma, and the budget summed to 2.4 to 3.6 C.
     - serious
     - The budget carries 1.0 C for mismatch at the worst of 30 samples and
       0.17 C for read quantisation. The ring's current-setting devices run
       in strong inversion where headroom allows.
     - Bench mismatch with 30 samples at tt (rows mismatch_trim_error
       and frequency_sigma).
   * - DR13
     - The first circuit's CI took 8838 CPU-s, 3445 of them in the trimmed
       bench. Doubled by extraction, with the model, faults and flow, it
       came to about 43 minutes on 8 cores.
     - serious
     - Each bench has a CPU budget, 200 CPU-minutes in all, so that CI also
       finishes on a machine of two cores.
     - The bench times of the CI log, recorded in the design notes.
   * - DR14
     - The model's b(1 + h1 dT) has no bow, worth 1.1 C at 0.5 ns, and a fit
       at two currents hides that b depends on current (an effective 48.4 ns
       against 30.9 ns, about 2.6 C).
     - serious
     - b gets a quadratic term, and a and b are fitted by least squares over
       at least three currents, one of them the macro's own code-10 current.
       The fit fails above a worst residual of 0.2 C.
     - The model bench, with a, b and their terms fitted over codes 4, 10
       and 17 at -40, 25, 85 and 125 C (row model_fit_residual, at most
       0.2 C, unmet and on the pending list), and the row
       model_agreement.
   * - R2-1
     - A threshold offset in a weak-inversion mirror scales the current by
       exp(dV / (n kT/q)), which moves as 1/T. A 1 mV offset gives curvature
       that a two-point trim leaves at 1.6 C per sigma at -40 C, while the
       mismatch bench runs at one temperature only.
     - serious
     - Budget the total mirror offset and size the mirrors to it. Run the
       mismatch samples at -40, 25, 85 and 125 C and hold each sample's
       trimmed error to 2.5 C.
     - See section 2.

2. Second review, case R2-1
===========================

The case held for the plan. A mirror offset dV scales the ring current by
exp(dV / (n kT/q)), so the offset's share of the frequency changes as 1/T and
bends the line that the two-point trim draws. The trim mirror was sized for
it: iout / Iref has a sigma of 0.57 % in 30 samples at tt with the present
reference, about 0.2 mV referred to a gate, against a budget of 0.3 mV.

The row mismatch_trim_error of the project's configuration runs each of the
30 mismatch samples of the mismatch bench at -40, 25, 85 and 125 C, trims it
at 25 and 85 C, and holds its error at -40 and 125 C to 2.5 C. The row is on
the pending list with its figure, because the macro's own curvature exceeds
the budget before mismatch is added (design notes, section 3).

3. Reviews of the circuits
==========================

The netlists and waveforms were read again at each landing. The findings
below are those of the reviews of the first circuit and of the drawn core,
with what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Finding
     - Case
     - Fix and cover
   * - C1
     - A bench wrote a 129 KB waveform into the project's root.
     - Every bench writes into its run folder.
   * - C2
     - A study deck took the kit from a fixed path.
     - It takes the kit from PDK_ROOT.
   * - C3
     - Three leaf schematics were typed out by scripts.
     - The .sch files are the sources, edited as schematics.
   * - C4
     - regloop's step margin read the ring's leftover ripple, not the loop.
     - Alternating small vref steps averaged in phase, with the ripple
       printed beside the overshoot (bench regloop; planted fault
       ldo_cc_shorted still caught).
   * - C5
     - No deck noticed an operating point that needed a fallback.
     - Whole-macro decks carry .nodeset values, and every post script fails
       on source stepping or a transient operating point.
   * - C6
     - Each command bench wrote its own deck runner.
     - One runner, run_deck, in benches/post/lib.tcl.
   * - C7
     - Every whole-macro read began before the regulator had settled. vreg
       dips about 50 mV once the ring starts and recovers with a time
       constant of about 0.5 us, so a read from 0.8 us ran 0.5 % fast at
       125 C.
     - The model bench reads from 1.8 to 2.8 us. The mismatch bench keeps
       its 0.8 to 1.8 us window for CPU, and its bias is recorded (design
       notes, design failure 2.49).
   * - C8
     - The mismatch bench set the picked code by alter with nothing to show
       that it took, so a failed alter would have read at code 10 unnoticed.
     - The deck prints the drivers' gains after the alter, and the post
       script fails unless they give the picked code.
   * - C9
     - The mismatch deck decodes the picked code into bits a second time,
       beside the parameters of the drivers in benches/lib/drive.sp.
     - Kept, because the code is picked inside the deck's control block,
       where no subcircuit parameter can be set without a second netlist
       parse (7 s a sample). The model bench sets its codes from Tcl.
   * - C10
     - The CPU time of a whole run straddled the 200 CPU-minute budget from
       run to run.
     - Recorded in the design notes, section 5.1, and on the pending list.

4. Review of the drawn ring
===========================

The drawn core was reviewed by reading the ring's netlist, ringchar's figures
at the three corners, and a decomposition of stage 2's edges on the extracted
ring at 1 uA. The decomposition used idealized probes outside CI, which
changed no design. The revised plan for the ring was then reviewed once more.
None of these findings eases a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - ss, -40 C, extracted ring. The low-threshold inverter that reads each
       node needs 1.263 V across its two thresholds against a 1.2 V rail,
       so its trip window grows from 75 mV at 25 C to 164 mV and the ring
       alone reads 17.1 C after trim.
     - serious
     - The ring's own trimmed error is the binding condition, 1.5 C at
       every corner and within 0.8 C of tt. The device that decides a trip
       has 0.1 V of overdrive at ss, -40 C, and no two thresholds in series
       across vreg decide it.
     - ring_trim_error at every corner; ringchar's trips, window and
       overdrive; make corners.
   * - DR16
     - tt, code 10. An nfet read against a pull-up of one stage current
       moves its output no faster than the node, so the window moves to the
       output's edge, which ends at the next inverter's threshold.
     - serious
     - Such a slow edge counts as window. The stage after the detector is
       held to the same headroom condition.
     - ringchar's trips, responses and slews; idle_current.
   * - DR17
     - ff_hot, 1.98 V. A detector on vdd reading a node that tops out at
       vreg conducts for half of each period, and its delay follows vdd.
     - serious
     - No detector on vdd.
     - supply_error; ringchar's current from every supply.
   * - DR18
     - ss, -40 C. A forward-biased nwell needs about 0.7 V of bias to lower
       the pfet threshold by 0.26 V, and conducts through the vertical pnp
       at 125 C.
     - serious
     - Dropped.
     - The form comparison in the design notes.
   * - DR19
     - ss_cold. Sub-budgets on the window, its bow and the fixed delay sum
       to 2.5 to 4.5 C against the 0.8 C spread.
     - serious
     - The ring's own trimmed error is the only limit; the other figures
       explain it.
     - ring_trim_error; make corners.
   * - DR20
     - tt. The macro draws 11.42 uA with the steered ring at 7.13 uA, which
       leaves 0.58 uA, while extraction alone added 1.13 uA.
     - serious
     - A detector's current comes out of the ring's own lines, with
       0.5 uA kept under the row before extraction.
     - idle_current; ringchar's ring current at four temperatures.
   * - DR21
     - ff_hot, 125 C. A low-threshold pfet on a 1.5 V detector rail, gate
       at the node's 1.2 V, conducts 8.5 uA a stage.
     - serious
     - No detector rail above vreg.
     - idle_current; ringchar's current from every supply.
   * - DR22
     - ff_hot with an ideal detector. Only 79 to 86 % of the steered
       stage's source current reaches the node, the share moves with
       temperature, the charge to the trip rises 6 %, and the bias mirror
       drifts against the code current.
     - serious
     - A stage that switches its sources at the rail and delivers at least
       95 % of their current, with source currents that follow iring.
     - ringchar's share, ratio and charge at four temperatures, and their
       bows.
   * - DR23
     - ss_cold behind an ideal detector. The real second inverter costs
       +1.35 C, and a current-limited detector output reads as a slow edge.
     - serious
     - Every other node of the loop is a symmetric ramp or an edge at least
       16 times the node's ramp rate at ss, -40 C.
     - ringchar's slew ratios at -40 C.
   * - DR24
     - tt. A falling-node edge of about 13 ns that ends at a threshold puts
       that threshold into a, about 3.8 C at -40 C.
     - serious
     - Current-limited edges only as symmetric ramps read at one trip, or
       fast edges.
     - ringchar's response times and code-10 frequency.
   * - DR25
     - Zero state. A one-device detector inverts and so does the stage, so
       five such pairs make an even loop that latches.
     - serious
     - An odd number of inversions, and a start from zero state with iring
       arriving before and after vreg.
     - startup and refstart from zero state.
   * - DR26
     - A 0.3 point bow in the share and a 0.2 % bow in the ratio cost
       2.1 C together while the same ranges as lines cost 0.25 C.
     - serious
     - Share, ratio and charge are judged by their deviation from their
       own 25 and 85 C chord plus their slope's change between corners,
       0.8 C in sum.
     - ringchar's bows and slopes.
   * - DR27
     - ss_cold. The reference's own trimmed error moves +0.4 to +0.6 C from
       tt, outside every other budget line.
     - serious
     - Counted inside the 0.8 C spread with the ring.
     - The model bench's reference fit at each corner;
       trimmed_error_nominal.
   * - DR28
     - Every corner, stage ideal, node devices kept. Their capacitance rises
       about 8 % from -40 to 125 C, which alone reads -8 to -9 C.
     - serious
     - A node that is mostly MIM, with device capacitance at most 0.3 of
       it.
     - ringchar's charge to the trip and its bow; ring_trim_error.
   * - DR29
     - tt, 1.8 V, 27 C. At the picked code 12 with 50 fF on fout the idle
       current read 12.14 uA; the bench read code 10 only.
     - minor
     - The bench reads the picked code too; M1's branch carries Iref / 2.
     - idle_current, idle_current_picked.
