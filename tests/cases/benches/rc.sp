* rc.sp  A resistor and capacitor charged by a step, for the deck runner's cases
vstep in 0 pwl(0 0 1n 1)
rseries in out 1k
cload out 0 1p
.control
tran 10p 5n
meas tran vend find v(out) at=5n
.endc
