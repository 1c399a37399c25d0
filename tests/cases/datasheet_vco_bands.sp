* vco tuning points bands
.include header.spice
.include cells.spice

.control
set num_threads=1

* point 0
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 0.0
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.45
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_bands_000.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 1
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 0.0
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.9
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_bands_001.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 2
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 0.0
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 1.25
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_bands_002.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 3
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 1.8
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.45
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_bands_003.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 4
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 1.8
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 0.9
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_bands_004.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

* point 5
alter vsup    dc = 1.8
alter vsupvco dc = 1.8
alter vsupdiv dc = 1.8
alter vb0     dc = 1.8
alter vb1     dc = 0.0
alter vb2     dc = 0.0
alter vvi     dc = 1.25
alter vvp     dc = 0.9
tran 4e-12 1e-08 4e-09 4e-12
wrdata /build/vco/tt/vco_bands_005.txt v(tank_p) v(tank_n) i(vsupvco) i(vpbias)
destroy all

quit
.endc
.end
