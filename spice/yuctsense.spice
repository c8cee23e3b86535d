* yuctsense.spice  Top level of the temperature-to-frequency macro
* ------------------------------------------------------------------------------

.subckt yuctsense vdd vss vref code0 code1 code2 code3 code4 fout

* ---------------------------------------------------------------- blocks
xref  vdd vss vbp vbc vbn                                ts_ref
xtrim vdd vss vbp vbc code0 code1 code2 code3 code4 iring ts_trim
xldo  vdd vss vref vreg vbn vreg                         ts_ldo
xring vreg vss iring ring                                ts_ring
xout  vreg vdd vss ring fout                             ts_outbuf

.ends yuctsense
