* modelref.sp  Reference voltage and resistor over temperature and supply
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and reference
vsupply vdd 0 {vdd}
xref    vdd 0 vbp vbc vbn ts_ref

cwire_vbp vbp 0 20f
cwire_vbc vbc 0 20f
cwire_vbn vbn 0 30f

* Guesses from the typical corner, which spare the operating point its gmin
* stepping at each temperature.
.nodeset v(vbp)={vdd - 0.85} v(vbc)={vdd - 1.10} v(vbn)=0.375

* ---------------------------------------------------------------- resistor probe
* Twelve segments of the reference's own resistor, held at its VGS, give
* R(T) without a probe inside the reference.
eprobe probe 0 vbn 0 1
vprobe probe r0 0
xr1  r0  r1  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr2  r1  r2  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr3  r2  r3  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr4  r3  r4  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr5  r4  r5  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr6  r5  r6  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr7  r6  r7  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr8  r7  r8  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr9  r8  r9  0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr10 r9  r10 0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr11 r10 r11 0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1
xr12 r11 0   0 sky130_fd_pr__res_high_po W=0.69 L=65.3 mult=1

.control
save v(vbn) i(vprobe)
foreach temperature -40 -10 25 55 85 125
  option temp=$temperature
  op
  let resistance = v(vbn) / i(vprobe)
  wrdata vgs_{$temperature}.txt v(vbn)
  wrdata res_{$temperature}.txt resistance
  destroy all
end

option temp=25
foreach supply 1.62 1.8 1.98
  alter vsupply dc = $supply
  op
  wrdata vgs_supply_{$supply}.txt v(vbn)
  destroy all
end
.endc
