* ---------------------------------------------------------------------------
* vwin.sp : behavioural window comparators on vctl_i
* ---------------------------------------------------------------------------

.subckt vwin vdd vss vctl_i vwin_lo vwin_hi vi_low vi_high

blow     low  vss v = v(vdd)*(0.5 + 0.5*tanh((v(vwin_lo)-v(vctl_i))/0.005))
bhigh    high vss v = v(vdd)*(0.5 + 0.5*tanh((v(vctl_i)-v(vwin_hi))/0.005))
rlow     low  vi_low  1k
rhigh    high vi_high 1k
clow     vi_low  vss 20f
chigh    vi_high vss 20f

isupply  vdd vss dc 100u
.ends vwin
