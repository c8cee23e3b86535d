* trimop.sp  Code-10 trim output into the ring's input level
* ------------------------------------------------------------------------------

.include lib/drive.sp

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- reference and trim mirror
* The trim output sinks into 0.6 V, about where the ring's input diode sits.
xref  vdd 0 vbp vbc vbn                                  ts_ref
xtrim vdd 0 vbp vbc code0 code1 code2 code3 code4 trim_out ts_trim
vtrim trim_out 0 0.6

cwire_vbp vbp 0 8f
cwire_vbc vbc 0 8f

.control
foreach temperature -40 25 85 125
  option temp=$temperature
  op
  let trim = i(vtrim)
  wrdata code10_{$temperature}.txt trim
  destroy all
end
.endc
