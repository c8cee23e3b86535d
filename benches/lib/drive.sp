* drive.sp  Reference and code drivers of the macro benches
* ------------------------------------------------------------------------------

* The code pins follow the supply through 1 kohm, so a code bit is a real
* driver at every supply step. vref comes through the chip's 10 kohm.
.subckt ts_drive vdd vrefsrc vref code0 code1 code2 code3 code4 params: code=10
rref  vrefsrc vref 10k
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
ebit0 level0 0 vdd 0 {bit0}
ebit1 level1 0 vdd 0 {bit1}
ebit2 level2 0 vdd 0 {bit2}
ebit3 level3 0 vdd 0 {bit3}
ebit4 level4 0 vdd 0 {bit4}
rbit0 level0 code0 1k
rbit1 level1 code1 1k
rbit2 level2 code2 1k
rbit3 level3 code3 1k
rbit4 level4 code4 1k
.ends ts_drive

* fout drives the clock pin of the test-mode clock gate, held closed, and
* the rest of the 50 fF that the pin may carry.
.subckt ts_load vdd fout
xgate fout 0 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
cload fout 0 45f
.ends ts_load
