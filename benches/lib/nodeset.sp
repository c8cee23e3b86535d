* nodeset.sp  Operating-point guesses for the whole-macro benches
* ------------------------------------------------------------------------------

* Typical-corner values, referred to the rail they follow. They only steer
* the first Newton iterations toward the working state of the reference.
.nodeset v(xdut.vbp)={vdd - 0.85} v(xdut.vbc)={vdd - 1.10} v(xdut.vbn)=0.375
+        v(xdut.xref.y)={vdd - 0.96} v(xdut.vreg)={vref}
