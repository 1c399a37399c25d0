* ---------------------------------------------------------------------------
* coil.sp : behavioural pi model of the 1.2 nH coil
* ---------------------------------------------------------------------------

.subckt coil tank_p tank_n vss

* series R of 3.29 Ohm gives Q 11 at 4.8 GHz
lp       tank_p mid_p 0.6n
rsp      mid_p  mid   1.645
rsn      mid    mid_n 1.645
ln       mid_n  tank_n 0.6n

* oxide and substrate branches
coxp     tank_p sub_p 20f
rsubp    sub_p  vss   500
coxn     tank_n sub_n 20f
rsubn    sub_n  vss   500
.ends coil
