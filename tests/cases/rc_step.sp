* ---------------------------------------------------------------------------
* rc_step.sp : RC step response for the wrdata reader tests
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vdd   vdd 0   dc 1.8
rload vdd 0   10k
vin   in  0   pulse(0 1 1n 1p 1p 20n 40n)

* ---------------------------------------------------------------------------
* Network under test
* ---------------------------------------------------------------------------
.subckt rc_cell a b
r1    a   mid 500
r2    mid b   500
c1    b   0   1p
.ends

xrc   in  out rc_cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 6n 0 50p
wrdata rc_step.txt v(in) out v(xrc.mid) i(vdd)
.endc

.end
