VCO phase noise
===============

1 Method
--------

The phase noise of the VCO is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in a transient. It follows the
Kurokawa perturbation method of "General Non Linear Perturbation Model of
Phase Noise in LC Oscillators" (J. Mukherjee, 2006): the circuit's noise is
split into modes, each mode's up-conversion gain around each harmonic is
measured with single-tone currents in a transient, and each mode's density
comes from ngspice ``.noise`` at bias points taken over the cycle. The sum
is cross-checked against Leeson's tank formula.

benches/phase_noise.py runs the decks below on the netlist and header of
the model bench, at the corner's lock band, vctl_i and vctl_p (vmid), with the
VCO loaded by cml_div2 and the coil as in the product.

================  ====================================================================
Deck              Content
================  ====================================================================
pn_free           free-running transient, f0, swing, core power, one cycle of the tank
pn_push_<port>    free-running transient with a DC current into one port
pn_inject         transient with every tone, trap integration at a fixed 5 ps step
pn_noise          ``.noise`` per port at bias points, tank nodes held at DC
pn_tank           AC runs for the tank's loading and the coil, divider output noise
================  ====================================================================

Every transient record starts 50 ns after start-up. The varactor gates,
vgate, vsw and the control nodes settle with time constants of 10 to 30 ns,
and the carrier drifts by several MHz before they have settled. What drift
is left after 50 ns is taken up by the fit of section 2.

2 Phase response
----------------

A current i(t) into a port moves the phase of the tank's differential
fundamental as dphi/dt = Gamma(theta) i(t), where theta = w0 t + phi is the
phase of the fundamental (zero at its peak) and Gamma(theta) = sum_m
gamma_m exp(j m theta), with ``gamma_-m`` the conjugate of gamma_m. This is the
phase equation of the Kurokawa model in chapter 3 of the dissertation, with
the noise current projected on the oscillation.

A tone I sin(w_k t) near m w0 drives the phase, after averaging over the
carrier, as::

    dtheta/dt = w0 + Re(g exp(j (w_k t - m theta))),  g = I gamma_-m exp(-j pi/2),

so the phase moves at the tone's offset from the m-th harmonic with an
amplitude g / dw.

For m = 0 the gain is the slow operating-point perturbation of chapter 5
(and of chapter 9, where DC currents are injected across the transistors):
a baseband current shifts the frequency by gamma_0 I. The baseband tones at
10 to 35 MHz lie above the poles of the slow bias nodes, so they read
between a half and a sixth of the DC gain and carry a large quadrature
part. gamma_0 of the tail and varactor-gate ports is therefore taken from
DC: a free run with 20 uA into the tail port (2 uA into a varactor gate,
behind its bias resistor) gives gamma_0 = 2 pi df / I against the plain
free run. The tank, nmos and pmos ports keep their tone values to save CPU.
The coil shorts the tank port at DC, and the pairs' baseband terms lie
some 30 dB below the tail's, though their DC gains came out 1.9 (nmos)
and 1.4 (pmos) times their tone gains at tt when pushed as well (the
command of section 6 at commit 1123383). The DC gain holds at offsets
below the slow poles (about 5 to 15 MHz) and overstates the baseband part
above them.

The tank's differential voltage is demodulated at f0 into a complex
envelope z(t) with two one-period boxcars, and theta(t) = w0 t + arg z(t).
The log of abs(z) carries the AM, which the phase fit leaves out. For each
tone, the basis exp(j (w_k t - m theta(t))) is integrated along the
measured theta(t), and the excess phase is fitted to these bases and a
fifth-order polynomial. A slow drift of the carrier then moves every tone
with it instead of smearing it, and the polynomial takes up the drift
itself. In terms of sidebands, with U and L the complex sidebands at
f0 + f and f0 - f and C the carrier, the PM is -j (U - L*) / C and the AM
is (U + L*) / C. The AM of each tone is reported beside its PM.

Six ports are driven, the tank_n side being covered by symmetry. The
following table lists them.

======  ================  =============================================
Port    Nodes             Carries
======  ================  =============================================
tank    tank_p, tank_n    coil and band-bank loss, divider loading
nmos    tank_p, vss       drain noise of xncp
pmos    vtop, tank_p      drain noise of xpcp
tail    vdd, vtop         tail mirror and bias-block noise
gate_i  gi_p, vgate       xvip and its gate resistor xrgip
gate_p  gp_p, vgate       xvpp and its gate resistor xrgpp
======  ================  =============================================

Each port gets one tone around 0, f0, 2 f0 and 3 f0, 24 tones in one
transient. The offsets are multiples of 5 MHz (1 / 200 ns, the record
length) from 10 to 140 MHz, a harmonic's six ports side by side and one
slot left free between harmonics. The gains are taken as independent of
offset below the lowest tone. The tone current is 20 uA.

3 Device densities
------------------

The tank nodes are held at each of 12 points of the free-running cycle by
DC sources through 1 H, which leave them open at every analysis frequency.
A ``.noise`` run at 100 kHz and one at f0, 2 f0 and 3 f0 follow for each
port. ngspice gives each device's output contribution, and the ratio of the
input-referred to the output noise (the port impedance) refers it to a
current at the port. This is exact for a device across the port and gives
the short-circuit current at the port for any other device, for example
the bias block's noise reaching vtop through pbias_vco. Each device's
thermal part is its total less its flicker (1overf) part.

With sigma_m(theta) the square root of a device's referred thermal density
at band m, the harmonic parts Gamma_0 = gamma_0 and Gamma_m(theta) = 2
Re(gamma_m exp(j m theta)), and X(theta) = sum_m Gamma_m(theta)
sigma_m(theta), the white part of the phase spectrum is::

    S_phi(f) = mean(X^2) / (2 pi f)^2.

This reduces to the usual sum of abs(gamma_m)^2 over both sidebands of each
harmonic for a stationary source, and keeps the cyclostationary weighting
of the pair devices, which are noisiest where the ISF is small.

Flicker is one slow process in each device, so it enters through the
baseband gain of chapter 5 as a slow perturbation of the operating point.
With K the referred flicker density at 100 kHz times 100 kHz and r_m the
device's referral at band m over that at baseband, the flicker part is::

    S_phi(f) = mean(sum_m Gamma_m r_m sqrt(K))^2 / (f (2 pi f)^2).

The single-sideband level is L(f) = S_phi(f) / 2. Two matched devices
count twice. The modes and their densities are listed in the following
table.

=================  ======  ===========================================  ===============
Mode               Port    Devices                                      Density
=================  ======  ===========================================  ===============
tank_loss          tank    coil resistors, band switches, bank bias     one point
divider_backward   tank    every cml_div2 device                        one point
nmos_pair          nmos    xncp, xncn                                   12 points
pmos_pair          pmos    xpcp, xpcn                                   12 points
tail               tail    xptail0 to 5, xpdiode, the bias block        12 points
varactor_i         gate_i  xvip, xvin                                   one point
varactor_p         gate_p  xvpp, xvpn                                   one point
varactor_bias_res  gate_*  xrgip, xrgin, xrgpp, xrgpn                   one point
=================  ======  ===========================================  ===============

Modes marked one point are taken at the zero crossing, because their
devices do not follow the swing in a DC operating point.

4 Buffer floor
--------------

The divider adds a white floor after the tank, as in chapter 4 and
appendix G of the dissertation. Each output crossing of cml_div2 moves by
its output noise over its slew, sigma_t = sigma_v / s, with sigma_v the
integrated output noise of a divider with its clock held at the tank's mean
(``.noise`` from 1 MHz to 100 GHz) and s the mean slew of the divider's
differential output in the free run. With two crossings per output period,
the output level is::

    L_out = (2 pi f_out)^2 sigma_t^2 / (2 f_out),

and the floor is referred to the tank by the division ratio squared,
L_floor = 4 L_out. The divider's own noise fed back into the tank is the
divider_backward mode.

5 Leeson cross-check
--------------------

Leeson's tank formula of "Radio-Frequency Integrated Circuits, chapter 6
Oscillators" (section 6.1, equation 56) is::

    L(f) = k T F R_p / V_p^2 / Q^2 (f0 / f)^2,

with F = 2, T = 300.15 K and V_p the peak differential fundamental of the
free run. R_p is the real part of the tank's differential impedance at f0,
from an AC run with the cross-coupled gates held at the tank's mean, which
keeps the pairs' drain loading and removes their gain. Q = R_p / (w0 L),
with L the coil's differential inductance at f0 from its own AC run. The
small-signal resonance of that deck lies near 5.5 GHz, because the pair's
gate capacitance leaves the tank with the gates held, so the peak is not
used.

6 Results
---------

The figures below come from the schematic VCO, coil and bias block and the
extracted cml_div2, as the model bench supplies them, at each corner's lock
point found by the model bench. They were made at commit 77f9fc5 by::

    python3 benches/phase_noise.py --header H --netlist N --workdir W
    --corner C --vdd V --band B --vctl-i I --vctl-p P

with H and N the header.spice and cells.spice that
``signoff sim signoff/dilcpll.toml model --corner C`` writes, and
--linearity added at tt. The following table gives the operating points,
the Leeson inputs and the CPU of one estimate (without --linearity).

=============================  ========  ========  ========
Quantity                             tt        ss        ff
=============================  ========  ========  ========
Supply (V)                         1.80      1.71      1.89
Temperature (C)                      27       125       -40
Band                                  3         1         5
vctl_i (V)                        0.977     0.999     0.963
vctl_p (V)                        0.892     0.867     0.904
f0 (GHz)                         4.7931    4.8050    4.7857
Swing V_p, differential (V)       1.337     1.167     1.478
Core power (mW)                    5.47      4.31      6.85
Tank power V_p^2 / 2 R_p (mW)      3.30      2.22      5.04
R_p at f0 (Ohm)                     270       307       217
Coil L at f0 (nH)                 1.213     1.213     1.213
Tank Q                             7.41      8.37      5.94
Tail gamma_0, DC (rad/s/A)     3.08e+11  1.83e+11  4.40e+11
Leeson at 1 MHz (dBc/Hz)         -122.8    -122.1    -122.7
Estimate at 1 MHz (dBc/Hz)        -91.7     -96.1     -88.2
Estimate at 10 MHz (dBc/Hz)      -112.2    -116.4    -109.1
ngspice CPU (s)                     192       205       266
=============================  ========  ========  ========

The following table gives the estimate of each source, in dBc/Hz at the
4.8 GHz tank.

==================  =======  =======  =======  =======  =======  =======
Source                tt 1M   tt 10M    ss 1M   ss 10M    ff 1M   ff 10M
==================  =======  =======  =======  =======  =======  =======
tank_loss            -127.3   -147.3   -125.1   -145.1   -128.7   -148.7
divider_backward     -151.1   -171.1   -148.2   -168.2   -152.7   -172.7
nmos_pair            -122.3   -142.9   -120.6   -140.9   -123.0   -144.3
pmos_pair            -123.9   -143.9   -122.8   -142.8   -125.1   -145.1
tail                  -91.7   -112.3    -96.3   -116.7    -88.2   -109.1
varactor_i           -143.4   -163.4   -142.3   -162.3   -142.9   -162.9
varactor_p           -146.1   -166.1   -144.7   -164.7   -145.9   -165.9
varactor_bias_res    -111.2   -131.2   -109.2   -129.2   -114.0   -134.0
buffer_floor         -141.7   -141.7   -145.8   -145.8   -151.8   -151.8
total                 -91.7   -112.2    -96.1   -116.4    -88.2   -109.1
==================  =======  =======  =======  =======  =======  =======

The tail mode sets the estimate at every corner. It is white noise of the
bias block on pbias_vco, multiplied by the tail mirror and turned into
frequency by the tail's pushing (amplitude to frequency through the
varactors), and its size follows the tail's DC gain in the first table.
The next source is the thermal noise of the varactor gate resistors, which
moves the varactor bias at baseband (varactor_bias_res). Neither is held by
Leeson's formula. The tank, the pairs, the varactor devices and the divider
loading sum to -119.3, -117.6 and -120.2 dBc/Hz at 1 MHz at tt, ss and ff,
within 5 dB of Leeson's figure with F = 2, which is what the formula
covers. The 31 dB gap between the estimate and Leeson's figure at tt is
therefore the bias line and gate-resistor noise.

7 Checks
--------

The tank port's carrier gain can be compared with the LC tank's own ISF,
abs(gamma_1) = 1 / (2 C V_p) with C = 1 / (w0^2 L). At tt this is 4.11e11
rad/s/A against 4.09e11 rad/s/A measured, and at ss 4.73e11 against
4.62e11 rad/s/A.

The injection was repeated at tt with half the tone current. The following
table gives the change of each tone gain that is at least a quarter of its
port's largest.

======  ========  ==============  ===========
Port    Harmonic  Share of port   Change (dB)
======  ========  ==============  ===========
tank           1            1.00       -0.023
nmos           0            0.32       +0.308
nmos           1            1.00       -0.160
pmos           0            0.60       +0.040
pmos           1            1.00       -0.111
tail           0            1.00       +0.075
tail           2            0.46       +0.078
gate_i         0            1.00       -0.014
gate_p         0            1.00       -0.007
======  ========  ==============  ===========

The tail's DC push moved f0 by -0.979 MHz at 20 uA and by -0.475 MHz at
10 uA, a gain change of -0.26 dB. The baseband tone gains of the tail and
varactor gates were 1.55e11, 1.77e12 and 1.14e12 rad/s/A at tt against DC
gains of 3.08e11, 1.10e13 and 5.80e12 rad/s/A.

8 Scope
-------

Every figure here is an estimate. The following were not simulated.

- Noise on vctl_i and vctl_p from the pumps and loop filter, which belongs
  to the loop model.
- Supply and substrate noise, and the bias block's noise reaching the
  varactors through vgate.
- The phase of each device's referral to its port, which is taken as real.
- The baseband gains between DC and the baseband tones. The DC gain is used
  at every offset.
- The divider's noise at its switching instants beyond the output-noise
  over slew estimate of section 4.
