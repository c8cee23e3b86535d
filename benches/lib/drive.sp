* drive.sp  Reference and code drivers of the macro benches
* ------------------------------------------------------------------------------

* The code pins follow the supply through 1 kohm, so a code bit is a real
* driver at every supply step. vref comes through the chip's 10 kohm.
.subckt ts_drive vdd vrefsrc vref code0 code1 code2 code3 code4 params: code=10
rref  vrefsrc vref 10k
bbit0 bit0 0 v = v(vdd) * {code - 2 * floor(code / 2)}
bbit1 bit1 0 v = v(vdd) * {floor(code / 2) - 2 * floor(code / 4)}
bbit2 bit2 0 v = v(vdd) * {floor(code / 4) - 2 * floor(code / 8)}
bbit3 bit3 0 v = v(vdd) * {floor(code / 8) - 2 * floor(code / 16)}
bbit4 bit4 0 v = v(vdd) * {floor(code / 16) - 2 * floor(code / 32)}
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k
rbit4 bit4 code4 1k
.ends ts_drive

* fout drives the clock pin of the test-mode clock gate, held closed, and
* the rest of the 50 fF that the pin may carry.
.subckt ts_load vdd fout
xgate fout 0 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
cload fout 0 45f
.ends ts_load
