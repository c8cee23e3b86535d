# yuctsense

yuctsense is the on-die temperature sensor of a 1.8 V SKY130 microcontroller. It is a temperature-to-frequency hard macro with a production test mode. A threshold-referenced current falls with temperature, a five-bit mirror scales it by the frequency code, and it starves a buffered ring oscillator on a rail regulated to the chip's 1.2 V reference. The output fout runs near 5 MHz at 25 C and falls with temperature, by at least 0.146 %/C at ss_cold (tempco bench of the run in section 3). In production test a small counter measures fout over a window of the tester clock and shifts the count out on tdo, and the microcontroller turns counts into degrees with two trim words.

## 1. Block diagram

The signal path is shown below. Every analog block is an xschem leaf cell under cells/ with a Magic script under layout/ that draws it, and the top level is spice/yuctsense.spice. Each ring stage has a pfet and an nfet current source that conduct all the time. A switch steers each source onto the stage's node or into the far rail, a clamp holds the node at its rail until the next edge, and a two-inverter buffer reads the node and drives the next stage.

```
 vdd ──┬──────────────┬────────────────────────┬──────────────────┐
       │              │                        │                  │
  ┌────┴─────┐ vbp  ┌─┴────────┐ iring  ┌──────┴─────┐ ring  ┌────┴──────┐
  │ ts_ref   ├─────►│ ts_trim  ├───────►│ ts_ring    ├──────►│ ts_outbuf ├──► fout
  │ VGS1 / R │ vbc  │ 18+code  │        │ 5 steered  │       │ Schmitt,  │
  │ start-up │      │ units    │        │ stages and │       │ shifter   │
  └────┬─────┘      └────▲─────┘        │ buffers    │       └───────────┘
       │ vbn             │ code[4:0]    └─────▲──────┘
       │          ┌──────┴──────┐             │ vreg 1.2 V
       └─────────►│ ts_ldo      ├─────────────┘
 vref ───────────►│ OTA, pass   │
                  └─────────────┘
 fout ──► ts_testmode (clock gate, window of 16 clk_ref, 20-bit count) ──► tdo
```

## 2. Pins

The macro's pins are listed in the following table. The analog core is the subcircuit yuctsense, and the logic is the module ts_testmode.

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | Macro supply and ground |
| vref | input | 1.2 V | Chip reference, a gate input, driven through 10 kohm |
| code0 to code4 | input | VDD logic | Frequency code, binary, code0 the LSB, nominal 10 |
| fout | output | VDD logic | Temperature frequency, load up to 50 fF |
| clk_ref | input | VDD logic | Tester clock, 4 MHz at most |
| rst_n | input | VDD logic | Asynchronous reset of the logic, active low |
| test_en | input | VDD logic | A rising edge starts one measurement |
| tdo | output | VDD logic | Start bit 1, then count[19:0] MSB first, one bit a clk_ref cycle, low when idle |

## 3. Results

The figures below, except idle_current, come from `.ci/run` on a clean clone of commit addf525, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low). Every leaf of the macro runs from its extracted layout, with the hand-written top level around them, and the model rows come from the real-number model fitted at each corner to block benches on those leaves. The run ended in SIGNOFF OPEN for the macro and the ring, with every failure on the pending list, and SIGNOFF PASS for the other blocks and the core, and all four planted faults were caught. The worst corner is given for each row. The datasheet, doc/datasheet.md, gives the characteristics over the corners from the same run, with their plots.

| Row | Limit | Worst | Unit | Where | View | Status |
|---|---|---|---|---|---|---|
| trim_error | at most 2.5 | 17.08 | C | ss_cold (5.32 at tt, 3.91 at ff_hot) | model | missed, pending |
| trim_error_0_70 (stretch) | at most 1 | 4.00 | C | ss_cold (0.98 at tt, 1.30 at ff_hot) | model | missed |
| model_agreement | at most 1 | 0.933 | C | ss_cold (0.664 at tt) | model against extracted leaves | met |
| frequency_typical | 4.5 to 5.5 | 4.669 | MHz | tt | extracted leaves | met |
| frequency_code | at most 3 | 0.762 | % | ff_hot, 25 C | extracted leaves | met |
| slope | at least 0.1 | 0.146 | %/C | ss_cold | extracted leaves | met |
| supply_error | at most 3 | 0.668 | C | tt | extracted leaves | met |
| settle | at most 20 | 10.83 | us | ss_cold, 1 us ramp | extracted leaves | met |
| count | at most 1 | 0.505 | counts | ff_hot | extracted leaves with the RTL | met |
| idle_current | at most 12 | 11.48 | uA | tt, code 12, 50 fF on fout | extracted leaves with the routed logic | met |
| regulator_phase_margin | at least 45 | 52.3 | deg | ss_cold | extracted leaves | met |
| reference_startup | at most 20 | 8.52 | us | ss_cold, 1 us ramp | extracted leaves | met |
| logic_bench, logic_reset | at most 0 | 0, 0 | failures, outputs | Icarus | RTL around the model | met |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0, at least 0, at most 0 | 14.06, 0.20, 0 | ns, ns, violations | slow and fast | routed ts_testmode | met |
| frequency_sigma (stretch) | at most 0.03 | 0.0247 | sigma/mean | tt, 30 samples | extracted leaves | met |
| ring_drift | at most 0.03 | 0.0310 | %/C | ff_hot (0.0263 at tt) | extracted ring | missed, pending |
| ref_y_headroom | at least 0.3 | 0.598 | V | ss_cold | extracted | met |
| ref_z_minus_x | at least 0.1 | 0.146 | V | ss_cold | extracted | met |
| model_fit_residual | at most 0.2 | 1.30 | C | ss_cold (0.88 at tt) | model | missed, pending |
| trimmed_error_nominal | at most 2.5 | 16.30 | C | ss_cold, -40 C (4.93 at tt, 4.68 at ff_hot) | extracted leaves | missed, pending |
| mismatch_trim_error | at most 2.5 | 7.11 | C | tt, worst of 30 samples | extracted leaves | missed, pending |

The idle_current row comes from the current bench of the `.ci/run` of commit 4b0e4d0, after the reference's M1 branch was halved (10.93 uA at code 10, and code 12 is the code that the typical part picks at 25 C). That run's other figures are not used here, because four benches of the macro timed out at tt on a machine that ran two to three times slower than before (design notes, section 5).

signoff's own table marks the macro's figures "on the schematic", although each leaf ran from its extracted layout, as the run folders' netlists show. The view column above, and the datasheet's tables, are read from those netlists. The start-up bench reads the frequency through a 2 us counter gate, because single periods scatter by up to 1 % with the time step, and a 1 us gate read 19.21 us at tt in the run of commit a487b50 (design notes, design failure 2.54).

The planted faults and the rows that caught them in the same run are listed in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| ldo_cc_shorted | ts_ldo's Miller capacitor on vreg instead of the pass gate | regulator_phase_margin |
| ldo_pair_flavour | ts_ldo's reference-side input drawn as a standard-threshold nfet | model_agreement |
| window_one_long | the window of ts_testmode one clk_ref cycle long | logic_bench |
| trim_vbp_via | the via2 from the trim mirror's vbp gate buses to their trunk left out of the layout | LVS of ts_trim |

Each drawn block has a configuration of its own, with DRC, LVS and one row on the extracted block, in the same run. They are listed in the following table.

| Block | Row | Worst | Where | DRC, LVS | Area um2 |
|---|---|---|---|---|---|
| ts_ref | ref_y_headroom at least 0.3 V | 0.598 V | ss_cold | pass | 12,909 |
| ts_trim | trim_ratio, code 31 over code 0 against 49/18, at most 1 % | 0.006 % | ff_hot | pass, planted layout fault caught | 8,179 |
| ts_ldo | ldo_phase_margin at least 45 deg | 56.1 deg | tt | pass | 5,171 |
| ts_outbuf | outbuf_duty at most 5 % | 1.61 % | ss_cold | pass | 394 |
| ts_ring | ring_trim_error at most 1.5 C | 17.09 C (5.35 at tt, 3.41 at ff_hot) | ss_cold | pass | 9,019 |
| core (yuctsense) | core_frequency 4.5 to 5.5 MHz at tt | 4.666 MHz | tt | pass | 58,691 |

The rows from ring_drift on are the project's own, from the design review, and so are the block rows. The steered ring meets the frequency window once drawn, but its wiring raised its fixed delay from 7.4 to 11.8 ns at tt, and with no room for a node capacitor its node is mostly device capacitance. The trimmed error therefore misses at every corner on the extracted core, where the ring's schematic had met it at tt (2.15 C), and it misses most at ss_cold, where the ring's buffer delay grows at -40 C. The attempts are recorded in the design notes, sections 3 and 4. signoff/pending lists every row and part still open. The layout of the core is shown in doc/yuctsense-layout.png, drawn by doc/plots/layout_png.py.

## 4. Setting up and running

The project needs the machine's EDA tools on PATH: ngspice 45 with XSPICE and vlnggen, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, tclsh 8.6, and the SKY130 kit under PDK_ROOT (sky130A). It also needs `signoff`, the sign-off command of this workplace, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make check` | The test command: unit tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make netlist` | xschem leaf cells to build/cells/*.spice |
| `make layout` | Every cell's Magic script to build/layout/CELL.gds, the core last |
| `make drc lvs pex` | DRC, LVS and extraction of every drawn cell and of the core through signoff |
| `make tb CORNER=tt VDD=1.8 TEMP=27` | The whole macro at one condition in ngspice, printing its frequency and the view it ran: the drawn leaves' extracted netlists, or their schematics with VIEW=schematic |
| `make testmode CORNER=ff` | The whole macro with ts_testmode in d_cosim through Verilator |
| `make unit` | tcltest cases of the measurements, the code search and the trim words, and the Icarus tests of ts_testmode |
| `make model CORNER=tt` | The model bench at one sign-off corner (tt, ss_cold or ff_hot): fits the real-number model to the block benches, trims it and compares it with the whole macro, then prints the coefficients beside the trim error |
| `make trim READS="read25.txt read85.txt"` | The trim words G and O of a part from its two test-mode reads, failing on a bad read |
| `signoff sim signoff/yuctsense.toml BENCH --corner tt` | One bench at one corner while designing |
| `make corners` | ringdrift, refop, regloop and mismatch (with no samples), and the ring's own bench ringchar, at the four crossing corners of signoff/crossings/, outside CI, with the table in build/corners/table.md |

Each test-mode read is a text file of `key value` lines, as the tester writes it. Every key must be given exactly once, a `#` starts a comment, and any other line fails the trim. The keys are listed in the following table.

| Key | Value |
|---|---|
| temperature_c | Temperature of the insertion in C, decimal |
| code | Frequency code of the read, 0 to 31 |
| window_us | Count window in us (16 clk_ref periods) |
| count | Count of the tdo frame, 1 to 1048574 |

Both reads must use the same code and window and lie at least 20 C apart, and the count must fall with temperature. The microcontroller computes T = (G N + O) / 2^16 in C with a 64-bit product, where N is a count at the same code and window. With the reads committed in tests/cases/, make trim prints the following.

```
$ make trim READS="tests/cases/read25.txt tests/cases/read85.txt"
G          -4369
O       23535828
slope  -0.066666 C per count
```

`make model` prints every figure of the model bench, the fitted coefficients first, and ends with signoff's verdict on the model's rows. It exits non-zero while trim_error misses its limit. A run at tt on commit addf525 printed the following, among its other lines.

```
$ make model CORNER=tt
v0_v = 3.776466e-01
r1_ppm_per_c = 4.964873e+02
km = 9.991636e-01
a_fc = 2.017193e+02
b_ns = 1.301514e+01
sv_pct_per_v = 5.945285e-02
fit_residual_c = 8.760993e-01
code = 1.200000e+01
trim_error_c = 5.323120e+00
trim_error_0_70_c = 9.844971e-01
agreement_c = 6.640015e-01
row trim_error, missed on the schematic: 5.32312 C (at most 2.5) at tt
row model_agreement, met on the schematic: 0.6640015 C (at most 1) at tt
```

`make tb` loads the kit's own corner section for CORNER (tt, ss, ff, sf or fs) with nominal resistors and capacitors. The sign-off corners of signoff/yuctsense.limits.toml also move the passives. It runs the drawn leaves from their extracted layout, as sign-off does, and prints the view on its first line. The ring's schematic carries an estimated wiring taken from its extracted layout, so with VIEW=schematic the macro reads 4.75 MHz at tt against 4.67 MHz extracted (make tb, commit b34ade3). The LVS netlists in build/lvs/ leave that wiring out. CI runs `.ci/run`, which installs its packages, checks that the tools are present and runs `make check`.

## 5. Repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| layout/ | one Magic script a cell, and yuctsense.tcl, which places and wires the core |
| spice/ | yuctsense.spice, the top level |
| benches/ | ngspice decks, their post scripts and the measurement library |
| rtl/ | ts_testmode.sv, its clock gate and its Icarus tests |
| model/ | yuctsense.sv, the real-number model, its read testbench reads.sv, and fit.tcl, the least-squares fits of its coefficients |
| trim/ | the frequency code search and the trim words in Tcl, with their tcltest cases |
| flow/ | the ORFS settings, SDC and script of ts_testmode, and its routed netlist as SPICE |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest cases of the measurements, with their inputs and the trim's reads in tests/cases/ |
| doc/ | datasheet, design review, design notes, the datasheet's plots and their scripts in doc/plots/, and tables.tcl, which writes the datasheet's tables from a sign-off run |
