# yuctsense datasheet

## 1. Description

yuctsense is the on-die temperature sensor of a 1.8 V SKY130 microcontroller. It is a temperature-to-frequency hard macro. A threshold-referenced current, VGS of a low-threshold nfet over a res_high_po resistor, falls with temperature. A five-bit binary-weighted pfet mirror scales it by the frequency code and starves a five-stage steered ring oscillator, which runs on a 1.2 V rail regulated from the chip's reference. A Schmitt output buffer shifts the ring to VDD, so fout runs near 5 MHz at 25 C and falls by 0.30 %/C on average at tt (tempco bench of the run named in section 5). The frequency follows the current, not VDD.

In production test a small counter, ts_testmode, counts fout over a window of the tester clock and shifts the count out on tdo. Two reads, at 25 and 85 C, give the trim words G and O, and the microcontroller turns any later count into degrees.

The signal path is shown below.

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

The pins of the analog core (subcircuit yuctsense) and of the test-mode logic (module ts_testmode) are listed in the following table.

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

## 3. Operating conditions

The macro is specified under the conditions in the following table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference vref, through 10 kohm | | 1.20 | | V |
| Load on fout | | | 50 | fF |
| Tester clock clk_ref in test mode | | | 4 | MHz |

The characteristics of section 5 are given at three corners: tt (typical devices, 1.8 V, 27 C), ss_cold (slow devices, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (fast devices, 1.98 V, 125 C, resistors and capacitors low). Benches that sweep temperature or supply do so inside the corner's process.

## 4. Trim and test mode

### 4.1 Measurement

A rising edge of test_en, synchronised to clk_ref, opens a window of 16 clk_ref cycles, and the counter counts rising edges of fout while the window is open. The count saturates at all ones. Once the close has returned to the clk_ref domain, tdo carries a start bit and then the 20-bit count, MSB first, one bit for each clk_ref cycle, launched on the rising edge, so the tester samples it on the falling edge. A ring that has stopped gives a frame of all ones, 32 clk_ref cycles after the window. With test_en low the clock gate on fout is closed. A 1.6 MHz tester clock gives a 10 us window, and 16 kHz gives the 1 ms production window, about 5000 counts at 25 C.

### 4.2 Two-insertion trim

At the first insertion the part is read at code 10 and 25 C, and the code is set to round(28 f_nom / f - 18), with f_nom = 5.00 MHz. A code outside 0 to 31 fails the part. A second read at that code checks it, and the better of the code and its neighbour toward the nominal is kept. The reads at 25 and 85 C are both taken at that code. `make trim` turns them into the words G and O, and the microcontroller computes the temperature from a count N at the same code and window as

T = (G N + O) / 2^16 (degrees C, G and O signed 32-bit, 64-bit product)

A read that is missing, garbled, all ones or zero, or taken at another code or window fails the trim, and so do two reads less than 20 C apart or a count that does not fall with temperature. No words are written then. G is rounded first and O is rounded at the colder read, so T is exact there to 2^-17 C. One count of the 1 ms window is worth about 0.067 C for the committed reads of section 4.3 (5012 and 4112 counts).

### 4.3 Read format

Each read is a text file of `key value` lines, as the tester writes it. Every key is given exactly once, `#` starts a comment, and any other line fails the trim. The keys are listed in the following table.

| Key | Value |
|---|---|
| temperature_c | Temperature of the insertion in C, decimal |
| code | Frequency code of the read, 0 to 31 |
| window_us | Count window in us (16 clk_ref periods) |
| count | Count of the tdo frame, 1 to 1048574 |

The read at 25 C in tests/cases/ follows, with the output of the trim for it and its partner at 85 C.

```
# first insertion, 25 C
temperature_c 25.0
code          12
window_us     1000
count         5012
```

```
$ make trim READS="tests/cases/read25.txt tests/cases/read85.txt"
G          -4369
O       23535828
slope  -0.066666 C per count
```

## 5. Characteristics

Every figure in this section, except the supply current of section 5.3, comes from the sign-off run of commit addf525 (.ci/run on a clean clone), and the tables were generated from that run by doc/tables.tcl. Min and max are taken over the three corners, and typ is the tt value. The source column names the view that was simulated. "Extracted leaves" means that every analog leaf cell ran from its extracted layout, with the hand-written top level around them. The model rows come from the real-number model, whose coefficients are fitted at each corner to block benches on the extracted leaves.

### 5.1 Frequency and slope

The untrimmed error is the code-10 read at 25 C of each corner set against that of the typical part, in degrees of the typical part's mean slope. The frequency characteristics are listed in the following table.

<!-- table frequency: generated by doc/tables.tcl -->
| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency, untrimmed | code 10, 25 C | 4.275 | 4.694 | 5.212 | MHz | extracted leaves |
| Untrimmed error | code 10, 25 C, against the typical part | -29.43 | 0 | 36.37 | C | extracted leaves |
| Frequency code | picked at 25 C | 9 | 12 | 15 |  | extracted leaves |
| Frequency, code set | 25 C | 4.962 | 5.007 | 5.038 | MHz | extracted leaves |
| Error from 5.00 MHz, code set | 25 C | 0.148 | 0.148 | 0.762 | % | extracted leaves |
| Frequency sigma over mean | code 10, 25 C, 30 mismatch samples | - | 2.473 | - | % | extracted leaves, tt |
| Slope, least magnitude | -40 to 125 C, code 10 | 0.146 | 0.219 | 0.279 | %/C | extracted leaves |
| Slope, mean | -40 to 125 C, code 10 | -0.318 | -0.303 | -0.259 | %/C | extracted leaves |
<!-- end of table frequency -->

### 5.2 Trimmed error

Each part is trimmed at 25 and 85 C at the code it picks at 25 C. The model rows read the model from -40 to 125 C at 1.62, 1.8 and 1.98 V, trimmed at the corner's supply. The whole-macro rows read the transistors at -40 and 125 C. The trimmed error is listed in the following table.

<!-- table trimmed: generated by doc/tables.tcl -->
| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Trimmed error | -40 to 125 C, 1.62 to 1.98 V | 3.913 | 5.323 | 17.08 | C | model, fitted to extracted leaves |
| Trimmed error | 0 to 70 C, 1.62 to 1.98 V | 0.984 | 0.984 | 4.001 | C | model, fitted to extracted leaves |
| Trimmed error, whole macro | -40 and 125 C, corner supply | 4.676 | 4.932 | 16.30 | C | extracted leaves |
| Trimmed error, whole macro | -40 and 125 C, 30 mismatch samples at tt | 2.535 | - | 7.112 | C | extracted leaves |
| Model against transistors | -40, 27 and 125 C, same trim | 0.654 | 0.664 | 0.933 | C | model against extracted leaves |
| Model ring fit residual | codes 4, 10 and 17, -40 to 125 C | 0.603 | 0.876 | 1.300 | C | model, fitted to extracted leaves |
<!-- end of table trimmed -->

### 5.3 Supply, settling, count and current

The remaining electrical characteristics are listed in the following table. Its supply-current row is the current bench's read in the `.ci/run` of commit 4b0e4d0, at the code that the typical part picks at 25 C; that run's other rows are not used, because four benches of the macro timed out at tt.

<!-- table operation: generated by doc/tables.tcl -->
| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply error | 1.62 to 1.98 V, -40 to 125 C | 0.194 | 0.668 | 0.668 | C | extracted leaves |
| Settling to 1 % | from zero state, 1 us ramp | 7.655 | 7.655 | 10.83 | us | extracted leaves |
| Settling to 1 % | from zero state, 20 us ramp | 7.022 | 7.022 | 9.515 | us | extracted leaves |
| Reference start-up | 1 us ramp | 4.810 | 5.108 | 8.516 | us | extracted leaves |
| Regulator phase margin | ring as load | 52.26 | 62.41 | 62.41 | deg | extracted leaves |
| Count error | 10 us window, against the simulated frequency | 0.121 | 0.121 | 0.505 | counts | extracted leaves with the RTL |
| Supply current | logic idle, 1.8 V, 27 C, code 12 (picked at tt), 50 fF on fout | - | 11.48 | - | uA | extracted leaves with the routed logic, tt |
<!-- end of table operation -->

### 5.4 Area

The area of each drawn cell and of the core, from the sign-off run's layout reports, is given in the following table.

<!-- table area: generated by doc/tables.tcl -->
| Cell | Area (um2) |
|---|---|
| ts_ref | 12909 |
| ts_trim | 8179 |
| ts_ldo | 5171 |
| ts_ring | 9019 |
| ts_outbuf | 394 |
| yuctsense (core, bounding box) | 58691 |
<!-- end of table area -->

## 6. Typical curves

The frequency at code 10 against temperature at the three corners, from the tempco bench of the same run, is plotted in yuctsense-frequency.png.

![Frequency against temperature](yuctsense-frequency.png)

The error after the trim at 25 and 85 C against temperature, for the model at the corner's supply and for the whole macro on transistors at -40, 27 and 125 C, both from the model bench of the same run, is plotted in yuctsense-trimmed-error.png.

![Trimmed error against temperature](yuctsense-trimmed-error.png)

The drawn core is shown in yuctsense-layout.png.

![Layout of the core](yuctsense-layout.png)

Both curve plots are drawn by doc/plots/curves.py from the run folders, and the layout by doc/plots/layout_png.py.

## 7. Limitations

The trimmed error misses the specification's 2.5 C from -40 to 125 C at every corner, worst at -40 C at ss_cold. The drawn ring's fixed delay is 12 to 13 ns at tt and grows at cold, so it compresses the frequency where the current is high, and a two-point trim leaves that curvature. The model and the whole macro agree on it within 0.93 C at every corner, so the model's trimmed error is the circuit's own. The error from 0 to 70 C is near 1 C at tt and ff_hot and 4 C at ss_cold. The model's ring term, a / iring + b with quadratic temperature terms, leaves a period error of 0.6 to 1.3 C in degrees between codes 4 and 17, more than the 0.2 C that the design review set for its fit. These rows stay open in signoff/pending with the attempts recorded in the design notes.
