* ---------------------------------------------------------------------------
* coil.sp : pi model of the 1.2 nH differential tank coil
* ---------------------------------------------------------------------------
* Ideal elements are used on purpose: the coil stays a pi model outside the
* drawn VCO. The series resistance was fitted by AC analysis so that the
* differential impedance gives Q = 11 at 4.8 GHz with the substrate branches
* included.

.subckt coil tank_p tank_n vss

* series branch
lser_p   tank_p  mid_p   0.6n     $ half of 1.2 nH differential
rser_p   mid_p   ctap    1.55     $ half of the series loss for Q = 11
rser_n   ctap    mid_n   1.55     $ symmetric half
lser_n   mid_n   tank_n  0.6n     $ symmetric half

* oxide and substrate branches
cox_p    tank_p  sub_p   25f      $ winding to substrate under a 150 um coil
rsub_p   sub_p   vss     500      $ spreading resistance of the p substrate
csub_p   sub_p   vss     15f      $ substrate depletion and bulk capacitance
cox_n    tank_n  sub_n   25f      $ symmetric
rsub_n   sub_n   vss     500      $ symmetric
csub_n   sub_n   vss     15f      $ symmetric

.ends coil
