# yuctsense

yuctsense is the on-die temperature sensor of a 1.8 V SKY130 microcontroller. It is a temperature-to-frequency hard macro with a production test mode. A threshold-referenced current falls with temperature, a five-bit mirror scales it by the frequency code, and it starves a buffered ring oscillator on a rail regulated to the chip's 1.2 V reference. The output fout runs near 5 MHz at 25 C and falls by 0.27 %/C on average from -40 to 125 C at tt (tempco bench of the run in section 3, schematic). In production test a small counter measures fout over a window of the tester clock and shifts the count out on tdo, and the microcontroller turns counts into degrees with two trim words.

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

The figures below come from `.ci/run` on a clean clone of commit f9c3f32, which ran `signoff run signoff/yuctsense.toml` at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low). Every analog figure is from the schematic with estimated wire loads, because the core is not drawn yet. No figure comes from the model, which is not built yet. The worst corner is given for each row.

| Row | Limit | Worst | Unit | Where | View | Status |
|---|---|---|---|---|---|---|
| frequency_typical | 4.5 to 5.5 | 4.909 | MHz | tt | schematic | met |
| frequency_code | at most 3 | 1.517 | % | tt, 25 C | schematic | met |
| slope | at least 0.1 | 0.137 | %/C | ss_cold | schematic | met on the schematic |
| supply_error | at most 3 | 1.778 | C | ss_cold | schematic | met on the schematic |
| settle | at most 20 | 8.49 | us | ss_cold, 1 us ramp | schematic | met |
| count | at most 1 | 0.414 | counts | ss_cold | schematic with the RTL | met |
| idle_current | at most 12 | 7.669 | uA | tt | schematic | met |
| regulator_phase_margin | at least 45 | 69.5 | deg | ff_hot | schematic | met |
| reference_startup | at most 20 | 7.66 | us | ss_cold, 1 us ramp | schematic | met |
| logic_bench | at most 0 | 0 | failures | Icarus | RTL | met |
| logic_reset | at most 0 | 0 | outputs | Icarus | RTL | met |
| frequency_sigma (stretch) | at most 0.03 | 0.069 | sigma/mean | tt, 30 samples | schematic | missed |
| ring_drift | at most 0.03 | 0.0221 | %/C | ff_hot | schematic | met |
| ref_y_headroom | at least 0.3 | 0.598 | V | ss_cold | schematic | met |
| ref_z_minus_x | at least 0.1 | 0.146 | V | ss_cold | schematic | met |
| mismatch_trim_error | at most 2.5 | 10.45 | C | tt, sample 6 of 30 | schematic | missed, pending |
| trim_error, trim_error_0_70, model_agreement | | | C | | model | not built |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | flow | not built |

The rows ring_drift, ref_y_headroom, ref_z_minus_x and mismatch_trim_error are the project's own, from the design review. The macro meets its main function and every stability and start-up row at all three corners. Its error after a two-point trim does not meet 2.5 C yet: with no mismatch the trimmed bench, run alone at each corner, reads 2.6 C at tt and 18.5 C at ss_cold at -40 C (schematic), because the ring's fixed delay compresses the frequency at cold. The design notes (section 3) give the analysis, and signoff/pending lists every row and part still open. The logic bench drives fring from fixed-frequency sources in Icarus, because the real-number model is not built yet.

## 4. Setting up and running

The project needs the machine's EDA tools on PATH: ngspice 45 with XSPICE and vlnggen, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, tclsh 8.6, and the SKY130 kit under PDK_ROOT (sky130A). It also needs `signoff`, the sign-off command of this workplace, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make check` | The test command: unit tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make netlist` | xschem leaf cells to build/cells/*.spice |
| `make layout` | Every cell's Magic script to build/layout/CELL.gds, the core last |
| `make drc lvs pex` | DRC, LVS and extraction of every drawn cell and of the core through signoff |
| `make tb CORNER=tt VDD=1.8 TEMP=27` | The whole macro at one condition in ngspice, printing its frequency |
| `make testmode CORNER=ff` | The whole macro with ts_testmode in d_cosim through Verilator |
| `make unit` | tcltest cases of the measurements and the code search, and the Icarus tests of ts_testmode |
| `signoff sim signoff/yuctsense.toml BENCH --corner tt` | One bench at one corner while designing |
| `make corners` | ringdrift, refop, regloop and trimmed at the four crossing corners of signoff/crossings/, outside CI, with the table in build/corners/table.md |

`make tb` loads the kit's own corner section for CORNER (tt, ss, ff, sf or fs) with nominal resistors and capacitors. The sign-off corners of signoff/yuctsense.limits.toml also move the passives. CI runs `.ci/run`, which installs its packages, checks that the tools are present and runs `make check`.

## 5. Repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| layout/ | one Magic script a cell, and yuctsense.tcl, which places and wires the core |
| spice/ | yuctsense.spice, the top level |
| benches/ | ngspice decks, their post scripts and the measurement library |
| rtl/ | ts_testmode.sv, its clock gate and its Icarus tests |
| trim/ | the frequency code search in Tcl, with its tcltest cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest cases of the measurements, with their inputs in tests/cases/ |
| doc/ | design review, design notes, the layout plot and its script in doc/plots/ |
