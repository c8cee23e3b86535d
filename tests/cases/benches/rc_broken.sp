* rc_broken.sp  A deck whose control block names a missing vector, for the deck runner's cases
vstep in 0 pwl(0 0 1n 1)
rseries in out 1k
cload out 0 1p
.control
tran 10p 5n
let vend = v(missing)
quit 1
.endc
