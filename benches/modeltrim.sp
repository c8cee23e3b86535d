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

* ---------------------------------------------------------------- mirror and sink
* The output sinks into 0.6 V, about where the ring's input diode sits.
xdrive vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10
xtrim  vdd 0 vbp vbc code0 code1 code2 code3 code4 out ts_trim
vsink  out 0 0.6

* The code goes to the drivers' gains, since a second ts_trim costs far more
* to parse than an operating point (7 copies took 65 s, one took 3 s). The
* bench writes a run a code below: the five gains, an operating point at
* 25 C and its output.
.control
option temp=25
* codes

alter @e.xdrive.ebit0[gain] = 0
alter @e.xdrive.ebit1[gain] = 1
alter @e.xdrive.ebit2[gain] = 0
alter @e.xdrive.ebit3[gain] = 1
alter @e.xdrive.ebit4[gain] = 0
foreach temperature -40 -10 25 55 85 125
  option temp=$temperature
  op
  wrdata code10_{$temperature}.txt i(vsink)
  destroy all
end

option temp=25
foreach supply 1.62 1.8 1.98
  alter vsupply dc = $supply
  op
  wrdata code10_supply_{$supply}.txt i(vsink)
  destroy all
end
.endc
