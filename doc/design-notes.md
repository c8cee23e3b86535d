# yuctsense design notes

## 1. Decisions and the numbers behind them

Each decision below gives the figure that settled it, with the bench and corner that gave it. Figures marked "scratch" come from a deck run outside sign-off on the committed netlists.

| Block | Decision | Figure | Source |
|---|---|---|---|
| ts_ref | Resistor res_high_po, not res_xhigh_po | Slope of Iref -0.383 %/C with res_high_po; -0.331 %/C with res_xhigh_po as ngspice simulates it, -0.109 %/C with the kit's coefficient applied | benches/studies/ref_resistor.sp, tt, schematic |
| ts_ref | M1 at 0.1 uA a unit of nfet_01v8_lvt W 5 L 2.8, R 375 kohm | Iref's two-point trim error 0.64 C at tt, 0.54 C at ss_cold, 0.74 C at ff_hot, against 1.93, 1.75 and 2.15 C with 32 units of W 5 L 2 at 1 uA (VGS1 0.330 V); Iref 1.0004 uA at tt | benches/studies/ref_curvature.tcl, schematic; refop, tt |
| ts_ref | M1's branch at Iref / 2: M1 5 units, M4 and M4C 14 units each, against M3's and M3C's 28, so that the branch is a half-scale copy of M3's | The reference draws 1.686 uA against 2.185 uA at tt, and Iref is the same to seven digits at -40, 25, 85 and 125 C at tt and ff; with M4C left at 28 units its drain leakage on y moved Iref by 0.13 % at 125 C at tt and 0.16 % at ff. Macro idle current at the picked code 12, 11.484 uA against 11.973 uA | scratch refop decks, schematic; current, tt, extracted leaves with the routed logic |
| ts_ref | Mirror unit pfet_01v8 W 16 L 2, short and wide | Z - X 0.179 V at ss_cold; W 4 L 4 left 0.10 V | refop, ss_cold, schematic |
| ts_ref | Start-up sense MSN of 5 M1 units, sinking Iref / 2 (16 of 32 units before) | A sense of a quarter of Iref lost to the pull-up at ff with high resistors and leaked 117 nA through the injector | scratch, ff high R |
| ts_ldo | OTA tail of 3 M1 units | 0.33 uA at tt | refop, tt |
| ts_trim | Mirror offset | iout/Iref sigma 0.42 % with the first reference and 0.57 % with the present one (the same seeds give the mirror other draws), about 0.2 mV referred to a gate, 30 samples | scratch, tt_mm |
| ts_ldo | Pass device pfet_01v8_lvt W 24 L 1 | pfet_01v8 needs VSG 1.09 V at 5 uA at ss, -40 C, more than 1.62 - 1.2 V; lvt W 16 L 1 leaks 65 nA at ff, 125 C, 1.98 V with VSG = 0, against 1.4 uA for W 40 L 0.5 | scratch, ss and ff |
| ts_ldo | Cc 1 pF, CL 2 pF | Loop gain 69 dB, unity gain 0.50 to 0.72 MHz, margin 59 deg at a 1.3 uA DC load, ss and ff, -40 and 125 C | scratch |
| ts_ring | Steered stage: both sources conduct all the time, a switch steers each onto the node or, through a held-on copy, into the far rail, and series clamps hold the node at its rail until the next edge | d 0.036 at tt against 0.139, b 7.4 ns against 28.1 ns, untrimmed frequency sigma 1.72 % against 6.9 % (10 samples), whole-macro trimmed error 1.81 C against 3.19 C at tt | ringchar and trimmed, tt, schematic ring; mismatch, tt |
| ts_ring | Stage current iring/2 from repeated units, nfet_01v8_lvt W 4 L 16 and pfet_01v8_lvt W 5 L 10 | Idle current 10.29 uA at tt; input diode 0.648 V and nfet sink 0.149 V above its saturation voltage at code 31, -40 C, ss_cold | current, tt; ringchar, ss_cold |
| ts_ring | 0.5 pF MIM on the iring and vbp bias nodes | Design failure 2.24 | scratch, tt |
| ts_ring | Node MIM 1.8 x 1.8 um, first inverter W 1.26 | A 1.5 um MIM with a W 1.68 inverter cut the worst trimmed error to 10.27 C but broke ring_drift (0.039 %/C at tt) | trimmed and ringdrift, three corners |
| ts_ring | Drawn ring: narrow devices at the channel edge of their row, the rail clamp ahead of the switch, the last buffer returned on metal4 | Whole core 4.67 MHz against 2.85 MHz before | macro, tt, extracted core |
| ts_ring | No node MIM in the drawn ring | Node wiring 4.6 fF beside about 11 fF of devices; the smallest MIM (1 um side, 2.6 fF) slowed the ring to 4.02 MHz | scratch ring deck at 1 uA, tt, extracted ring |
| Benches | Ring reads at trtol 1 | Design failure 2.28 | scratch, tt |
| ts_ring | Estimated wiring in the schematic: each net's capacitance to the rails and bias nets plus half its coupling to other nets, from the extracted ring, to vss | Whole macro at tt, code 10: 4.752 MHz on the schematics against 4.669 MHz extracted (+1.8 %); with every net's whole extracted capacitance to vss the schematic read 4.136 MHz (-11.4 %); at ss, 1.62 V, -40 C and nominal passives 5.796 against 5.467 MHz | make tb, both views |
| regloop | Eight alternating 40 mV vref steps averaged in phase, ring on a bench bias at the code-0 current | Step margin 61.8 deg at tt, 67.5 deg bound at ff_hot, AC margin 80.8 deg at tt | regloop, tt and ff_hot |
| ts_ldo | Load capacitor as four parallel units of 15.5 x 15.5 um in one column, placed over the reference's resistor array | The generator stops at 30 um a side; the column lies over the resistor (x 113.1 to 130.6 um of ts_ref), which has no metal3 or above | layout, core |
| ts_trim | Unit array 3 x 17, point-symmetric about the centre slot, in a ring of dummies | Each group's centroid at the centre; trim ratio error 0.006 % worst (ff_hot) | trimratio, extracted |
| Core | Ring along the bottom, trim mirror and reference above it, regulator over the resistor | 59,625 um2, against about 100,000 um2 with the blocks stacked | core configuration |
| Trim | G rounded first, O rounded at the colder read, and a trim refused when \|G\| is below 500 | At the 1 ms window (5012 counts at 25 C, G = -4369) T is exact at the colder read to 2^-17 C, and the rounding of G moves it by at most 0.011 C 100 C away (0.0015 C worst from -40 to 125 C on a linear part of 5000 counts), against 0.067 C for one count. \|G\| of 500 holds that to 0.1 C, for windows up to about 6.5 ms at 5 MHz and 0.4 %/C. With 32-bit words and a 20-bit count, \|G N + O\| stays below 2^52, so a 64-bit product never overflows | trim/tests/words.test, synthetic reads |
| ts_testmode | Planted logic fault: a window one clk_ref cycle long, not a synchroniser fault | With the count enable taken from the first stage of the window synchroniser, or with that synchroniser cut to one stage, the logic bench read 37 passed and 0 failed, because both ends of the window move by the same ring edge and a zero-delay simulation has no metastability. The 17-cycle window failed 20 of the 37 checks with the bench's own seeds, and every count case above twice the tester clock with seeds 11 to 20 | logic bench, Icarus, RTL with the model at tt |
| Model | Ring fitted at codes 4, 10 and 17 of the model's own code-10 current, at -40, 25, 85 and 125 C | Worst period error 0.87 C at tt in degrees of the model's slope, against 1.44 C at codes 0, 10 and 31; the trim picks codes 9 to 15 over the corners and 10 to 13 over 30 samples, and the period bends 0.3 % away from a line in 1 / iring between codes 0 and 31 | model bench, tt, extracted leaves; mismatch bench of the bef0aaa run |
| Model | Ring runs of 2 us read from 1.0 us | The period settles to 0.01 % within 1 us of the kick (periods from 108.30 to 108.81 ns at -40 C and code 17) | model bench's ring deck, tt, extracted ring |
| Model | Whole-macro reads of the model bench from 1.8 to 2.8 us | vreg fell to 1.150 V 0.3 us after the kick and recovered through 1.184 V at 1 us to 1.196 V at 2 us, and the period rose from 271.1 to 276.6 ns with it, so a read from 0.8 us ran 0.5 % fast | scratch run of the bench's deck to 3 us, ss_cold, 125 C, code 15 |
| Model | One ts_trim in the mirror deck, its code set by alter | Seven copies of the extracted ts_trim took 65 s to parse, one took 3 s, and the whole deck runs in 9 s | scratch, tt |
| Model | Reference resistor read from twelve segments of res_high_po held at the reference's VGS | The reference's own current is VGS / R by construction, since M2's current is all that flows in R; the trim output over VGS / R moves by 0.01 % from -40 to 85 C and 0.1 % at 125 C | model bench, tt, extracted leaves |
| Benches | Current bench averaged over ten ring periods from 2.5 us, rather than twenty from 3 us | 11.422 uA against 11.42 uA over twenty, in 13.2 minutes alone against about 21.5, since the routed logic adds about 3000 transistors | current, tt, extracted leaves with the routed logic |

## 2. Design failures

Each failure met on the way, with its cause and its fix.

### 2.1 Reference start-up injected into X
Injecting from vbp into X put M2 at zero drain-to-source voltage, so X stuck at 0.17 V below the sense threshold. The injector now pulls vbp toward vss.

### 2.2 Second stable state of the reference
With the cascode bias taken from X, tt had a second stable state at X = 0.196 V, Y at VDD, M3 and M4 in triode and the cascodes setting the current. The bias leg is now fed from vbp, so that state pulls vbc low and leaves.

### 2.3 Reference start-up cycling
Injecting into Y released before the mirror latched and cycled every 4 us, taking 18 us to start. Injecting on vbp wakes the mirror and the bias leg together.

### 2.4 Start-up pull-up current
A pull-up with its gate on vss drew 135 nA. Six devices in series with their gates on X draw 40 nA at tt.

### 2.5 pfet_01v8 W 0.42 L 20 has no valid model at ss
The ss model bin 41 gives a negative Pclm for that size. The pull-ups use W 0.5.

### 2.6 Ammeter ringing in refstart
The trapezoidal rule rang on the ammeter current of the diode load by about 5 % long after settling. refstart integrates with Gear.

### 2.7 The 1.62 V crossing at ss_cold
VDD ends exactly at 1.62 V at ss_cold, so behind the supply resistance it never crossed 1.62 V. The crossing is taken 0.1 mV below, or at the supply if lower.

### 2.8 A dead reference looked settled
A reference stuck at zero current is settled too. refstart fails when the final current is below 0.3 uA.

### 2.9 Test-mode reset in the testbenches
A testbench that started rst_n at 0 in its declaration gave no falling edge, so the flops stayed unknown until the first clk_ref edge. The testbenches start rst_n unknown and then drive it low.

### 2.10 Cosimulation build
vlnggen names its library after the first .v argument and exits 0 when Verilator fails. The wrapper is copied in as a .v file, the arguments follow `--` so that ngspice does not take `--top-module` for its own, and the build checks that the library exists. An XSPICE instance named dbridge was read as a diode, so code-model instances are named from a.

### 2.11 Latch assignment in the clock gate
A non-blocking assignment in always_latch raised Verilator's COMBDLY warning. The latch uses a blocking assignment.

### 2.12 Pin positions of the kit's symbols
A pfet symbol has its source at the top and its drain at the bottom, the reverse of the nfet, and res_high_po has a third pin for its body. Net labels placed as for an nfet swapped drain and source of every pfet in the first netlist of ts_ldo. Every netlist is now read after it is written.

### 2.13 Ring switch next to the node
With the switch between the current source and the node, the source's drain capacitance (about 4 fF) was charged to the rail and dumped onto the node at every turn-on, a 0.13 V step. The switches sit at the rails, with the current sources next to the node.

### 2.14 Ring switch drop not mirrored
With the switches at the rails, the stage's pfet source had about 20 mV less VSG than its diode, so the node charged with 0.77 iring and discharged with 1.0 iring. The bias legs carry held-on copies of the switches (MDS, MBS, MPS).

### 2.15 Ring switch leakage at ff_hot
A pfet_01v8_lvt switch at L 0.35 leaked 0.34 uA at ff, 125 C, and f fell 6 % over temperature at ff. The switch is L 1.

### 2.16 Opposing temperature terms in the ring
The buffer delay, which acts as 0.05 to 0.3 V of hysteresis, raises f with temperature, while the sources' channel charge lowers it. Sources of 0.75/1.5 balance the two (1/2 made f fall with temperature, 0.5/1 made it rise).

### 2.17 Ring drift at ss_cold
A first buffer inverter of 0.42 um was too slow at -40 C, 0.23 V of effective hysteresis, and drift reached 0.031 %/C. Doubling its width gave 0.020 %/C (ringdrift, ss_cold).

### 2.18 Starved first inverter
A first inverter with equal limiters on both sides had no defined trip point, and its hysteresis reached 0.4 V. It was abandoned for a plain inverter.

### 2.19 Ring current at ff_hot
Buffer and tap pfets at L 0.35 made the ring draw 13 uA at ff_hot. L 0.5 brought it to 10.5 uA.

### 2.20 ngspice variables in file names
In .control, `wrdata fout_$temperature.txt` reads a variable named temperature.txt and fails. The name is written `fout_{$temperature}.txt`.

### 2.21 Kit cells in a command bench
The fcode bench's first read failed with an unknown subcircuit, because a command bench gets only the cells that it lists. The clock gate sky130_fd_sc_hd__dlclkp_1 is listed with the analog cells.

### 2.22 XSPICE time step
With the test-mode logic in d_cosim, ngspice cuts trtol to 1, and 4 us of the testmode bench took 48.9 s against 23.8 s at the analog default of 7 (scratch, tt). The testmode deck sets xtrtol=7.

### 2.23 Solver tolerance in the curvature study
The trimmed error is a small difference of currents. At the default reltol a 0.05 % change in one point moved it by 0.3 C, so the curvature study runs at reltol 1e-6, abstol 1e-15 and vntol 1e-9.

### 2.24 Bias nodes of the ring kicked by the switches
Without decoupling, the ring's iring gate node moves 40 to 50 mV each period and its vbp node 45 to 60 mV, because each nfet switch's source swings about 0.3 V and couples through the source device's Cgs (scratch probe, tt). A 0.5 pF MIM on each node cuts this to about 3 mV, but did not lower the fixed delay on its own, and is not in the cell yet.

### 2.25 Code drivers written as behavioural sources
The first drivers set each code bit with a B source, v(vdd) * {code - 2 * floor(code / 2)}, which ngspice evaluated wrongly (code0 at 8 V), so code 10 ran as code 15 and the macro read 5.64 MHz. The bits are now parameters of the driver subcircuit and drive controlled sources, and the macro reads 4.91 MHz (macro, tt).

### 2.26 Settling transients in the supply staircase
With 50 ns steps held 2.5 us, the frequency after each step was 13 % off and still 1.5 % off when read, because vreg dips 120 mV while the regulator slews its pass gate at 0.3 V/us. The supply error read 8.0 C at tt. Steps now ramp in 0.5 us and are held 4.5 us, and the supply bench reads 1.35 C at tt (supply, tt).

### 2.27 Time-step jitter of the frequency
At a 2 ns maximum step the period of the ring jitters by 0.4 % from one period to the next, and by 0.07 % at 0.5 ns (scratch, ss_cold, -40 C). The jitter is numerical. It made the supply error at ss_cold read 3.72 C on five windows of seven periods, so the supply bench runs at a 1 ns step (1.78 C at ss_cold), and the startup bench reads the frequency as a counter with a 1 us gate reads it (9.56 us at ss_cold before, settling to 8.49 us with the new reference). The mean frequency also moves by up to 0.35 % between step settings, which is within the frequency rows but not negligible for absolute figures.

### 2.28 Truncation error of the ring's period
At the default trtol of 7 the mean frequency of a 3 us read moved with the step limit by up to 0.5 %: 4.912 MHz at 1 ns, 4.938 at 2 ns, 4.939 at 0.5 ns and 4.951 at 0.25 ns (scratch run of the macro deck, tt, first ring). With trtol 1 and a 2 ns limit it read 4.9507 MHz, within 0.002 % of the 0.25 ns run, at about twice the cost. The trimmed bench reads its four temperatures at trtol 1, because the trim turns such an error into degrees.

### 2.29 The regulator's step test read the ring's ripple
A single 50 mV vref step at code 0 gave 1.07 % of overshoot 1.7 us after the step at ss_cold, far later than a loop near 1 MHz rings, while the smoothed vreg carried 0.94 mV p-p before the step. The bench now averages eight alternating 10 mV steps, 2 us apart, each taken against its own level before the step, and prints the ripple left ahead of the steps. A step whose overshoot is under three times that ripple counts as no margin. At 1.5 us spacing the previous step had not settled, which left 0.29 mV of drift ahead of each step (scratch, tt).

### 2.30 A schematic fault on a drawn block
Once ts_ldo was simulated from its layout, the planted fault that moved C1 in the schematic alone left the simulated circuit unchanged. The fault now changes the schematic and the layout script alike, so LVS still matches. Returning C1 to vss was not kept, because vreg reaches the load capacitor through C1's bottom plate in the layout, and a C1 of a quarter size only moved the margin to 69.8 deg at ff_hot. The kept fault ties C1's top plate to vreg, which shorts it (AC margin 2.2 deg at tt).

### 2.31 Tap contacts of abutting guard rings
Rows of different devices whose guard rings overlapped put two arrays of tap contacts out of step along the shared edge, 247 licon.2 errors in ts_ref and ts_trim. Such rows keep a 0.5 um gap, joined by li bridges, while rows of identical units still abut.

### 2.32 Metal1 straps at row boundaries
The metal1 straps of the unit rings ended 0.05 um apart at each boundary between stacked rows (85 m1.2 errors). A metal1 patch crosses each boundary.

### 2.33 Trim ratio bench bias
The first trim-ratio deck fed 1 uA into one unit diode, so each trim unit ran 28 times its design current. The bench diode is 28 units, giving 36 nA a unit, and vbc comes from a long pfet diode on 72 nA, as M5 of ts_ref.

### 2.34 Trim mirror inside the ring's transients
With ts_ref and ts_trim in the ring bench, each ring transient ran five times slower (61 s against 12 s for one 4 us run). The code-10 current now comes from an operating-point deck of its own at four temperatures, and the ring is fed with a straight line through it.

### 2.35 Leakage read as crowbar
An operating point with no ring current left the nodes at mid-rail, so 781 nA of buffer crowbar read as leakage. The stopped ring's nodes start at alternate rails and its current is averaged over 100 to 200 ns.

### 2.36 Mirrors of unequal width
MD at W 8 against stage sources at W 4 gave 434 to 443 nA instead of 500 nA, bowed by 2 % over temperature, because the kit's threshold depends on width. Every mirror device is a repeated unit of one width.

### 2.37 Node creeping to the rail
Without clamps a steered node followed its source's triode tail, still 45 mV from vss 120 ns after its edge at 125 C, so the swing fell from 1.172 V at -40 C to 1.118 V at 125 C. Series clamps hold the node at its rail from its own trip to the next edge, with the switch-gated clamp device at the rail, because next to the node its middle node dumped charge at the edge.

### 2.38 Threshold of the ring's switches
Standard-threshold pfet switches left the pfet source 0.31 V at -40 C and f/iring fell 3 %, so the pfet switch and its copy are low-threshold at L 0.5. Low-threshold clamps leaked 3.2 uA at 125 C, so the clamps stay standard-threshold. pfet_01v8_lvt has no model below L 0.35.

### 2.39 Default tolerances on the steered ring
The steered ring's fast edges moved its mean frequency by 0.46 % when the step limit was halved from 0.4 ns at the default tolerances. A first whole-macro trimmed run at those tolerances read -7.45 C at tt, against 1.81 C at trtol 1. ringchar runs at trtol 1 and reltol 1e-4, where halving the step moves f by at most 0.051 %.

### 2.40 Supply staircase and short reads
A 90 mV VDD step disturbs the reference's mirror gates, and the frequency then recovers with a time constant near 0.8 us after vreg has settled. The supply bench starts each supply from its own operating point. A three-period read at ss_cold, -40 C, doubled the supply figure, so every read spans at least 1 us.

### 2.41 Code read at high resistors
The trimmed bench's first read at code 10 needed four edges between 0.6 and 1.4 us, which failed where code 10 runs near 4 MHz. It spans three periods down to 1.9 MHz, which would ask for a code above 31.

### 2.42 Via pads beside MIM plates
In ts_ldo, notches between via pads and their wires broke metal1 and metal2 spacing, and the pass gate's via3 island sat 0.8 um from Cc's bottom plate, where the MIM rules ask 1.2 and 1.34 um. The joining wires match the via width and the island sits 1.35 um away.

### 2.43 Spare gate pads under minimum area
The generator's spare gate pads on L 0.15 devices (0.067 um2) fall under the 0.083 um2 metal1 minimum. The spare pad is grown by 0.35 um away from the device.

### 2.44 Gate line past its pad
A wire drawn with its half-width added at both ends ran the ring's gate line 0.19 um past its pad onto the source and drain stripes and shorted them. Gate lines are exact rectangles.

### 2.45 MIM bottom-plate strip
With bconnect 0 the kit's MIM generator still draws a metal4 bottom-plate strip along the right edge, and a sideways top-plate lead shorted both plates (vbp to vreg, iring to vss). Leads leave upwards.

### 2.46 Crossing tracks on metal3
With iring below vreg among the ring's lower metal3 tracks, the iring pads that dropped to their track crossed vreg. vreg is the lowest track.

### 2.47 Small node capacitor
The generator clamps a MIM to its 2 um minimum side, while the rule allows 1 um. The node capacitors pass wmin and lmin to the generator.

### 2.48 Wiring on the ring
The first ring floorplan put 12.7 fF of wiring on each node. Moving the node capacitors under the vss rail, keeping node and mid a track apart and moving iring, vbp and the held-on gates onto metal3 tracks brought it to about 8 fF a node. The buffer nets still carry about 15 fF each and the buf4 net, which closes the ring along its 345 um length, 38 fF, so the extracted core runs at 2.83 MHz at tt against 4.83 MHz on the schematic (core configuration, macro bench). The node capacitor must be resized against the extracted layout, or the ring folded to shorten the return.

### 2.49 Regulator still settling in the reads
A whole-macro read starts from the operating point, where the ring draws no switching current. Once the ring runs, vreg dips by about 40 mV on average and recovers with the regulator's time constant of about 0.5 us, and the period follows vreg. At tt and code 11 the 0.8 to 1.8 us window of the mismatch bench reads 0.03 % fast at -40 C, 0.21 % at 85 C and 0.52 % at 125 C against a 3 to 4.5 us window, which turns 1.67 C of trimmed error into 1.93 C (scratch runs of the mismatch deck, 4.5 us, tt and ss_cold). At ss_cold the error is 13.5 C in either window. The window is kept because each settled microsecond costs about 14 s, and its bias makes the figure pessimistic at tt. Starting the reads from a node snapshot of a coarse run (trtol 7, reltol 1e-3) did not help, because the coarse ring runs at another frequency and the regulator settles again from there (0.25 % still to go at 125 C after 0.3 us). The bias was measured again at each corner with the bench's deck and its reads run to 3.5 us (scratch runs of the mismatch deck, no mismatch, every leaf extracted). The error at -40 and 125 C read 5.06 and -1.15 C at tt from 0.8 to 1.8 us, 5.39 and -1.13 C from 1.8 to 2.8 us and 5.52 and -1.03 C from 2.5 to 3.5 us; 16.26 and 3.64, 16.04 and 3.94, 16.27 and 3.80 C at ss_cold; -4.89 and -2.58, -5.00 and -2.32, -5.12 and -2.39 C at ff_hot. These differences mix the bias with the scatter of 1 us reads, and design failure 2.62 measures the bias against a settled start, up to 0.32 C. A read from 2.5 us would add about 90 CPU-minutes to a run already over its budget, so the window is kept and its bias is listed on the pending list.

### 2.50 Ring drift read at the default trtol
At trtol 7 the ringdrift bench's frequency stepped by 2.2 % between -10 and 5 C at ff_hot, while its neighbours moved by 0.05 %, and the drift of 0.0328 %/C was partly that step. At trtol 1 the curve is smooth and reads 0.0334 %/C (ringdrift, ff_hot, schematic ring). The bench now runs at trtol 1 and reads from 1 to 2.5 us, within 0.05 % of a 3 to 5 us read, in 161 s alone at ff_hot.
### 2.51 Metal2 notch at joined pads of two heights
Once the narrow devices moved to the channel edge of their row, facing pads of one net sat at two heights. The joining wire turned at the second pad 0.32 um wide against the 0.38 um via pad, which left a 0.03 um notch (60 met2.2 errors, 12 a stage). Both legs of the join are drawn at the pad width.

### 2.52 Ring bench on the original drawn ring
The original drawn ring ran at 2.85 MHz at code 10, so its 125 C run left fewer than five rising edges in ringchar's window and the bench stopped before the trimmed error (tt, extracted ring). The ring of section 3.5 runs at 3.27 MHz there, which the window holds.

### 2.53 Ring tracks closer than 0.8 um
A track pitch of 0.6 um would have shortened every climb across the ring's channel by 1 um and raised f by 1.7 % (scratch ring deck, tt, extracted ring). The climbs of a pfet pad and of the nfet pad beside it end on adjacent tracks at one x, and their via2 landings came 0.16 um apart on metal3 (110 met3.2 errors). The pitch stays 0.8 um, above the 0.74 um that those landings need.

### 2.54 Start-up settling read the time-step jitter
In the .ci/run of commit a487b50, with the drawn ring, the start-up bench at tt and a 1 us ramp read 19.2 us of settling against the 20 us limit, although the ring was within 0.5 % of its final frequency from 8 us on. Single periods scattered by up to 1 % at the deck's trtol of 7, and one 1 us counter gate near 18 us left the 1 % band. At trtol 1 the same run read 6.85 us but took 305 s alone. The counter gate is now 2 us, which reads 7.66 us at tt and 10.83 us at worst (ss_cold, 1 us ramp) on the waveforms of the .ci/run of commit a487b50, at no cost.

### 2.55 A failing logic bench read as not measured
rtl/tests/run.sh exits non-zero when any test fails. signoff takes a command bench's non-zero exit for a bench that could not run, so with the planted window fault the logic_bench row read "not measured" rather than 20 failures, and a fault that only breaks a run is no catch. The bench now runs as `run.sh --figures`, which exits non-zero only when a test does not compile or does not finish, and the row reads "missed, 20 failures" (signoff sim, logic bench). `make unit` keeps the plain exit status.

### 2.56 Too few ring edges at code 0 and 125 C
The model bench's first ring window, 0.6 to 1.6 us with two periods asked for, held only one period at code 0 and 125 C, where the ring runs at 2.15 MHz, and the bench stopped. The ring runs to 2 us and is read from 1.0 us, where one whole period is enough.

### 2.57 Integer division in the linear solver
fit::solve divided the integer entries of a system typed as integers with Tcl's integer division and returned {2 3 -3} for a system whose answer is {2 3 -1}. The fits of the bench were not affected, since their entries are reals, but its tests caught it. The solver now converts every entry to a real first.

### 2.58 One file name for two reads
The model bench's code-10 read and its read at the picked code both wrote fout_25.txt. The bench read the first file before the second run wrote it, but a rerun of its fit from the files read the wrong one. The code-10 read now writes read10_25.txt.

### 2.59 The model missed the transistors at ss_cold
At ss_cold the model trimmed at 25 and 85 C read 17.54 C off at -40 C where the whole macro read 16.24 C, an agreement of 1.30 C against the specification's 1.0 C (model bench). The quadratic VGS term leaves up to 0.13 % of current between its fit temperatures, and the ring term a / iring + b up to 0.3 % of period, and ss_cold has only about 0.2 %/C of slope at -40 C. The attempts are in section 4. The fourth, fitting VGS and R at the ring's four temperatures (the trim points and the ends of the range), brought the agreement to 0.93 C at ss_cold, 0.66 C at tt and 0.65 C at ff_hot.

### 2.60 Placement after the clock tree on a small core
The first floorplan had a core of 49 x 49 um. Synthesis gave 2111 um2 of cells, 88 % of it, and the detailed placer could not legalise five registers after the tree was built (DPL-0036 in the CTS step of make flow). The core is now 79.12 x 78.88 um, where the routed cells take 42 %.

### 2.61 The current bench with the routed logic
With the routed netlist of ts_testmode (185 cells, about 3000 transistors) beside the macro, the current bench ran past its 6 minutes at tt. A 1 us scratch run of the same deck took 204 s of analysis against 15 s without the logic, with the same 1238 time points: matrix load rose from 10.9 to 118 s and factoring from 2.1 to 51 s. The deck now uses KLU and took 21.5 minutes at tt under sign-off. It reads 11.42 uA, against 11.43 uA with the clock gate alone, because the idle logic only leaks. The logic is reset for the first 0.5 us, because its registers come out of the operating point in any state.

### 2.62 Bias nodes settling after the ring starts
Once the ring runs, the macro's supply current rises from 7.0 to 11.5 uA and the pass gate falls from 1.314 to 1.262 V within the first period. vreg, 24 mV low on average over that period, recovers with a time constant of 0.25 us, and the regulator's other nodes with it (probes of the mismatch deck at code 10, every leaf extracted, tt at 27 C). The slow node is the ring's pfet bias xring.vbp, taken against vreg, which settles with 0.8 us at tt and 0.6 us at ss_cold, -40 C. The vreg dip and the ring's source drains, which leave their static levels once the switches run, disturb it by 0.4 mV through the capacitances to vss and the sources' gate-drain capacitance. Its diode carries 0.50 uA at a gm of 4.3 uS into about 2 pF of gates and MIM (operating point, tt), and at 125 C, where the ring current is lower, the frequency settles more slowly. The time constants fitted to the period averages are listed in the following table. The reference's and the trim mirror's nodes (vbp, vbc, vbn, y and the mirror's cascode nodes) move by less than 10 uV.

| Node | tt, 27 C | ss_cold, -40 C | Disturbance |
|---|---|---|---|
| vreg | 0.25 us | 0.20 us | 24 mV low over the first period, 0.9 mV low when settled |
| xldo.pg | within the first period | within the first period | -53 mV at tt, -26 mV at ss_cold |
| xring.vbp against vreg | 0.8 us | 0.6 us | 0.4 mV at 0.4 us, 0.14 mV high when settled |
| iring | 0.3 to 0.45 us | 0.3 to 0.4 us | 0.2 mV, back to its operating point |
| Period | 0.33 to 0.36 us | 0.5 to 0.7 us | 211.2 ns in the first period, 214.5 ns settled (tt) |

Starting from the running values of vreg, the pass gate, the OTA's two nodes, xring.vbp and iring removed the dip (first period 213.8 ns), with either the bench's kick of node0 or the ring's nodes at alternate rails. vbp still stepped by 0.5 mV in the first period and settled with 0.8 us, and the 0.8 to 1.8 us read stayed 0.07 % fast, against 0.15 % from the operating point (tt, code 10, 27 C). Starting from every node voltage of a running read at the same corner, temperature and code, written by wrnodev, left no drift beyond the scatter of a 1 us read, about 0.04 %, from the first period at every corner and temperature of the following table (benches/studies/ring_start.tcl, at the mismatch bench's picked codes 12, 15 and 9). The ring, regulator and output buffer alone gave 0.02 to 0.05 % at tt. The table gives the bias of the trimmed error at -40 and 125 C against the settled start's 0 to 2 us.

| Corner | Settled error | Node-voltage start, 0 to 1 us | Bench, 0.8 to 1.8 us | 1.5 to 2.5 us | 2.5 to 3.5 us |
|---|---|---|---|---|---|
| tt | +5.27 and -0.96 C | 0.00 and +0.02 C | -0.21 and -0.19 C | +0.09 and -0.17 C | +0.35 and -0.10 C |
| ss_cold | +16.40 and +3.95 C | -0.18 and +0.00 C | -0.14 and -0.32 C | -0.08 and -0.11 C | -0.09 and +0.09 C |
| ff_hot | -4.66 and -2.61 C | -0.04 and +0.05 C | -0.23 and +0.03 C | -0.05 and +0.27 C | -0.04 and -0.12 C |

The bench's read at 125 C is 0.38 to 0.65 % fast and at -40 C 0.02 to 0.05 %, and the 125 C read comes within the 0.04 % scatter only from a start between 2.0 and 2.5 us. From the operating point the trimmed error's bias stays within the reads' own scatter of about 0.2 C from a start at 2.0 us, and a bias under 0.1 C cannot be resolved with 1 us reads. The 0.46 C of design failure 2.49 was partly that scatter, because the 2.5 to 3.5 us read at 25 C stands 0.056 % from the settled start at tt. A start from node voltages needs a settled run at the read's own temperature and code, which no earlier read of the bench provides. The node voltages of the 25 C read, used at 85 and 125 C, left those reads 47 and 73 % fast from 0.8 to 1.8 us, because they also hold the reference's and the trim mirror's gates at their 25 C values (tt, code 12). The drift therefore belongs to the design. A bias leg for xring.vbp at several times the source current would shorten it, and a cascode between each source and its switches would keep the drains' swing off the bias gates.

### 2.63 Idle current read at a code the part never runs at
The current bench drove the code pins at code 10, where the macro read 11.422 uA, but a trimmed typical part runs at the code that it picks at 25 C, code 12 at tt, where the ring's stages carry 30 units of the trim mirror against 28. A case of the design review read 12.14 uA there, with 50 fF on fout. The bench now picks the code as the first insertion does and reads both codes. On its own conditions it read 11.973 uA at code 12 (current bench, tt, every leaf extracted, routed logic), met by 0.027 uA; the review's case stood 0.17 uA above the bench at both codes (11.59 against 11.422 uA at code 10), so the difference lies in conditions that were not found, not in the code.

The macro's current was taken apart at code 12 with an ammeter on each block's supply (scratch deck, tt, 27 C, every leaf extracted, the clock gate and 45 fF on fout, default trtol): 11.969 uA in all, of which the regulator passes 7.929 uA (7.473 uA to the ring, 0.166 uA to the output buffer's vreg side, about 0.29 uA in its OTA), the reference draws 2.185 uA, the trim mirror 1.072 uA (iring and its base) and the output buffer 0.748 uA from vdd (0.45 uA of it is 50 fF at 1.8 V and 5 MHz). Of the reference's current, the M3 branch carries Iref (1.0 uA), the M1 branch another 1.0 uA, the vbc and gbias legs 77 and 74 nA and the start-up pull-up 34 nA. Only M1's current density matters, because it sets VGS1, so the M1 branch now carries Iref / 2 through 5 M1 units, with 14 units of M4 and M4C against 28 of M3 and M3C. The branch is a half-scale copy of M3's, and Iref is unchanged to seven digits from -40 to 125 C at tt and ff (scratch refop decks, schematic). With M4C left at 28 units, the leakage of its drains on y moved Iref by 0.13 % at 125 C. The macro now reads 11.484 uA at code 12 and 10.927 uA at code 10 (current bench, tt, every leaf extracted, routed logic).

### 2.64 A failed layout script kept the old GDS
The first run of the redrawn ts_ref stopped on an unset variable, but make reported success, because the rule checked only that build/layout/ts_ref.gds existed, and the old file was still there. LVS then compared the new schematic with the old layout. The rule now deletes the GDS before Magic runs.

## 3. Open concerns

### 3.1 Curvature of the frequency
The first ring's period behaved as a/I + b, with b = 32.6 ns at tt, 47.0 ns at ss_cold and 30.9 ns at ff_hot against a period near 200 ns, so f was compressed at cold, where the current is high. The stage forms of the plan were compared on the ring bench ringchar (schematic, the first three rows at default tolerances, so their frequencies carry up to 0.5 % of step error). The table gives the ring's own trimmed error against a current falling 0.38 %/C.

| Form | Corner | b at 25 C (ns) | d | b slope (ps/C) | b bow (ns) | Charge share (%) | Ring current (uA) | Trimmed error (C) |
|---|---|---|---|---|---|---|---|---|
| First ring | tt | 28.1 | 0.139 | 31.9 | 1.31 | 18.0 | 3.35 | 4.12 |
| First ring | ss_cold | 38.7 | 0.156 | -28.1 | 1.77 | 15.8 | 2.27 | 15.24 |
| First ring | ff_hot | 24.8 | 0.154 | 29.7 | 1.01 | 19.1 | 5.60 | 0.94 |
| Source at rail, switch at node | tt | -1.5 | -0.009 | -114.8 | 1.17 | 32.9 | 4.31 | 23.4 |
| Steered, drains dumped to the rails | tt | -0.2 | -0.001 | -23.4 | 0.16 | 26.0 | 5.23 | 12.1 |
| Starved first inverters | tt | 25.3 | 0.111 | -40.9 | 0.71 | 16.7 | 2.32 | 4.27 |
| Steered, drains pre-set, clamps (kept) | tt | 7.44 | 0.036 | 4.2 | 0.89 | 14.2 | 6.25 | 2.03 |
| Steered, drains pre-set, clamps (kept) | ss_cold | 11.4 | 0.046 | -15.3 | 0.84 | 13.5 | 4.75 | 11.18 |
| Steered, drains pre-set, clamps (kept) | ff_hot | 5.73 | 0.033 | 25.5 | 1.23 | 14.3 | 9.23 | 5.28 |

The source at its rail gave back charge when its switch closed, the steered form with dumped drains jumped from the rail to the switch's VSG at every edge, and the starved inverters left the stage's charge problem in place. The kept form meets d and, at tt, b's slope, but misses the bow (0.84 to 1.23 ns against 0.25 ns) and the charge share (13.5 to 14.3 % against 5 %). Its leakage at 125 C is 830 nA at tt and 3.63 uA at ff_hot, 27.7 % of the ring current there.

On the whole macro with no mismatch, with the code picked from a read at code 10 and 25 C, the trimmed bench reads 1.81 C at tt, 13.70 C at ss_cold and 7.46 C at ff_hot (worst at -40 C, trimmed bench, ring schematic, other blocks extracted), against 3.19, 18.63 and 1.37 C for the first ring. At ss_cold the first buffer inverter switches near threshold at -40 C, so its delay grows at cold. At ff_hot the low-threshold devices' leakage lowers f at the hot end. The trim output's own slope in the macro is -0.29 %/C rather than the -0.38 %/C of the plan, so ringchar now follows the fitted slope of the trim output.

### 3.2 Ring current and bias headroom
The steered ring draws 6.25 uA from vreg at tt (ringchar), because every pfet source conducts all the time and each nfet source's dump half the time, and the macro's idle current is 10.29 uA against the 12 uA limit (current bench, tt). A 1.25 times larger stage current took the macro to 12.27 uA, so the node cannot be made mostly MIM by raising the current.

### 3.3 Frequency against ring current
With the first ring the period behaved as a/I plus about 28 ns, so f at 2 uA was 12 % below twice f at 1 uA. The steered ring gives 9.31 MHz at 2 uA against 4.82 MHz at 1 uA (ringchar, tt), 3.5 % below twice, so the trim steps are nearly equal in frequency.

### 3.4 Mismatch of the ring
With the first ring the untrimmed frequency sigma was 7.2 % of the mean in 30 samples at tt, set by its small sources and switches, against 0.57 % for iout / Iref and 0.17 % for Iref. The steered ring's units of 64 to 128 um2 bring it to 1.72 % in 10 samples at tt (mismatch bench, schematic ring). Its bias-leg devices run in moderate inversion near 0.7 to 1 % each rather than the planned 0.35 %, because the 0.75 V limit on the input diode at ss_cold rules out a 0.3 V overdrive.

### 3.5 Drawn ring
The drawn ring keeps the schematic's devices, stage currents and column of bias legs. Three changes to the wiring brought the whole extracted core from 2.85 MHz to 4.67 MHz at code 10 (macro bench, tt). The 2.85 MHz was read from the bench's waveform, because its 1 us window held only two rising edges. Narrow devices sit at the channel edge of their row instead of its centre, which shortened every gate line and climb across the channel by about 4 um. The rail clamp stands ahead of the switch, so the previous stage's buffer output ends before the node and mid begin, and the clamp's middle nets take tracks of their own, beside ndump and above pdrain. The last buffer output is drawn only over stages 4 and 0 and joined on metal4 above the vreg rail, so it no longer runs beside every other buffer output. The node MIM is removed from both views.

The wiring capacitance of stage 2 on the extracted ring is given in the following table, before and after, in fF.

| Net | Before | After | Main change |
|---|---|---|---|
| node | 7.9 | 4.6 | MIM lead gone; vss 4.0 to 1.75, vreg 1.35 to 0.90 |
| mid | 7.5 | 5.9 | Shorter gate lines |
| Buffer output (buf0 to buf3) | 15.5 | 11.5 | 3.0 to buf4 removed; 0.59 to the next node now 0.11 |
| buf4 | 37.8 | 29.0 | Metal4 return |
| pdrain, ndrain | 5.4, 3.7 | 5.2, 4.2 | Track to the switch one column longer |
| pdump, ndump | 2.7, 3.4 | 2.2, 2.6 | Shorter climbs |
| clamp_p, clamp_n | 0.7, 0.7 | 2.6, 2.7 | On tracks across the switch column |

The schematic node held the 1.8 um MIM (7.6 fF) and about 11 fF of devices, near 18.6 fF. The original drawn node held 26.5 fF, and the new one holds about 15.6 fF. The node is left 3 fF under the schematic's because the rest of the drawn wiring adds fixed delay (b of 11.8 ns against 7.4 ns on the schematic ring), and even the smallest MIM, 1 um a side, took the ring to 4.02 MHz (scratch ring deck, tt, extracted ring).

The drawn ring's figures at code 10 are given in the following table (ringchar, extracted ring). On the schematic ring the same bench gives a trimmed error of 2.18 C at tt and 13.4 C at ss_cold.

| Corner | Layout | f at 25 C (MHz) | b at 25 C (ns) | d | b slope (ps/C) | b bow (ns) | Charge share (%) | Trimmed error (C) |
|---|---|---|---|---|---|---|---|---|
| tt | Before | 2.85 | 18.1 | 0.052 | | | | none, see 2.52 |
| tt | MIM removed, clamp after the switch | 4.73 | 12.2 | 0.057 | -12.2 | 0.74 | 22.4 | 6.15 |
| tt | Kept | 4.69 | 11.8 | 0.055 | -13.4 | 0.67 | 15.1 | 5.35 |
| ss_cold | Kept | 4.27 | 16.7 | 0.071 | -16.1 | 0.31 | 19.8 | 17.09 |
| ff_hot | Kept | 5.19 | 8.79 | 0.046 | 5.9 | 0.89 | 9.8 | 3.41 |

Moving the clamp ahead of the switch cut the previous buffer's coupling to the node from 0.45 to 0.11 fF and the charge share from 22.4 to 15.1 %. The drawn ring meets the frequency window but is a worse thermometer than its schematic at tt and ss_cold. b has grown by 4.4 ns and its slope with temperature has turned negative and tripled in size. mid's wiring alone was worth 3.3 ns of b (scratch ring deck at 1 and 2 uA, tt, extracted ring before the clamp move, with mid's wiring removed), so mid is the next net to shorten. The node is now mostly device capacitance, which moves with temperature (a rises from 199 to 210 fC over -40 to 125 C at tt). ringchar's bias-leg probe named the schematic's instance xmb, which the extracted netlist does not have, so the bench stopped after its figures. It now finds that nfet by its terminals.

### 3.6 Detector forms

The review of the drawn ring traced most of its error to the inverter that reads each node, whose two thresholds add to more than vreg at ss, -40 C (design review, DR15 to DR28). ringchar now prints the figures that explain its trimmed error at -40, 25, 85 and 125 C: the node voltage at the detector's midway crossing on rising and falling nodes (the detector's own output and the stage output buf1), the share of the stage source's charge that reaches the node before its trip, the source's current against iring, the charge to the trip, the bows of those three against their own 25 and 85 C chord in degrees, the response times, the slew of every stage-1 net against the node's ramp at -40 C, the overdrive of each device that reads the node, and the current from vreg. On the present drawn ring at tt (ringchar, extracted ring) the first inverter's window is 71 mV at -40 C and 37 mV at 25 C, the share bows by +10.3 C and the charge to the trip by -6.9 C at -40 C, and their sum with the ratio's bow is +4.0 C, against the ring's own +5.35 C.

The bench's figures were checked at half its time step on the same ring (0.2 ns against 0.4 ns, scratch rerun of ringchar's deck, tt, extracted ring). The trimmed error moved from +5.35 to +5.43 C at -40 C and from -1.33 to -1.47 C at 125 C, f at 25 C by 0.008 %, the first inverter's window by 0.2 and 0.7 mV at -40 and 25 C, the share at 25 C by 0.1 point and the summed bows at -40 C from +3.99 to +4.03 C. The share's and the charge's own bows moved by 0.8 C each in opposite directions, because each is a small difference of integrals over the ramp, so only their sum is read as a figure.

Seven detector forms were built as study netlists on the switched stage of the review (sources behind rail-side switches, a MIM node and held-on switch copies in the bias legs), with an estimated wiring of 5 fF on each node, 4 fF on each other net and 15 fF on the ring's return, and measured on ringchar with the schematic ring. The results are given in the following table, trimmed errors at -40 and 125 C.

| Form | Detector | tt (C) | ss_cold (C) | ff_hot (C) | f at 25 C, tt (MHz) | Ring current, tt (uA) | Window at -40 C, tt | Slowest edge against the node, ss, -40 C | Leakage at ff_hot, 125 C | Start from zero state |
|---|---|---|---|---|---|---|---|---|---|---|
| Present, steered | Low-threshold inverter | -1.77, -4.30 | not run | not run | 9.02 | 7.45 | 68 mV (first inverter) | 3.6 (pdump1, tt) | 9.7 % at tt | yes |
| A | One nfet against a pfet load, switched extra load of ratio 1 | +0.27, +0.14 | +1.55, +0.75 | -1.35, -1.23 | 4.92 | 5.71 | 506 mV (buf), 388 mV (det) | 3.3 (det rising) | 1.92 uA, 27.9 % | yes, both orders |
| B | nfet pair against 0.9 V from a res_xhigh_po divider, regenerative load, 0.5 uA tail | +32.7, +16.7 | +24.7, +17.2 | not run | 2.72 | 4.56 | 1.20 V, the whole rail | 1.5 (pair load) | not run | late, about 6 us |
| A2 | As A, with sources pulsed from the ramp's start to the trip, node keepers, a detector load of about three stage currents gated off while the node is high, and a pull-up on det released before the next ramp | +0.51, -5.39 | +8.77, +1.44 | -24.3, -8.68 | 5.07 | 5.49 | 257 mV (buf), 180 mV (det) | 8.6 (det) | 2.55 uA, 29.7 % | yes at tt and ss_cold, iring after vreg only |
| C | nfet pair against a shared replica level of 0.82 to 0.91 V, its 2 x iring tail and load switched on from the previous stage's edge until it decides, a keeper and a lead current of an eighth of the tail | -3.16, -0.78 | -2.11, -0.17 | -4.41, +0.38 | 4.62 | 6.72 | 378 mV (out1) | 5.5 (da) | 9.58 uA, 56 % | not settled by 4 us at ss_cold |
| D | A common-source nfet for rising nodes and a common-gate nfet of the same size for falling nodes, gate at a replica stack of two, loads gated by phase, tristate output | +9.21, +1.88 | +22.4, +4.44 | not run | 4.78 | 4.44 | 453 mV (buf, 27 C, scratch) | 2.4 (common-gate drain) | contention when stopped | slow, several us |
| A3 | As A, with an extra load of one iring on det, on from the falling ramp's start until the decision | +1.41, +0.43 | +3.14, +1.15 | -0.51, -0.88 | 5.38 | 6.37 | 354 mV (buf), 261 mV (det) | 5.5 (det rising) | 1.93 uA, 25.3 % | yes, both orders |
| G | As A, with node clamps gated by det, each in series with a phase switch gated by the stage input | +0.24, -0.15 | +1.54, +0.71 | -1.71, -1.98 | 4.78 | 5.73 | 620 mV (buf), 409 mV (det) | 2.2 (clamp middle net), 3.2 (det rising) | 2.08 uA, 30.1 % | yes, both orders, within 3.1 us at ss_cold |

The present ring's row is its schematic as it stood before its estimated wiring was added, with no node MIM, so it runs at 9 MHz. Form B's detector decides only after the node has reached its rail, because each of its three internal nets is charged by a 0.5 to 1 uA tail through 6 to 12 fF, and its input pair has 0.03 V of overdrive at ss, -40 C. A tail of 1 uA narrowed its window to 0.83 V at 7.4 uA of ring current, so a form with continuous tails cannot afford fast edges. Form A's rising trip is fast, because the nfet turns on with the node, but on a falling node the nfet turns off and det is then charged by the 1 uA load alone, so the node runs 0.2 to 0.3 V past its static trip, where the nfet's overdrive is -0.18 V. Its window hardly moves with the regeneration ratio (0.47 to 0.57 V for ratios of 0.5 to 2) and shrinks with the load current. Its spread between corners, +1.29 C at ss_cold and -1.61 C at ff_hot against tt, is twice the 0.8 C allowed. At ff_hot with iring absent, vbp rises to vreg and the low-threshold sources leak, and a low node drifts up to 0.34 V. Form A2 pulsed its sources and gated its detector, and read worse everywhere: its stage-to-bias current ratio moved from 1.09 to 1.20 over temperature at tt, because its bias devices were stacks of short units, and its falling response grew from 2.7 to 4.8 ns with temperature. Its first attempt at sources of 10 to 11 um2 lost 16 to 25 fC from the node at every ramp start into the opposite source's channel, which re-forms whenever the node returns to its rail, so a rail-side switch and sources sized for mismatch conflict unless the sources' terminals stop swinging. Form C's gated pair meets the overdrive rule (0.23 and 0.17 V at ss, -40 C) and its output out1 slews at 21 times the node, but the pair still takes 3 to 5 ns to decide at 2 x iring, and its internal node da is a 5.5 times ramp; its window drifts by 10 to 25 mV over temperature, which is its 2 to 4 C.

The window at the stage output (the node voltage at buf1's midway crossing, rising minus falling) and the deciding device's overdrive at its trips are given in the following table. Forms A to D were run with the bench as it stood before it printed the bows and the windows at 85 and 125 C, so their windows come from scratch transients at the bench's tolerances, and their bows were not measured. A2 ran on the present bench, whose bows put -2.3 C at -40 C on its ratio.

| Form | tt, -40 C (mV) | tt, 25 C (mV) | ss, -40 C (mV) | ss, 25 C (mV) | Overdrive at ss, -40 C, rising and falling trip (V) |
|---|---|---|---|---|---|
| A | 506 | 502 | 506 | 503 | +0.327, -0.179 |
| A2 | 257 | 276 | 239 | 236 | +0.230, -0.008 |
| B | 1196 | 1176 | 1198 | 1193 | +0.030 at the level |
| C | 378 | 368 | 371 | 357 | +0.23, +0.17 |
| D | not run | 453 at 27 C | 592 | 495 | -0.10 at the static trip |
| A3 | 354 | 347 | 361 | 351 | +0.328, -0.032 |
| G | 620 | 641 | 602 | 614 | +0.336, -0.264 |

Form D's replica needs two stacked Vgs, 1.45 V at ss, -40 C for a W 0.42 L 1 nfet_01v8_lvt with 0.1 V of overdrive at 1 uA, which vreg cannot hold, so its detectors ran at 0.25 uA below threshold (-0.10 V of overdrive), and their output overshoot fell from 592 to about 400 mV of node voltage over -40 to 125 C at ss_cold. Its common-gate device discharges its output through the node, which caps that edge near the stage current and left 63 to 74 % of the falling charge on the node, and its W 4 detectors put about 64 fF of devices on a node of 22 fF of MIM and wiring.

Form G snapped the node to its rail once det moved, which overdrives the detector but cannot speed det's rise on a falling node, because the detector nfet is already off there and det is still charged by the load alone (0.12 V/ns with or without the clamp). Form A was rerun on the present bench at the three corners beside it, and the bows carry its corner spread. Of A's +1.29 C at ss_cold against tt, +0.95 C is the bow of the ratio of the pfet stage source to iring, and of its -1.61 C at ff_hot, -1.76 C; the share and the charge together move by 0.15 C or less. The pfet source's ratio to iring climbs from 1.94 to 2.22 over -40 to 125 C at tt and from 1.99 to 2.35 at ff_hot, while the nfet's stays flat. The pfet bias diode's drain sits at its own gate voltage, which falls as the temperature rises, while the stage sources' drains follow the node's ramp, so channel-length modulation is the likely cause, not yet tested. Form A3 confirmed it: its gated load narrowed the window to 261 mV at det and sped det's rise to 5.5 times the node, but the ratio's bow moved by less than 0.1 C, while the falling ramp's charge, whose bow had partly cancelled the ratio's slope, shrank with the window, so the trimmed error grew with the load (1.41, 3.14 and -0.51 C with one iring, 2.72, 5.45 and +0.43 C with two). That term belongs to the stage and its bias leg, not to the detector, and needs the diode's drain held where the sources' drains sit during the ramp, or cascoded sources.

A layout of form A's first cut was drawn on a branch outside main to learn its wiring (DRC and LVS clean, in the core too, Magic and KLayout). Its node carried 6.8 fF of wiring against the 5 fF estimate, but each buffer output, which gates ten switches, carried 16.2 fF against 4 fF, and the return from stage 4 to stage 0 carried 38.2 fF against 15 fF (signoff extract). A form's wiring estimate must therefore count its switch gates' fan-out.

Form A's netlist is kept as benches/studies/ring_form_a.spice; the other forms' netlists were not kept. No form meets the ring's own trimmed error at every corner with its corner spread. Form A, the best, holds 0.27 C at tt but spreads by +1.29 and -1.61 C, and its falling-node detection is a current-limited edge. Every form measured so far pays for a fast decision with a continuous or gated current of several uA against a window that moves with temperature, and the forms built on form A's stage carry its pfet ratio bow, so the next attempt starts at the stage's bias leg. The ring is left as it is, with its row pending.

### 3.7 Crossing corners

`make corners` was run on commit 88f00e6 with the present drawn ring, outside CI, at the four crossings of signoff/crossings/ (every leaf extracted; ringchar on the extracted ring). The figures are given in the following table. The ring's own trimmed error misses 1.5 C at every crossing, as it does at the sign-off corners, and most at the slow corners, where its first inverter's window at -40 C grows to 130 and 210 mV. make corners exits non-zero on these misses.

| Crossing | Ring alone at -40 and 125 C (C) | First inverter's window at -40 and 25 C (mV) | Bows summed at -40 C (C) | Leakage share at 125 C | ring_drift (%/C) | Phase margin (deg) | Macro, no mismatch (C) |
|---|---|---|---|---|---|---|---|
| sf_cold (sf, 1.62 V, -40 C, R and C low) | +11.18, +2.23 | 130, 64 | +6.6 | 0.7 % | 0.0129 | 60.3 | 9.76 |
| fs_hot (fs, 1.98 V, 125 C, high) | -2.54, -3.80 | 41, 31 | -4.7 | 43.2 % | 0.0211 | 68.2 | 3.74 |
| ff_cold (ff, 1.98 V, -40 C, high) | -4.33, -3.51 | 24, 21 | -5.5 | 27.7 % | 0.0304 | 62.9 | 3.69 |
| ss_hot (ss, 1.98 V, 125 C, low) | +17.28, +3.97 | 210, 94 | +12.2 | 1.7 % | 0.0196 | 63.1 | 16.31 |

The reference's headroom held at every crossing (y_headroom 0.69 V at least, at sf_cold). ring_drift misses its 0.03 %/C at ff_cold (0.0304 %/C), as at ff_hot.

## 4. Attempts on rows not met

Each attempt on a row that is still unmet is recorded here, with its figure.

| Row | Attempt | What was tried | Figure after it |
|---|---|---|---|
| mismatch_trim_error | 1 | Reference curvature: M1 from 32 units of W 5 L 2 to 10 units of W 5 L 2.8 | With no mismatch, 2.60 C at tt, 18.5 C at ss_cold, 3.48 C at ff_hot (trimmed bench); unmet |
| mismatch_trim_error | 2 | Ring fixed delay: eight variants of switch, buffer, source and node capacitor sizes (section 3.1) | b no lower than 19.9 ns at tt, and the ring's own trimmed error worse in every variant, so none was kept; unmet |
| trimmed_error_nominal, mismatch_trim_error, ring_trim_error | 3 | New ring stage: three forms of the plan and two variants of the steered form compared on ringchar, the steered form with pre-set drains and clamps kept (section 3.1) | 1.81 C at tt, 13.70 C at ss_cold, 7.46 C at ff_hot (trimmed, no mismatch); ring alone 2.03, 11.18 and 5.28 C; unmet |
| trimmed_error_nominal | 4 | Seven resizings of the steered ring: wider first inverter, lighter second inverter, smaller or larger node MIM, higher stage current, standard-threshold or longer MRP and MSP | Best within the current limit 10.27 C worst (ff_hot), but ring_drift rose to 0.039 %/C at tt, so the kept ring is that of attempt 3; a standard-threshold MRP alone read 0.26 C at ss_cold but -19.6 C at ff_hot; unmet |
| ring_trim_error, trimmed_error_nominal | 5 | Drawn ring wiring shortened and the node MIM removed (section 3.5) | Ring alone 5.35 C at tt on the extracted ring, against 2.18 C on the schematic ring; whole macro 4.93 C at tt with every leaf extracted (mismatch bench, no mismatch); unmet |
| ring_trim_error | 6 | Seven detector forms on a switched stage with a MIM node, on the schematic with estimated wiring (section 3.6) | Best form A: +0.27 C at tt, +1.55 C at ss_cold, -1.35 C at ff_hot, outside the 0.8 C spread and with a falling-node edge of 3.3 times the node's ramp; the drawn ring is unchanged at 5.35 C at tt; unmet |
| ring_drift | 3 | First ring against the steered ring (section 3.1) | The first ring met it with 0.022 %/C but read 18.6 C of trimmed error at ss_cold, so the steered ring was kept with 0.0328 %/C at ff_hot; unmet |
| ring_drift | 4 | Seven resizings of the steered ring (the row above for trimmed_error_nominal) | 0.039 %/C at tt in the best for trimmed error; unmet |
| ring_drift | 5 | Bench at trtol 1 (design failure 2.50), then the drawn ring with shorter wiring and no node MIM | 0.0334 %/C on the schematic ring, 0.0310 %/C on the drawn ring at ff_hot (0.0263 at tt); unmet |
| model_fit_residual | 1 | Ring fitted at codes 0, 10 and 31 | 1.44 C at tt; unmet |
| model_fit_residual | 2 | Ring fitted at codes 4, 10 and 17, which bound the codes that the trim picks | 0.87 C at tt, 1.27 C at ss_cold, 0.59 C at ff_hot; the period bends 0.07 % away from a line in 1 / iring within those codes at every temperature, and b is not quadratic in temperature; unmet |
| model_fit_residual | 3 | Fit on the relative error of each period | 0.87, 1.29 and 0.61 C; unmet |
| model_fit_residual | 4 | Reference fitted at the ring's four temperatures (model_agreement, attempt 4), which moves the ring's currents | 0.88, 1.30 and 0.60 C; unmet |
| model_agreement | 1 | Model as planned, ring at codes 4, 10 and 17, whole macro read from 0.8 to 1.8 us | 0.53 C at tt, 1.29 C at ss_cold, 0.88 C at ff_hot; unmet |
| model_agreement | 2 | Whole macro read from 1.8 to 2.8 us, after the regulator has settled | 0.53, 1.30 and 0.84 C; unmet |
| model_agreement | 3 | Ring fit on the relative error of each period | 0.62, 1.001 and 0.70 C; unmet by 0.001 C |
| model_agreement | 4 | Reference fitted at the ring's four temperatures, -40, 25, 85 and 125 C, rather than six, so that VGS is held at the trim points and the ends of the range, where the two-point trim reads it | 0.66 C at tt, 0.93 C at ss_cold, 0.65 C at ff_hot; met. The model's trimmed error moved by at most 0.08 C, and VGS now misses by up to 0.16 % at -10 and 55 C |
| trim_error | - | The model follows the whole macro, so its trimmed error is the macro's own curvature, and the attempts on the circuit are those on trimmed_error_nominal above | 5.32 C at tt, 17.08 C at ss_cold, 3.91 C at ff_hot (model bench, attempt 4 of model_agreement); unmet |

## 5. Bench times

The run of `.ci/run` on a clean clone of commit addf525, on 8 cores, took 60.0 minutes and 317.3 CPU-minutes of user time, against 32.6 minutes and 201.3 CPU-minutes for commit c4222cd before the model, the flow, the routed logic and the two new faults. The macro's configuration took 2246 s for its rows and 917 s for its three faults. The wall time of each bench of the macro's configuration, summed over its runs, is given in the following table (benches/times.tcl), beside that of c4222cd. The runs shared the machine eight at a time, so a bench's mean moves with what ran beside it.

| Bench | Runs | Mean s | Total s | Total s in c4222cd |
|---|---|---|---|---|
| mismatch | 33 | 214 | 7064 | 4982 |
| startup | 6 | 302 | 1812 | 1505 |
| model | 3 | 578 | 1734 | - |
| supply | 3 | 483 | 1449 | 1159 |
| tempco | 3 | 453 | 1360 | 1139 |
| testmode | 3 | 322 | 967 | 709 |
| current | 1 | 795 | 795 | 152 |
| ringdrift | 3 | 138 | 415 | 305 |
| fcode | 3 | 121 | 362 | 297 |
| refstart | 6 | 54 | 322 | 266 |
| regloop | 3 | 105 | 314 | 278 |
| flow | 1 | 127 | 127 | - |
| macro | 1 | 49 | 49 | 36 |
| logic | 1 | 10 | 10 | 9 |
| refop | 3 | 3 | 8 | 6 |

The benches sum to 16,788 s, 279.8 CPU-minutes, before the faults. The model bench took 7 to 9 minutes a corner alone (model bench, signoff sim), against the plan's 3 to 4, because its five whole-macro reads at the picked code each run 2.8 us so that the regulator has settled (design failure 2.49), and its fault reruns it at every corner. The current bench carries the routed logic's 3000 transistors (design failure 2.61).

In the run of commit a487b50 the macro's configuration also ran ringchar at its three corners, in 725 s, on the same extracted ring as the drawn ring's own configuration (770 s), and the whole run took 219.6 CPU-minutes. The macro's configuration no longer runs it. The run before, of commit f046b5a with the ring from its schematic, summed to about 13,500 s of benches, with the trimmed bench at 6371 s and the mismatch bench at 1212 s, which the mismatch bench now replaces.

The `.ci/run` of commit cdf434d on a clean clone, with no other work on the machine, took 50 minutes on 8 cores and exited 0 (SIGNOFF OPEN for the macro and the ring, PASS for the other blocks and the core). Its bench times, as benches/times.tcl printed them, were mismatch 4941 s (33 runs), startup 1143 s, model 1106 s, supply 921 s, tempco 819 s, ringchar 620 s (ring configuration), testmode 618 s, current 592 s, ringdrift 288 s, fcode 247 s, regloop 231 s, refstart 227 s, flow 125 s, macro 29 and 22 s (macro and core), logic 12 s and under 10 s for each block bench, 11,961 s or 199.4 CPU-minutes before the faults. The faults' reruns and the layout checks are not in that sum, and the user time of the whole run was not measured, so the budget is not shown met. ringchar's new figures added no simulation (207 s a corner against about 257 s in the run of a487b50).

The `.ci/run` of commit 4b0e4d0 on a clean clone took 100.9 minutes and 524.8 CPU-minutes of user time on 8 cores, and exited 2. The blocks and the core passed as before and ts_ring stayed open on its pending row, but in the macro's configuration tempco, supply and model timed out at tt, testmode at tt and refstart at ff_hot with its 1 ms ramp, and the fault ldo_pair_flavour then had no base value of model_agreement to be caught against. The machine ran the same decks two to three times slower than in the run of cdf434d: macro 64 s against 29 s, ringchar 494 s a corner against 207 s, mismatch 360 s a sample against 150 s. A 2 us whole-macro deck (scratch, tt, code 12) took 47 s alone on the idle machine after that run, against about 28 s at the 14 s a microsecond of section 5.1, and 50 s with the earlier extracted ts_ref, so the redrawn reference did not cause it. The bench times, with the timed-out runs at their time-outs, summed to 26,985 s (449.8 CPU-minutes): mismatch 11,868 s, startup 3155 s, supply 2600 s, tempco 2570 s, model 2353 s, current 1420 s with its two decks at once, testmode 918 s, fcode 571 s, ringdrift 522 s, regloop 506 s, flow 271 s, refstart 140 s, macro 64 s, logic 21 s and refop 6 s. The macro's configuration now sets patience = 3, which triples every time-out. Run alone afterwards at tt with `signoff sim` (four or six runs at a time on the same machine), model, tempco and supply ended in 11.4 minutes, testmode in 11.3 minutes with a count error of 0.068 counts, and refstart at ff_hot in 4.4 minutes; the model bench read model_agreement 0.829 C at tt, against 0.664 C in the run of addf525, with trim_error 5.323 C and model_fit_residual 0.879 C as before, and its whole macro read 5.60 C at -40 C. A model run at tt on the reference before this change, started to tell whether that 0.17 C comes from it, timed out at its 15 minutes and gave nothing. The rows that figures of that run gave are the same as those of the benches run alone: idle_current 11.484 uA at code 12, trimmed_error_nominal 4.90, 16.41 and 4.57 C, mismatch_trim_error 2.59 to 6.95 C over 30 samples, ring_drift 0.0310 %/C at ff_hot.

### 5.1 Attempts on the CPU budget

The bench times that the .ci/run of commit fb6db7f printed sum to 11,795 s, 196.6 CPU-minutes, within the budget of 200, but those of bef0aaa, with the same benches, sum to 218.8, with 204.1 CPU-minutes of user time for the whole run including layout, checks and unit tests. The trim's 163 s a sample is still five times its share of about 30 s, and the total moves by about 10 % from run to run on this machine. A whole-macro read costs about 14 s of one core for each simulated microsecond at tt (scratch run of the mismatch deck at 125 C, KLU, one thread). Of its 13.5 s of analysis, 10.1 s is device evaluation, where the reference's and the trim mirror's unit arrays hold 426 of the 580 transistors, 112 of them dummies, and each time point takes about six Newton iterations with a quarter of the points rejected. Each read needs about 1 us for the regulator to settle (design failure 2.49), so a sample's five reads cannot come near 30 s.

| Attempt | What was tried | Result |
|---|---|---|
| 1 | Shorter windows, trtol 1 only in the reads, KLU in the whole-macro decks, 40 mV loop steps (commits up to cb23475) | About 225 CPU-minutes on 8 cores, trimmed bench 193 s a sample under load |
| 2 | Solver settings on a 1 us read at tt (scratch) | KLU 8 % faster, kept. Device bypass 16 % faster but read 5.75 against 5.04 MHz. Gear integration 30 % slower. trtol 7 with a 4 ns limit gave periods from 240 to 277 ns against 287 ns |
| 3 | One mismatch bench whose read at code 10 and 25 C is both the sample's untrimmed frequency and its code pick, replacing the separate 1.7 us mismatch read, with KLU and trtol 1 throughout | 166 s a sample alone at tt with the ring from its schematic (mismatch bench, tt, no samples), of which 14 s loads the netlist twice; 219.6 CPU-minutes for the whole .ci/run of a487b50 with every leaf extracted, and 201.3 for that of c4222cd once ringchar ran only in the ring's own configuration |
| 4 | The picked code reaches the drivers through the gains of their controlled sources, set by alter, where alterparam and reset had parsed the netlist a second time | One netlist parse a run instead of two, and the same figures to the last digit (mismatch bench, tt, no samples). The .ci/run of 7d97303 still took 221.7 CPU-minutes, because every bench ran about 10 % slower than in the run of c4222cd, so the total moves by about 20 CPU-minutes from run to run on this machine |
| 5 | Current bench over ten ring periods from 2.5 us, one ts_trim in the model's mirror deck with its codes set by alter, and reads of the model bench's code pick stopped at 1.8 us | Current bench 13.2 minutes alone against about 21.5, mirror deck 9 s against 65 s of netlist parsing; the whole .ci/run of addf525 still took 317.3 CPU-minutes with the model, the flow, the routed logic and four faults |

## 6. Test-mode logic through the flow

ts_testmode is taken through the stock ORFS flow on sky130hd by `make flow`, which runs flow/run.sh with flow/config.mk and flow/ts_testmode.sdc in build/flow. The flow bench runs the same script in its own folder. Synthesis reads flow/ts_clkgate.v in place of rtl/ts_clkgate.sv, so that both clock gates are the kit's sky130_fd_sc_hd__dlclkp_1 while Icarus keeps the behavioural gate. Setup and hold are repaired once after the clock tree, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners together, with a hold margin of 0.1 ns. `make flow` also writes flow/ts_testmode.spice, the routed netlist as kit cells without taps and fill, which the current bench loads fout with.

The run of the flow bench (`signoff sim signoff/yuctsense.toml flow`, one core) gave the figures in the following table.

| Item | Value |
|---|---|
| Die | 90 x 90 um |
| Core | 79.12 x 78.88 um, 29 rows of unithd |
| Cells | 185: 43 registers, 2 clock gates, 15 clock buffers, 6 repair buffers, 119 others; 77 taps and 575 fill cells besides |
| Cell area | 2631 um2, 42 % of the core |
| Worst setup slack | 14.06 ns (slow corner) |
| Worst hold slack | 0.20 ns (fast corner) |
| Violations | none (routing, antenna, slew, capacitance and fanout) |
| Run time | 121 s of ORFS on one core |
| Idle current of the macro with this netlist | 11.484 uA at tt at the picked code 12, 10.927 uA at code 10 (current bench, extracted leaves, `signoff sim signoff/yuctsense.toml current --corner tt`, commit e36dd63) |
