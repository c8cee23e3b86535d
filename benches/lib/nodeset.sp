* nodeset.sp  Operating-point guesses for the whole-macro benches
* ------------------------------------------------------------------------------

* Typical-corner values, referred to the rail they follow. They only steer
* the first Newton iterations toward the working state of the reference and
* the ring's bias legs.
.nodeset v(xdut.vbp)={vdd - 0.85} v(xdut.vbc)={vdd - 1.10} v(xdut.vbn)=0.375
+        v(xdut.xref.y)={vdd - 0.96} v(xdut.vreg)={vref}
+        v(xdut.iring)=0.55 v(xdut.xring.vbp)={vref - 0.67}
