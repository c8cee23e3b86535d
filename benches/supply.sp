* supply.sp  Frequency at five supplies and three temperatures
* ------------------------------------------------------------------------------

.include lib/drive.sp
.include ../spice/yuctsense.spice
.include lib/nodeset.sp

* ---------------------------------------------------------------- supplies and drivers
vsupply vdd     0 {vdd}
vrefsrc vrefsrc 0 {vref}
xdrive  vdd vrefsrc vref code0 code1 code2 code3 code4 ts_drive code=10

* ---------------------------------------------------------------- macro and load
xdut  vdd 0 vref code0 code1 code2 code3 code4 fout yuctsense
xload vdd fout ts_load

.ic v(xdut.xring.node0)=0

* ---------------------------------------------------------------- solver
* The supply error is a spread of a few tenths of a percent, so each read
* must hold the mean frequency to about 0.01 %. A trtol of 1 does this,
* where the default of 7 wandered by 0.5 %.
.option klu trtol=1

* ---------------------------------------------------------------- supply sweep
* Each supply starts from its own operating point. A step of VDD inside one
* transient disturbs the reference's mirror gates, and the frequency then
* takes over 3 us to come back within 0.02 %. The kick's own settling is
* alike at every supply, so it cancels in the spread, and each supply is
* read from 0.3 to 1.3 us.
.control
save v(fout)
foreach temperature -40 45 125
  option temp=$temperature
  foreach supply 1.62 1.71 1.80 1.89 1.98
    alter vsupply dc=$supply
    tran 0.5n 1.3u 0 2n
    wrdata supply_{$temperature}_{$supply}.txt v(fout)
    destroy all
  end
end
.endc
