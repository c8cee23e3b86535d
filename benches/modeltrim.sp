* modeltrim.sp  Trim mirror output against code, temperature and supply
* ------------------------------------------------------------------------------

.include lib/drive.sp

* ---------------------------------------------------------------- supplies and reference
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xref    vdd 0 vbp vbc vbn ts_ref

cwire_vbp vbp 0 20f
cwire_vbc vbc 0 20f
cwire_vbn vbn 0 30f

* Guesses from the typical corner, which spare the operating point its gmin
* stepping at each temperature.
.nodeset v(vbp)={vdd - 0.85} v(vbc)={vdd - 1.10} v(vbn)=0.375

* ---------------------------------------------------------------- one mirror a code
* Each output sinks into 0.6 V, about where the ring's input diode sits. The
* mirrors share vbp and vbc, which carry no DC current into a gate.
xdrive0  vdd vrefsrc vref0  c0_0  c0_1  c0_2  c0_3  c0_4  ts_drive code=0
xdrive5  vdd vrefsrc vref5  c5_0  c5_1  c5_2  c5_3  c5_4  ts_drive code=5
xdrive10 vdd vrefsrc vref10 c10_0 c10_1 c10_2 c10_3 c10_4 ts_drive code=10
xdrive15 vdd vrefsrc vref15 c15_0 c15_1 c15_2 c15_3 c15_4 ts_drive code=15
xdrive20 vdd vrefsrc vref20 c20_0 c20_1 c20_2 c20_3 c20_4 ts_drive code=20
xdrive26 vdd vrefsrc vref26 c26_0 c26_1 c26_2 c26_3 c26_4 ts_drive code=26
xdrive31 vdd vrefsrc vref31 c31_0 c31_1 c31_2 c31_3 c31_4 ts_drive code=31

xtrim0  vdd 0 vbp vbc c0_0  c0_1  c0_2  c0_3  c0_4  out0  ts_trim
xtrim5  vdd 0 vbp vbc c5_0  c5_1  c5_2  c5_3  c5_4  out5  ts_trim
xtrim10 vdd 0 vbp vbc c10_0 c10_1 c10_2 c10_3 c10_4 out10 ts_trim
xtrim15 vdd 0 vbp vbc c15_0 c15_1 c15_2 c15_3 c15_4 out15 ts_trim
xtrim20 vdd 0 vbp vbc c20_0 c20_1 c20_2 c20_3 c20_4 out20 ts_trim
xtrim26 vdd 0 vbp vbc c26_0 c26_1 c26_2 c26_3 c26_4 out26 ts_trim
xtrim31 vdd 0 vbp vbc c31_0 c31_1 c31_2 c31_3 c31_4 out31 ts_trim

vsink0  out0  0 0.6
vsink5  out5  0 0.6
vsink10 out10 0 0.6
vsink15 out15 0 0.6
vsink20 out20 0 0.6
vsink26 out26 0 0.6
vsink31 out31 0 0.6

.control
foreach temperature -40 -10 25 55 85 125
  option temp=$temperature
  op
  wrdata code10_{$temperature}.txt i(vsink10)
  if $temperature = 25
    wrdata code0_25.txt  i(vsink0)
    wrdata code5_25.txt  i(vsink5)
    wrdata code15_25.txt i(vsink15)
    wrdata code20_25.txt i(vsink20)
    wrdata code26_25.txt i(vsink26)
    wrdata code31_25.txt i(vsink31)
  end
  destroy all
end

option temp=25
foreach supply 1.62 1.8 1.98
  alter vsupply dc = $supply
  op
  wrdata code10_supply_{$supply}.txt i(vsink10)
  destroy all
end
.endc
