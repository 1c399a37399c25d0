* vco tuning points prop
.include header.spice
.include cells.spice

.control
set num_threads=1

* point 0
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 1.8
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.9
alter vvp     dc = 0.5
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_prop_000.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 1
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 1.8
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.9
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_prop_001.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 2
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 1.8
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.9
alter vvp     dc = 1.3
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_prop_002.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 3
alter vsup    dc = 1.75
alter vsupvco dc = 1.75
alter vsupdiv dc = 1.75
alter vb0     dc = 1.75
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.9
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_prop_003.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 4
alter vsup    dc = 1.85
alter vsupvco dc = 1.85
alter vsupdiv dc = 1.85
alter vb0     dc = 1.85
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.9
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_prop_004.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

quit
.endc
.end
