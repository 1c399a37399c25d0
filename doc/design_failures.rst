==========================
dilcpll design failures
==========================

Each entry records a design step that did not work, its cause and its fix.

1 Oscillator and coil
=====================


Tail width above the model bin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single pfet_01v8 instance of 1200 um total width stopped ngspice with
"could not find a valid modelname", because the pshort bins end near
1000 um. The tail is now written as six parallel instance lines of 400 um.

Complementary pair left the tail in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With nfet_01v8 and pfet_01v8 pairs of 16 um and 32 um, the pair needed
about 1.0 V plus 1.2 V of gate drive at 1.5 mA, so the tail had 60 mV and
the VCO drew 0.84 mA instead of 3 mA. The NMOS pair moved to nfet_01v8_lvt
at 80 um, the PMOS pair grew to 200 um and the tail runs at low overdrive,
which leaves 0.3 to 0.5 V across the tail while oscillating.

Off bank switch overstressed its oxide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bank pulled the terminals of an off switch to vdd, so the tank
swing coupled through the bank capacitor took the drain to 2.6 V with the
gate at 0 V (ff). The terminals now sit at vsw, a local 0.8 V made as
12.5 uA into a res_high_po, which keeps the gate-drain voltage at or below
1.65 V and the junction reverse biased.

Start-up margin short at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The small-signal start-up margin in band 7 at ss was 2.07 because the on
switches of the bank added about 1.2 mS of loss. Doubling the switch widths
and widening both pairs raised the worst margin to 2.7.

Tail output conductance pushed the VCO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 0.5 um tail the current rose 1.2 % per 100 mV of supply, and the
amplitude change gave -10 MHz/V of pushing with the divider supply held.
A 1 um tail at the same overdrive brought that to about -2 MHz/V at tt.

Mirror ratio left behind a geometry change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vsw mirror was one finger of the reference, which became 6.25 uA once
the reference grew to 16 fingers, and vsw fell to 0.48 V at ff, close to
forward-biasing the off switches. The mirror now takes its finger count
from the reference (one eighth, 12.5 uA).

Relative include paths in the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench runs ngspice inside its work folder, so a relative
SIGNOFF_HEADER path failed to open. The decks now include absolute paths.

2 Bias reference
================

Start-up device held the reference off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up transistor pulled the PMOS mirror gate to ground, and that gate was also the drain of the native follower that sets the reference current. With both on, the follower had no drain-source voltage, the reference resistor stayed at 0.57 V and the start-up never released. The core was rebuilt around an amplifier (below), and the start-up now pulls the mirror gate down only until the reference resistor crosses the threshold of the sense device.

V_GS-over-R core without headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A threshold-referenced core stacks the PMOS mirror diode, a follower and the 0.9 V reference device. The sky130_fd_pr__pfet_01v8 needs a source-gate voltage of 1.1 V at tt and 1.18 V at ss and -40 C for 10 uA, so at 1.71 V the follower drain sat below its source. The resistor voltage is now forced by a five-transistor amplifier that drives the mirror gate directly, so no device is stacked with the mirror diode.

Long start-up pull-up fails the ss model check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sky130_fd_pr__pfet_01v8 of w=0.42 l=20 stops ngspice at the ss corner with "Pclm is not positive". The pull-up was shortened to l=15, which passes at every corner and still draws under 1 uA.

Native follower cannot reach 1.4 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The native sky130_fd_pr__nfet_03v3_nvt has its body on vss, so at a source of 1.1 V its threshold rises to about 0.25 V and V_GS at 7 mA is 0.35 to 0.45 V even with 2 mm of width. vclk_ref is a current into a resistor from a PMOS source, so it cannot exceed about 1.52 V at 1.71 V. vdd_clk is therefore 1.08 to 1.17 V at 6 mA over the corners, not 1.4 V.

Single follower missed the supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One l=0.9 native follower (the model's longest bin) has an intrinsic gain near 17, which gave only 22.6 dB of rejection with the first 9 pF gate filter. Two causes were found: the follower's own output conductance (27 dB at best) and ripple coupled onto the gate through the follower's overlap capacitance to vdd. The follower is now a stack of two l=0.9 devices (about 4 dB better) and the gate carries 50 pF of MIM decoupling, which gives at least 26.4 dB from 1 to 50 MHz at every corner checked (tt, ss, ff, ss at -40 C, ff at 125 C).

Replica sink short of current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.25 uA replica sink of w=0.42 l=16.8, mirrored from an l=2 master, gave only 0.14 uA, and at -40 C the replica source-gate voltage exceeds 0.9 V so vgate falls to about 20 mV and the sink leaves saturation. The sink was shortened to l=10. vgate now sits between 0.02 and 0.23 V over the corners, and the replica current between 0.08 and 0.3 uA.

3 Clock rail
============

Clock-rail follower: l=0.5 native alone has too little supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single l=0.5 nfet_03v3_nvt follower gave only 12 to 24 dB of rejection
from vdd to vdd_clk at 1 MHz, because drain-induced barrier lowering leaves
it a gm/gds near 7. The follower was cascoded by a second, wider l=0.5
native whose gate is vclk_ref, with the follower gate on a 0.946 tap of it.

Clock-rail reference: bias PMOS leaves saturation at ss, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cascode gate on vclk_ref, the reference sits near 1.6 V at ss and
-40 C, and the bias mirror output (xmpclk) at 1.71 V then has about 0.12 V
across it and 38 uS of output conductance. That put vdd on vclk_ref at
-12 dB at 1 MHz. A 200 kOhm resistor and 25 pF of MIM were added between
vclk_ref and the cascode gate inside vreg_clk, which restored 29 to 31 dB.

Clock-rail replica: finger width changes the native threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A w=5 um replica of the follower (w=100 um, nf=4) did not track it over
corners, because the native model bins on the finger width (5 um against
25 um moves vth by about 20 mV and the current by 50 %). The replica is now
one 25 um finger at the follower's mid-load current density.

Clock-rail replica: diode connection runs in triode at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The native threshold reaches -0.3 V at ff and 125 C, so a diode-connected
replica runs in triode, reports too high a V_GS, and put vdd_clk 0.11 V
high. The replica gate was moved to a lower tap (0.80 of vclk_ref) than the
follower gate (0.946), which gives the replica drain-source headroom at
every corner.

Clock-rail load regulation fills the whole window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From 1 to 7 mA the follower V_GS moves by 0.09 to 0.13 V (subthreshold
slope plus DIBL), which together with the process spread of the bias
current did not fit the 1.30 to 1.45 V window. A 2 mA bleed (0.68 kOhm)
narrows the current range, and the cascode was widened to 32 instances so
that the follower keeps its saturation margin at ss and 125 C.

tspc_div12 fails on the rail at ss, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and -40 C the rail gives 1.31 V at 7 mA, and tspc_div12 divides by
18 there. It needs about 1.335 V at that corner. The rail cannot rise that
far without passing 1.45 V at ff and 1 mA, so the divider needs resizing
(not fixed in vreg_clk).

4 Pumps and window comparators
==============================


PMOS mirror loads leave no headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tap amplifier used a native and a standard NMOS pair into a PMOS
mirror. The pfet_01v8 threshold is close to 1 V, so the mirror diode sat near
0.74 V and the native pair had no drain-source voltage at vmid. The amplifier
was rebuilt as a folded cascode with PMOS current sources at 0.2 V drop, which
keeps the native pair saturated from 0.45 to 1.35 V.

Bare native follower has a gain of 0.83
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flipped voltage follower with a native input device was tried as the whole
tap buffer. Body effect raised its V_GS with the output level, so vctl_p read
0.554 V for vtap_lo and 1.219 V for vtap_hi and the trim span shrank from
0.79 V to 0.66 V. The folded-cascode amplifier now drives the follower, and the
span is 0.785 V at tt.

Level shift drove the follower into the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the dummy-node follower a 0.42/2 level-shift device needed 1.12 V of V_GS,
so its drain node reached the supply and the shunt device could not sink the
steered current. The dummy node rose to 1.78 V while up was asserted. A wider
level-shift device set the drain node near 1.5 V and the node now tracks vctl_p.

Tap buffer impedance at 30 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.5 um natives the follower loop gain was only about 5, because the
native output conductance is high, and the buffer measured 356 Ohm at 30 MHz.
The loop device was lengthened to 0.9 um, its load to 2 um, and the idle
current raised to about 100 uA. The buffer measures 88 Ohm at tt and 212 Ohm at
ss.

Narrow fingers fall outside the model bins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A source DAC built from 0.7 um fingers (w=5.6 nf=8) made ngspice stop with a
negative Vsat and Pclm in nshort_model.13. The same failure occurs for 0.467 um
and 1.4 um fingers. The cp_prop DACs use 2.92 um fingers and the cp_int DACs use
single-finger devices.

Scratch runs without the HSPICE compatibility mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scratch decks run without ngbehavior=hsa gave a w=5.6 nf=2 device 0.81 times
and a w=89.6 nf=32 device 1.01 times the current of a single 2.8 um finger,
while signoff, which sets hsa, gives 0.958 for all three. The up/dn ratio trim
chosen from those runs was 2.5 % off. Scratch runs now use a .spiceinit with
ngbehavior=hsa and reltol=1e-4, and the cp_prop source mirror was retrimmed.

Pump baselines read zero
~~~~~~~~~~~~~~~~~~~~~~~~

The first bench ran one 225 us transient with a 20 ns maximum step, so the
4 ns windows before each pump pulse held no time point and every baseline
measured zero. The pump pulses now have their own 80 ns transient, and the
averages are taken on the linearized waveform.

Native dummy follower leaves 70 mV of offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without an amplifier the dummy-node followers tracked vctl with a gain of about
0.84, again from native body effect. The dummy node sat 86 mV above vctl_p at
0.45 V and 55 mV below it at 1.35 V, and charge sharing on the steering tails
gave up to 15.6 fC a cycle in cp_prop with 150 ps up and dn pulses at ss. Each
follower now has its own folded-cascode amplifier, the offset is below 17 mV at
every corner, and the net charge is 5.5 fC a cycle at most.

Window flag chatters at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss the vi_high output showed a 3 ns runt pulse at its trip point. The second
comparator stage slews slowly through the inverter threshold, and kickback
from the flag edge reversed the first inverter. The first inverter of each
comparator is now a Schmitt trigger, and no second crossing is seen at tt, ss
or ff.

5 Pump static offset
====================


cp_int dn pulse lost under unequal PFD loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The closed loop locked with fb 100 ps ahead of ref. Behind the real PFD with
ref and fb coincident, cp_int delivered 11.4 fC per cycle of net discharge
(271 ps equivalent at tt). cp_prop put its 64 um pfet switch gates on dn and
dnb and only 24 um nfet gates on up and upb, so dn reached only 0.76 V during
the reset overlap and the NAND in cp_int never turned its dn switch on. cp_prop
now drives its switches through local inverters and loads only upb and dnb,
with one small inverter each.

Break-before-make steering pairs in cp_int
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal PFD loads, cp_int still delivered 4 to 5 fC per cycle of net charge,
now on the dn side. Both steering pairs switched their main and dummy devices
at the same time, so both were off near the crossing point. The source tail
rose by 0.28 V and emptied into vctl_i when the dn switch closed. Each dummy
is now driven from its main switch gate one inverter later, so the main switch
always closes first.

Channel charge of the cp_int switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the timing fix, the net charge still moved by 2.3 fC between vctl_i 0.6
and 1.2 V because the 6 um steering switches carried channel charge that
changes with their gate drive. The switches (and the xprs replica) were
narrowed to 2 um, which left 0.5 fC of spread, and the up switch driver was
trimmed to centre it.

6 Phase detector and CMOS dividers
==================================

PFD reset overlap far above 150 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first PFD reset path (NAND of both outputs, two delay inverters, then a
NAND with en) held up and dn together for 580 ps at tt. On vdd_clk at 1.4 V a
fan-out-of-four inverter in this kit takes about 117 ps, so every loaded gate in
the loop cost 60 to 100 ps. The delay inverters were removed, the reset gate
became one OAI gate fed by the dynamic nodes yu and yd, and the loop devices
were widened, which gives 305 ps at tt, 368 ps at ss and 242 ps at ff. About
150 ps is not reachable at this supply with 21 fF on each output.

PFD gain above one for small offsets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 um / 1 um output drivers the 20 to 80 % rise of up took 168 ps, so the
short reset pulses never reached full swing and the up minus dn width grew to
1.2 times the offset at 200 ps and 1.5 times at 10 ps. The drivers were widened
to 3 um / 1.5 um with matching predrivers, which brings the gain to about 1.06
at 200 ps and 1.2 at 10 ps at every corner.

Divider delay and supply pushing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tspc_div12 sizing had 708 ps of input-to-output delay and pushed by
1250 ps/V at tt, because the rising outputs of the ripple chain pass two gates
per stage into minimum-width loads. Widening the output pull-ups, the evaluate
pairs and the output buffer cut this to 563 ps and 972 ps/V at tt for about
20 uA more supply current.

Divider ratio read across the supply step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The div bench first reported ref_div2_ratio = 1.998, because its two output
edges straddled the 20 mV supply step and the delay change entered the period.
The step was moved to 28 ns, after every ratio window.

Forced-state runs that stopped too early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some of the 32 forced initial states of tspc_div12 gave no second output edge in
a 12 ns run, because the first output edge came late. The runs were lengthened
to 20 ns before their ratio was judged.

ngspice control-block pitfalls
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck parameters are not visible in a .control block, so each one that a measure
needs is exported with .csparam. A comparison in let (for example
up_peak > vmid) returned a small number rather than 0 or 1, so the enable flag
is set with an if block instead.

7 CML divider and output buffers
================================


Divider latches did not regenerate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of cml_div2 held both outputs balanced and never divided. The
mirror diode (nfet_01v8_lvt 2/0.5 at 100 uA) needed 0.98 V of gate drive, so the
tails sat in triode, and 6 um track and hold pairs gave a loop gain below one.
The reference finger was widened to 6/0.5 (0.2 V saturation voltage) and the
pairs to 12 um and 24 um.

Tail left saturation at the clock crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clock gates biased at 1.1 V the tail node fell to 0.27 V against a
0.2 V saturation voltage, which is design-review finding 12 again. nbias is now
lifted 0.5 V above the mirror diode by a 5.1 kOhm res_high_po and biases the
clock gates, and the switches were widened to 16 um. The tail node stays at
0.40 V or more at every corner.

Divider self-oscillation far above the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal track and hold pairs and 330 Ohm loads the free-running output ran
at 6 to 9 GHz, so the sensitivity minimum sat near 14 GHz of input. At ss the
divider failed at 4.4 and 5.2 GHz with 0.6 V differential peak. The hold pair
was doubled and the loads raised to 562 Ohm at 1.0 mA, which brings the
free-running output to 2.5 to 3.6 GHz, and the divider now works from 0.2 V
differential peak at every corner.

nfet_01v8_lvt model bin stops ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An nfet_01v8_lvt of 3 to 5 um total width at l = 0.15 (bin 24) stops the run
with "Pclm is not positive" at ff and in some tt cases. The bin is chosen from
the total width, so splitting into fingers does not help. The buffer uses
repeated 1.5 um instances, and no lvt device of that width range remains.

Self-biased inverter too weak on vdd_clk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A self-biased inverter of nfet_01v8 and pfet_01v8 at 1.4 V sits at its trip
point with about 20 uA and gave a gain below one at 2.4 GHz, because both
thresholds leave little overdrive at mid-rail. The buffer units use an lvt nfet
with a pfet of 4.3 times its width.

Buffer stages with different trip points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stages sized with different finger counts had trip points a few tens of mV
apart, and the DC gain of the chain held the output at one rail. Every stage is
now built from one repeated unit, so all trip points match.

Cross-coupled keeper settled slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A keeper between the two buffer paths fixed the duty cycle at typical, but the
I and Q buffer delays then settled with a time constant near 3 ns after start-up,
and a 7 ns run read 11.6 degrees of quadrature error at 5.2 GHz. At ss the
keeper also stopped the buffer from toggling at 2.6 GHz. It was removed.

Duty cycle collapsed at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~

With only the first stage self-biased, the signal rectified in the later stages
moved their operating points, and the duty cycle fell to 34 % at ss with a
5.2 GHz clock. Biasing the gates from an input-shorted replica instead left the
output stuck at one rail. Feedback resistors on the first three stages hold
every stage at its trip point, and the duty cycle is now 47.5 to 51.2 % over
corners and clock frequencies.

Bench start-up disturbed the measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An .ic imbalance on i_p and i_n charged the coupling capacitors of the I
buffers differently from those of the Q buffers and biased the first
quadrature readings. The bench now starts the latches with a 50 ps current kick
and measures after 5 ns.

Quadrature error under mismatch (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the kit's mismatch switched on (MC_MM_SWITCH=1, eight seeds, tt) the
quadrature error read from the CMOS outputs spreads with a sigma near 5
degrees, while the CML outputs of the divider stay within 0.5 degrees.
Removing the mismatch from one buffer stage at a time shows that the first
self-biased inverter dominates, because its devices run at about 0.15 V of
overdrive on vdd_clk, so a few mV of threshold mismatch shifts its pull-up and
pull-down strengths by more than 10 %. A tripled first stage or a differential
preamplifier on vdd_clk only brought the sigma to about 4 degrees. With mismatch
removed from all but one group of devices (30 seeds at tt, quad bench,
schematic divider), stage 1 alone gives 3.0 degrees sigma, stage 2 2.9,
stage 3 1.3, the drivers 0.6 and the divider 1.1, and the error splits into
about equal duty and delay parts, so a duty loop alone cannot meet the row
(design review section 5). A build with duty equalisers in every buffer and
an XOR/XNOR phase loop driving MOS-capacitor delay trims in the dqs buffer
was worse: on the extracted divider the worst seed read 45.9, 68.2 and
25.7 degrees at tt, ss and ff, because the transmission-gate detector also
reads line levels and duty and ran its integrator into a rail, the duty loop
rang at ss, and a sample took 38 to 47 CPU s. It was not kept, so its
netlist is not in the repository, and the runs that gave these figures are
not recorded (they were first recorded with commit 2644bb8). On the
extracted divider the present buffers read 20.0 degrees worst at tt
(8.5 sigma). This is not fixed yet.

Quadrature samples without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the extracted divider a few seeds of the quad bench (tt sample 23, ss
samples 12, 27 and 30) failed gmin and source stepping and ran on in ngspice's
pseudo-transient for over 8 CPU minutes. The same deck converged in dynamic gmin
stepping when ngspice ran without the hsa compatibility mode that signoff sets.
A divided start by .ic, a 1 TOhm shunt on every node, KLU and a bounded
pseudo-transient (optran) did not help under that mode. The bench now stops a
run after 2 minutes (4 with the configuration's patience of 2), so such a seed counts as not measured and the row stays
open. Two seeds that had started balanced read 166 and -63 degrees with wck
never reaching the low rail, and the divided start by .ic removed both.

8 Measurement code
==================


Feedback clock off frequency read as a phase wrap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first phase_errors paired each reference edge with the nearest feedback
edge and raised only when none lay within half a period. A feedback clock 2 %
fast always has an edge within half a period, so its cycle slips came out as a
smooth wrap from -P/2 to +P/2. phase_errors now also requires exactly one
feedback edge per reference cycle and raises otherwise.

Row-by-row wrdata parsing was slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Parsing every wrdata row in Python took 1.1 s of CPU for a 250 000-row,
ten-column file, which a 1 us loop run easily reaches. read_wrdata now reads the
rows with numpy.loadtxt (0.4 s) and only falls back to the row loop to name the
bad row of a garbled file.

Lock tests passed with the limit check disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every lock_ok test that pushed one error beyond 50 ps also pushed the spread
beyond 10 ps, so a mutant that skipped the limit on the first or last error of
the window still passed. A case with all errors at 45 ps and one at 52 ps
(spread 7 ps), placed first and last in the window, now fails it.

Name aliases untested by the generated file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The RC deck wrote every vector as v() or i(), so removing the v(node) to node
alias left the suite green. The deck now writes out under its bare name, which
is what ngspice puts in the header for ``wrdata file out``.

Subcircuit port has no hierarchical name
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A probe of v(xsub.b), where b is a port of the subcircuit, failed with
"no such vector xsub.b". ngspice names only internal nodes as xsub.node, and a
port node is reached by its name in the parent.

Out-of-order bands refused by the vco bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench stopped with an error when a band code did not lie below the
one before it. With the bit-2 bank switch driven from band1 (the
bank_bit2_slip fault) the bench therefore crashed instead of printing a
missed overlap, and a crash is no catch. The bench now measures every band
whatever its order, prints bands_in_order, and the overlap of adjacent codes
falls to 0 % (schematic, tt). The figure was first recorded with commit
90a281d, and the run that made it is not recorded. The faults check of
``signoff run signoff/dilcpll.toml`` reruns the vco bench on a copy with this
patch.

Long benches cut off by their time-outs in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three runs of ``.ci/run`` on commits baca233 and f83c7bf failed because the
vco and model benches passed their 15-minute time-outs at one corner and the
loop bench its 30-minute time-out at every corner, so the lock rows went
unmeasured and three planted faults could not be judged. Cause: the same
decks took two to three times the CPU time of the 2cde8da run (vco at tt
alone 737 against 242 CPU s), and signoff starts the loop bench only after
the 90 quad samples. Fix: every time-out doubled (patience = 2) and the ten
cycles' pre-rolls run beside the settling run (loop at tt 23.9 minutes of
wall time on commit 0f2e9bf). Next step: cut CPU time to the CI budget
(ci_cpu_budget in signoff/pending).

9 Loop bench and behavioural stand-ins
======================================

Behavioural VCO phase charged at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The behavioural VCO integrates its frequency offset on a capacitor with a
1 TOhm leak, gated by u(time). ngspice evaluates u(0) as 0.5, so the operating
point charged the phase node to -5e9 V and the phase lost its precision (the
VCO ran 5 MHz off its tuning law). The gate is now u(time-1e-15).

Clock rail low with the transistor bias and follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor bias and vreg_clk in the loop (behavioural blocks
elsewhere), vdd_clk settled at 1.13 V instead of about 1.4 V. The bias makes
vclk_ref 1.5 V while the native follower drops about 0.37 V at its load, so the
reference must sit near 1.8 V, or the follower must be wider, for the rail to
reach 1.4 V. The behavioural loop still locked at 1.13 V.

Operating point lost behind a balanced CML divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor cml_div2 driving the behavioural cml2cmos, the operating
point failed through gmin and source stepping and the pseudo-transient ran
for over 13 CPU minutes without finishing. The divider rests balanced at DC,
so the high-gain behavioural buffer and the latches after it had no decisive
solution. The behavioural cml2cmos now carries a 10 mV input offset, and the
operating point converges in dynamic gmin stepping.

Stop time on the time-step grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transistor pre-roll ended with "timestep too small" at its very
last point, with a final step of 5e-24 s. Its stop time (32.5 ns, later 31.5
ns) was a whole number of 4 ps steps, and rounding left a vanishing step
before it, which the transistor matrix could not take. Both runs now stop half
a step off the grid.

Reference at mid-rail at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the reference became a smooth B source, a reference phase of zero put
ref_in at exactly vdd/2 at time zero. The divider after ref_buf then had no
stable DC solution, gmin and source stepping failed, and the pseudo-transient
ran for 12 CPU minutes on the behavioural netlist before it was stopped. The
reference is now held low for its first nanosecond.

Transistor loop started 88 MHz off its preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first all-transistor loop at tt started at 4.712 GHz instead of about
4.791 GHz, although the VCO tuning bench had put 4.8 GHz at vctl_i 1.014 V in
band 3. The loop deck loads the VCO differently from the tuning bench, and the
loop settled near vctl_i 0.76 V. The phase error peaked at 790 ps, overshot to
-117 ps and was still at -96 ps after 1 us, so lock_ok was 0. The bench now
measures the free-running frequency in the pre-roll and, when it misses the
intended start by more than 2 MHz, corrects the vctl_i preset once through the
measured K_i and repeats the pre-roll.

Cycle slip in acquisition failed the whole bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

phase_errors raises on a cycle slip anywhere in the sequence, which would have
turned an acquisition slip into a missing figure. The bench now records slips
with a plain nearest-edge error for the plot and the CSV, and judges lock only
on the last 50 reference cycles, where a slip gives lock_ok = 0.

Transistor loop settles with a -96 ps static offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the corrected preset (start offset -17.7 MHz) the all-transistor loop at
tt acquired without a cycle slip but settled at -96 ps (fb ahead of ref) with
a spread of 2 ps, so lock_ok was 0. vctl_p rested at 0.985 V, 85 mV above
vmid, while vctl_i still rose by about 0.04 mV/ns. The cause is not yet
found. An up/down mismatch or a leak of about 0.8 uA at vctl_i in the
integral pump would give this offset, and it must be checked on the pump bench.


10 Integration
==============

Operating point at ff fell back to a pseudo-transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench's pre-roll at ff failed gmin and source stepping and ran in
ngspice's pseudo-transient operating point for over 14 CPU minutes without
finishing. The CML divider rests balanced at DC and the TSPC dividers have
floating dynamic nodes, so the operating point had no decisive solution. The
loop deck now sets a divided state on the divider outputs with .ic and a
1 TOhm shunt on every node, and the operating point converges in dynamic gmin
stepping within a minute.

Static phase offset of the first transistor loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop with every block on transistors settled in frequency with fb
100 ps ahead of ref, so lock_ok was 0. The integral pump delivered 11 fC per
cycle of net charge behind the real PFD because the proportional pump loaded
dn and dnb three times as much as up and upb (see the pump entries). After
the pump fix the offset fell to 51 ps.

Loop tracking a slow drift of the oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the pump fix the error at tt still ended near -51 ps while vctl_i kept
rising by about 58 mV/us, so the integral path was tracking a drift of the
oscillator's own frequency. The loop deck started the tank at 0.75 V, well
above the 0.61 V common mode it keeps while oscillating, and the step coupled
through the varactors' coupling capacitors into the gate nodes and vgate. With
30 kOhm gate resistors and 1 pF on a vgate node of about 100 kOhm, vgate fell
to -0.04 V and took over a microsecond to recover. Ten times the replica
current alone made it worse (-85 ps), because vgate then recovered inside the
lock window. The gate resistors are now 7.5 kOhm, vgate carries 20 pF, and the
loop bench starts the tank at 0.61 V. The loop then ends at +36 ps with a
spread of 8.2 ps (lock_ok 1).

Tuning bench and loop disagreed on the preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tank started at 0.75 V the VCO ran about 80 MHz slower in the loop
deck than in the vco bench at the same band and vctl_i (4.716 against
4.796 GHz at 1.029 V, band 3, tt), and small changes elsewhere in the deck
moved it by up to 150 MHz. After the start and gate-bias fix above, the
lock value of vctl_i from the loop (0.808 V) agrees with the bench (0.814 V).
The loop bench still measures the free-running frequency of the whole core in
its pre-roll and corrects the preset once if it misses by more than 2 MHz.

11 Control logic
================

Trim count difference judged to one count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first logic bench run failed lock_tt because the logic's D (12) lay 1.12
counts from the model's 13.12. Each of count_hi and count_lo is off by less
than one count, depending on where the window edges fall, so D can be off
by up to two. The check now allows less than two counts.

Railed case first set the VCO's mean frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first form of railed_20mhz adjusted the VCO shift until the mean
frequency over each window was 20 MHz short. It never converged, because
the proportional path took up the shortfall: vctl_p fell about 40 mV a
window and the mean came within 1 MHz of the target. This is the false lock
of the design review (finding 5). The case now shifts the VCO once, so that
it runs 20 MHz short at vctl_i = 0 V and vctl_p = vmid. The windows then read
127 and 128 and only the window flags keep lock low. With the vi_low and
vi_high terms removed from the lock rule the case fails.

Icarus warnings on part-selects in always_comb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Icarus 13 printed "constant selects in always_* processes are not fully
supported" for the register readback, whose case statement took bit slices
and function results of the counts. The slices and saturations are now
continuous assignments and the readback multiplexer selects whole bytes.

Trim product put the bandwidth above 6 MHz at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim product at 230 (code 18 at D 12.8) the model bench gave a
bandwidth of up to 6.9 MHz at ss when D read one count low (D 10, code 23),
against the specification's 6 MHz (model bench runs tt2, ss1 and ff2). The
ripple pole lifts the bandwidth above the proportional crossover, and D
carries about 8% of quantization. A product of 200 then still gave 7.1 MHz
at ss for D one count low (model bench runs ss and ff), because the gain of
the PFD and pumps at the lock offset had risen to 1.17 at ss with the pump
and PFD changes. The product is now 160, which the model's sweep put at
3.34 to 5.50 MHz with peaking of 1.42 dB or less over D one count either
way at all three corners.

Register writes lost after reset release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: with rst_n released through the clk-domain reset synchroniser, the
register block stays in reset until the second clk rising edge after rst_n
rises. The logic bench's registers case wrote BAND_SET and CONTROL at the
first clk edges after release, so both writes were lost and the case failed
3 of 11 checks (override readback [3, 4, 16], pins and readback at band 4).

Fix: the port takes writes from the third clk rising edge after rst_n
rises, and the control logic description says so (section 5). The case now
writes twice in the first two cycles, checks that both writes are ignored,
and then writes the overrides.

Lock rule case tied to the loop's own count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock_rule_terms case added or withheld edges so that the second and
third windows after the loop closes read set counts, on the assumption that
the undisturbed loop reads 128 there. With TRIM_PRODUCT 155 and the
parameter sets of the redrawn divider the model reads 128 and 129, so three
checks failed in the CI run of commit 48e70cc. The case now runs the loop
undisturbed first and sets each disturbance against those counts.

12 Loop bench judgement and settling
====================================

Preset lost when the oscillator starts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the start check failed at tt: vctl_i was 0.8306 V at pfd_en
against the 0.8377 V set by .ic. When the tank starts, charge through the
integral varactors pulls vctl_i down by about 7 mV within the first
nanosecond, and it wanders by 2 mV more while the oscillation builds. The
preset is now the vctl_i that the pre-roll reaches at pfd_en, and the loop run
must repeat it to within 1 mV.

Whole core away from the VCO bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing read from the VCO bench's band table put the start 17 mV low at
tt, and the whole core then ran 7 MHz fast of the intended start. The bench
now takes the local gain from two VCO bench points 30 mV either side of the
crossing and finds the preset by secant steps on pre-rolls of the whole core
with the PFD off. Two pre-rolls reached the intended start to within 0.5 MHz
at tt.

Long loop runs stopped by the time-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of 1.6 us at tt and ss were stopped by the 45-minute time-out of the
loop bench on a loaded machine. Batch ngspice writes its data only at the
end, so nothing was left. The loop deck now runs through the ngspice pipe in
200 ns pieces, is judged after each and stops once lock has held for 100
reference cycles, and the time-out is 130 minutes.

make loop read the wrong folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop target plotted from build/signoff/dilcpll.sim.loop, which signoff
never writes, and it stopped before the plot whenever signoff sim exited 1,
which it does while the agreement rows have no figure. The target now gives
signoff an output folder of its own and plots whenever the bench has written
its status file.

Snapshot of the pre-roll crashed ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten cycles and their PFD-off twin share a 150 ns pre-roll, so a snapshot
of it (snsave) was tried, to be resumed once with pfd_en raised and once with
it held low. Resuming the whole core (snload, then resume) ended ngspice with
a segmentation fault with KLU and with the sparse solver alike, while a
resistor and capacitor deck resumed correctly. Both runs now simulate the
pre-roll side by side from one deck that differs only in the enable time, so
they take the same time steps up to pfd_en.

Ten cycles started far from their intended error at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference phase was first set before the run, from a 31 ns pre-roll. At
ss the varactor gates' settling moved the oscillator by 4.6 MHz by the end of
the 150 ns pre-roll, so the first error came out at -9.6 ps instead of
+100 ps and the start check failed. Both runs now pause 30 ns before pfd_en,
read their own fb edges and move the reference through an RC-smoothed delay
node, so the error at pfd_en is set from the settled oscillator.

Loop bench in a band that the logic never uses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss the loop bench chose the band whose lock voltage lies nearest vmid
(band 2), while the characterisation and the logic's band search end in
band 1, so the trim came from a D counted in another band. The loop and pump
benches now take the band in which the model counts D.

Preset search misled by a noisy secant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the swapped-pump fault's first run the preset search missed its start
frequency after three pre-rolls, so the fault failed for the wrong reason. A
pre-roll reads its frequency to about 0.3 MHz, and the secant between two
pre-rolls 2.2 mV apart gave K_i = -579 MHz/V against the model's -411. The
secant now replaces the model's K_i only over a vctl_i step of 10 mV or more.

Bandwidth off centre after the divider change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the divider redrawn at 2.0 mA a latch the logic counts D = 9 at ff
instead of 11, and with TRIM_PRODUCT 165 the case D - 1 took code 21 and
5.55 MHz, over the 5.4 MHz line that keeps 10 % from the row's limit.
TRIM_PRODUCT 155 with R_p 5.75 kOhm gives 3.71 to 4.99 MHz and at most
1.10 dB over D and D +- 1 at tt, ss and ff (model, signoff sim
signoff/dilcpll.toml model on commit 9b08b19, extracted divider).

Integral pump offset at the logic's codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Behind the real PFD, cp_int read -31.5, -31.7 and -49.8 ps at tt, ss and ff
(code 8, vctl_i 0.45 V) against +-15 ps. Single-chain decks built from the
cp_offset setup split the net charge a cycle by switch and by phase of the
pulse, and by a fit of q0 = Q_f + t_p I over codes 8 and 31 into a part
that does not follow the DAC current (Q_f) and one that does (t_p). Those
decks ran in ngspice's default mode, not the kit's HSPICE compatibility
mode that signoff sets, so their offsets differ from cp_offset by a few ps.
Three causes added up.

The dummy node had no capacitance of its own. The dn switch turns on about
25 ps before the up switch, and for that time the whole sink current came
out of the dummy node, which moved by 0.1 V and disturbed the sink tail. At
vctl_i 0.45 V the pump gain that cp_offset reads fell to 14.1 uA against
18.4 uA at code 8 (tt), and to 9.3 uA against 15.1 uA at ss. A 1 pF MIM
capacitor (xdhold) now holds the node, and the gain reads the DAC current
at every level.

The steering pairs broke before they made at the end of every pulse,
because each dummy followed its main gate one inverter later. The sink tail
floated, and about half of the xupo channel charge stayed on vctl_i. With
the dummy node held, Q_f read -1.0, -0.47 and 0.0 fC at vctl_i 0.45, 0.9 and
1.25 V (tt), a slope of about 1.2 fF, which is half of the gate capacitance
of the 2 um switch. The dummy gates are now a NAND of up_gated and u_nor
and a NOR of dnb_gated and dnb, so a dummy turns back on from the earlier
node before its main gate returns. The magnitude of Q_f then stayed under 0.15 fC at every
level and corner, and all offsets of codes 8 and 31 at the three corners
fell within 12 ps of each other.

The up and dn currents did not match at the ends of the vctl_i range at
ss. In the pulse at code 31 the sink gave 54.7 uA against 58.1 uA of source
at vctl_i 0.45 V, where the sink DAC drain sits near 0.32 V, and the source
gave 53.7 uA against 58.4 uA at 1.25 V, where xpo fell into triode on the
1.71 V supply. xpo and xpr are now twice as wide, and the copy DAC that
sets the source current sinks through a native follower from vctl_i
(xtrack), so its drain follows the sink tail. The xupo pair is 1 um wide,
which halves its channel charge. A uniform -10 ps that remained was centred
by taking xpr 4.8 % short of xpo (1.7 % before).

Attempt 1, half-size charge-cancelling switches on vctl_i, moved the fixed
charge from -0.76 to -0.80 fC at code 8 and was not kept. A switch with both
ends on vctl_i cannot carry net charge over a cycle, so it could only move
the timing.

Attempt 2 (commit 8a84a39) held the dummy node with 1 pF and halved the
xupo pair (1 um). cp_offset read -0.1 to 17.4 ps at tt, -5.0 to 31.7 ps at ss
and -11.2 to 7.2 ps at ff (worst 31.7 ps at ss, code 31, vctl_i 0.45 V). The
break at the pulse end and the current mismatch at ss were left, and it was
not kept.

Attempt 3 (commit 45cc5a4) is the design above. cp_offset reads -0.8 to
5.9 ps at tt, -4.1 to 10.4 ps at ss and -5.4 to 2.0 ps at ff over the 18
cases, so the row is met with the worst at 10.4 ps (ss, code 15, vctl_i
0.45 V). The same bench on the design before (commit 7000e4a) reads -46.2,
-21.6 and -27.6 ps at tt, ss and ff, all at code 8 or 13 and vctl_i
0.45 V. All figures are schematic, from signoff sim signoff/dilcpll.toml
cp_offset.

cp_offset bench shared one bias among 18 pump pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench held 18 PFD and pump pairs on one ibias_cp and one vdd_clk, so
every case switched beside 17 others and took 7 to 9 CPU minutes a corner.
Each case now runs alone on its own bias and clock rail, as in the core,
with the trim bits and vctl_i set by alter between runs. The runs stop
after the second cycle, which later cycles repeat within 0.1 ps, and the
step is 20 ps because a 40 ps step scattered single cycles by up to 1.8 ps
while 20 ps reads within 1 ps of a 5 ps step. A corner now takes 90, 85 and
124 CPU seconds at tt, ss and ff against 276, 294 and 375 s before (one
ngspice thread, signoff sim signoff/dilcpll.toml cp_offset --corner X -j 1,
commits 45cc5a4 and f109512).

13 Loop model
=============

Model gain read from a piecewise-linear table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model interpolated the VCO tables linearly. Its time-domain loop
then used the slope of the table segment that held vmid (186 MHz/V in the
model bench at tt, schematic), while the small-signal analysis took a
central difference across two segments (203 MHz/V), so the error transfer of
the two differed by 7% at 1 MHz. The tables are now read through a monotone
cubic, and both parts of the model take the same gain. They agree within
1.5% from 1 to 8 MHz.

PFD gain fitted over 50 ps offsets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the model bench's PFD deck at tt (schematic), the pump charge per cycle
grows by 0.99 of the pump current per unit of offset within 10 ps of zero,
but by only 0.90 between -50 and +50 ps, because the pump current rings for
about 1 ns after each edge. Fitted over all offsets, the gain understated
the locked loop's proportional path by 10%. The gain is now fitted to the
five offsets nearest the lock point (about 20 ps of span), the offset at
which the integral pump's charge a cycle crosses zero. Three points gave a
gain 2% higher, within the charge's numerical scatter of about 4% from one
5 ps step to the next.

Deck values split by the simulator's notes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Values echoed into the ngspice log were cut in half by gmin-stepping notes,
which ngspice writes to the other stream. The pump deck then failed on a
value it had computed. Each deck now appends its values to a file of its own
and the bench parses that file, failing on any line it cannot read.

Proportional-pair table not monotonic at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the model bench's VCO deck at ff (schematic), the frequency over vctl_p
rose from 4844 MHz at 0.3 V to 4847 MHz at 0.5 V before falling, so the
parameter set was refused. In lock and during trim vctl_p stays near the
taps (0.50 to 1.30 V at ff), so the vctl_p table now runs from 0.5 to 1.4 V.
Outside it the model extrapolates along the end slopes, which only
acquisition from a large phase error reaches.

14 Dividers at the corner crossings
===================================

tspc_div12 first stage at ss, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With regular-threshold devices the first /2 toggled on only every third
2.4 GHz edge at 1.35 V and below at ss and -40 C, so the divider counted 18
(8 q1 edges for 24 full-swing input edges at 1.35 V). Both
/2 stages now use nfet_01v8_lvt and pfet_01v8_lvt. The low-threshold pfet
needs l=0.35, so its widths are 2.1 times the old ones in the first stage and
1.5 times in the second. The divider then counts 12 down to 1.15 V at ss and
-40 C with a full-swing clock.

Divider bench hid the slow-cold failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider bench drove tspc_div12 from a 30 ps, 50 % source on an ideal
rail, so it never saw the feedback buffer's slower edges or the rail that
vreg_clk gives under load. The bench now builds the whole chain of the core
(tank-like source, cml_div2, the four cml2cmos, tspc_div12, ref_buf, the
PFD and both tspc_div2) on a vreg_clk rail, and counts input edges in each
output period instead of timing one period.

Margin rail made by lowering vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vdd_clk moves only 0.21 V for each volt of vdd, so lowering vdd to put the
rail 100 mV lower took vdd to 1.33 V and starved every other block. A tap
on vclk_ref for a second vreg_clk pulled the main rail down by 50 mV,
because vclk_ref cannot carry the extra 7 uA. The margin copy of the
divider now has its own bias, a res_high_po tap of its vclk_ref and its
own vreg_clk.

Unequal edges on the two PFD pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ref reached the PFD through ref_buf with 196 ps edges, and fb came straight
from tspc_div12 with 108 ps edges. The PFD's zero-charge point moved by
tens of picoseconds with the fb edge. fb now passes through its own ref_buf
with the same load as ref, and each tspc_div2 sits behind a ref_buf of its
own, because its input load differs between its two states.


15 Pump limits and the pump bench
=================================


Source limiter on the shared source node raised the vctl_p ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first source limit of cp_prop (design review finding 18) was a
1000 um x 0.9 um native between the source mirror and source_tail, the node
shared by the main and dummy switches. On the pump bench at tt the first
harmonic of the vctl_p ripple rose from 1.7 to 8.8 mV and the reference spur
from -61.1 to -46.7 dBc. With its gate tied to vdd the ripple stayed high
(12.8 mV against 5.4 mV without the device, fb 40 ps late), so the cause was
the device's channel charge on source_tail, which swings by about 60 mV at
every dn edge, and not the limiting itself. The limit now sits after each
steering switch, one 100 um x 0.5 um native on the main path and one on the
dummy path, which gives 5.0 mV in the same case.

Stop level of cp_int below its target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 10 uA copy into 133 kOhm that sets the stop level of cp_int gave 1.22,
1.26 and 1.30 V at ss, tt and ff instead of about 1.29 to 1.34 V, because the
copy runs with about 0.5 V across it against 0.75 V on its diode. The
resistor was lengthened by 3.5 %, which gives 1.346 V at ff.

Pump bench operating point in gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With pfd_en high at time zero the operating point of the pump bench failed
dynamic gmin stepping and took 9 s in true gmin stepping, once for every run.
pfd_en now rises at 0.3 ns, so the operating point finds the PFD in reset and
takes under 2 s.

Measures lost with their plot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cp_offset deck ran destroy all between its two transients, which
also removed the measures of the first run, and every offset failed. The deck
now keeps both plots and reads the first run's measures as tran1.NAME.

cp_int offset followed vctl_i
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Behind the real PFD, cp_int's static offset ran from -15.3 to +7.5 ps at tt
and from -23.5 to +9.4 ps at ss over vctl_i 0.45 to 1.2 V. Each steering
switch turns on at a gate voltage that follows vctl_i (the nfet source sits
just under vctl_i), and the narrow gate drivers of the first cut gave about
100 ps edges, so the effective up pulse grew at low vctl_i. Three times wider
gate drivers cut the spread to about 12 ps, but they also loaded the first up
inverter and moved the balance by +28 ps at ss and +6 ps at tt. That inverter
is now 1.5 times the minimum, which gives -11.4 to +3.7 ps at tt, -8.6 to
+14.9 ps at ss and -14.2 to -4.3 ps at ff (codes 18 and 31). The offset at
vctl_i 0.9 V moved from -0.6, +4.0 and -5.6 ps to -2.3, +8.6 and -8.5 ps.

Stop levels spread with local mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over eight mismatch samples at ff, with the ibias gate held at its nominal
voltage so that only the pump devices vary, v_lim of cp_prop spread by 30 mV
and v_stop of cp_int by 48 mV (one sigma, schematic).
The 10 uA copy that sets each level was a single 2 um x 1 um nfet_01v8 and a
pair of 32 um x 4 um pfets. The copy is now eight 17.72 um x 1 um nfets in
series and a pair of 64 um x 8 um pfets. A single 8 um long nfet gave the same
area but a threshold 60 to 100 mV lower than the L = 1 reference, and its
level moved 2 % apart between ss and ff. The cp_int resistor
went from 291 to 292 um to keep v_stop within 2 mV of its old value at ss and
ff. Over 30 samples the same case now gives 6.5 mV on v_lim and 8.0 mV on
v_stop (schematic). The spread of the ibias gate itself is not in the pump
and still moves both levels together by 37 mV (one sigma, 30 samples with
every device in mismatch). These figures come from decks that are not in
the repository. They were first recorded with commit 5865774, and
their runs are not recorded.

Compliance run started only from vmid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench took the highest vctl_p and vctl_i from transients that start
at vmid and vpre. After a long up hold at the bottom rail, the gate charge of
the cp_prop limiters lifts v_lim when dn turns on, and cp_int's comparator
acts later on a faster ramp. The bench now also holds up on for 8 us and then
dn, and takes the worst of both starts. At ff the rail start gives 1.397 V on
vctl_p and 1.396 V on vctl_i against 1.372 and 1.369 V from vmid, and the
gate-to-well stress is 1.930 V (schematic, vco bench). These figures were
first recorded with commit 5865774, and ``signoff run signoff/dilcpll.toml``
on commit e121e9c, whose circuits are those of 5865774, gives the same
1.930 V at ff. The vmid start alone gave 1.911 V before the copies were resized
(schematic, first recorded with commit 5865774, run not recorded).

Transistor loop too slow for CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The closed loop with every block on transistors took 67 to 99 CPU minutes a
corner for 1.0 us, and at tt it had not settled over 100 cycles in that time.
The loop bench now makes the specification's two runs. The settling run keeps
the pumps, the PFD, the bias, vreg_clk, the ref_bufs and the logic-clock
dividers on transistors and replaces the oscillator, cml_div2, the four
cml2cmos and tspc_div12 by a stand-in fitted at the corner: the lock band's
tuning tables over vctl_i and vctl_p, the varactors' measured load on both
control nodes, the path delay from the tank to fb_div12, and the draw on
vdd_clk that brings the rail to its level on the whole core. The second run
takes ten reference cycles with every block on transistors, started at the
lock frequency with 100 ps of phase error. Both take 9.5 to 10.3 CPU minutes
a corner together, characterisation included (schematic, loop bench at tt,
ss and ff, first recorded with commit 3b265a4, runs not recorded).

Model crossover against a large step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the behavioural oscillator fitted to the same tables as the model, the
settling run gave model ω_p over fitted ω_p of 1.18, 1.14 and 1.28 at tt, ss
and ff, where the transistor loop had given 1.09, 0.94 and 1.00 (schematic).
The settling-run ratios were first recorded with commit 3b265a4, and their
runs are not recorded. The transistor-loop ratios come from
``signoff run signoff/dilcpll.toml`` on the circuits of commit e121e9c,
recorded there for tt and ss and with commit a74067f for ff. Two causes were
found. The fit, applied to the model's own 200 ps step, returns 7 to 15 % less
than the model's small-signal ω_p, because the charge of the PFD and pump
bends over the step (520 uA of charge slope within ±20 ps, 471 uA from 100 to
250 ps at tt) and K_p bends over the vctl_p excursion. The PFD deck also ran
on an unloaded vdd_clk of 1.44 V against 1.37 V in the core, which raised the
measured gain near zero by 4 % at tt. Why the transistor loop read
closer to the model was not found. Its oscillator's K_i at the lock agrees
with the VCO deck's within 3 % (354 against 359 MHz/V at tt, 394 against
395 at ss, 295 against 304 at ff), and its K_p on the core was not measured.
The PFD deck now carries the clock path's draw on vdd_clk and steps the
offset out to ±260 ps, and the model's PFD makes the pulses differ by the
measured width of the pump charge at each offset (93 ps at 100 ps and
185 ps at 200 ps at tt) instead of its gain near zero up to 50 ps and the
offset itself beyond. The model's ω_p and ω_n are fitted to the model's own
step response by the same fit as the settling run's sequence. With both
changes the ratios are 0.95, 0.95 and 1.03 for ω_p and 1.06, 1.08 and 0.96
for ω_n, and the step responses agree within 7.4, 8.2 and 5.1 % (schematic,
loop bench at tt, ss and ff, first recorded with commit 48f6b8c).
``signoff run signoff/dilcpll.toml`` on commit 7080a5d, whose circuits are
those of 48f6b8c, gives the same figures. The small-signal ratio stays
in the log (wp_ratio_small_signal).

Loop bench start of the ten cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Secant across a changed start.** The first preset pre-roll of the ten
cycles started from the fixed tank level (0.61 V) and vctl_p at 0.9 V, the
later ones from the running levels of the pre-roll before. The first read a
frequency about 1 to 2 MHz off the others at tt, so the secant slope between
the first and second pre-roll came out at -627 MHz/V against the core's
-389 MHz/V, and the third pre-roll still missed the 0.5 MHz tolerance
(4.80082 GHz). Fix: the first pre-roll starts from estimated levels (the
oscillator deck's tank level, vmid and the settling core's vgate), no secant
is taken across a pre-roll from estimated levels, and up to four pre-rolls
may set the preset.

**Varactor gate levels shifted against vgate.** Lowering the four varactor
gate initial conditions by the start-up offset extrapolated from a pre-roll
(20 mV at tt) drew current from vgate at the operating point through the gate
resistors. vgate has only about 0.25 uA of source current, so its operating
point fell by the same 20 mV and the pre-roll ran 13 MHz low. Holding vgate at
its own operating point as well over-corrected the gates (-2 to -3 mV after
30 ns) and left vgate drifting down by 2 mV. The gates are therefore started
at vgate plus the tank kick of their own side only, which leaves about
0.5 mV of gate offset at pfd_en after an 80 ns pre-roll at tt.

**Settling run step.** A largest step of 100 ps instead of 40 ps between
the edges of the settling run saved 19 % of its CPU time but moved the first
PFD error from 200.5 ps to 206.8 ps and later errors by up to 6 ps against
the 40 ps run, more than the settled spread the lock judgement works with.
The 40 ps step is kept.

**Extra pause in the settling run.** A first look at the settling run
100 ns after pfd_en, to stop a plainly failed loop early, paused and resumed
the transient once more. The restart changed the time steps of the whole run,
and the settled spread at ss moved from 2.05 ps to 2.95 ps and the spread
over 100 cycles from 7.1 ps to 8.4 ps, close to the 10 ps that the lock
judgement allows. Fix: the run is judged for a slip or a doubled error at the
existing piece ends only, the first at 600 ns after pfd_en, so its pause
sequence is the one it had before.

16 Divider layout
=================


Port labels on device subcells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first LVS run refused every port, because each label sat on metal that
belonged to a generated device cell and not to the top cell. Each label now
stands on a rectangle of metal painted in the top cell.

GDS without the top cell's name
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Saving to a path made Magic name the cell after the path, so the GDS held no
cell called cml_div2. The script now changes into the output folder before it
writes.

MIM top-plate vias too close to the bottom plate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The via3 islands on the decoupling capacitors' top plates lay 0.6 um from the
bottom plates and failed capm.2b_a and capm.11, which ask for 1.2 um (1.34 um
from the capacitor in Magic's rules). The islands were moved, and every other
metal 3 keeps 1.2 um from a bottom plate.

Dummy gate pads under the minimum metal 1 area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The one-finger dummies at the array ends left an unused gate pad of
0.067 um2, which failed met1.6. Both gate pads of each dummy are now tied to
its source and drain on metal 1.

Instances placed by their default names
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Moving and flipping generated cells by Magic's default instance name picked
an earlier copy of the same cell, which then landed on top of an identical
one. Each instance is renamed right after it is placed.

Divider sweep voided by its own last point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the first frequency that the extracted divider no longer halves (8.0 GHz
at tt) the ninth Q crossing does not exist, and signoff voids a run whose
measure fails. The deck presets every crossing time to zero and judges the
point as not dividing, so these measures are listed in the bench's may_fail.

Extracted divider in the loop configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the layout key of cml_div2 in the loop configuration, so that every
bench holding the divider simulated its extraction, the model's peaking read
1.5055 dB at ff against its 1.5 dB row, and the ff short run's preset search
still missed the intended start frequency by 1.1 MHz after three pre-rolls
(model and schematic with the extracted divider, ``signoff run
signoff/dilcpll.toml`` with the key in place as on commit d935da6, first
recorded with commit 2644bb8). At tt the loop bench locked with agreement
9.5 % and power 23.3 mW (schematic with the extracted divider, with the key
in place as on commit d935da6, first recorded with commit 1a6b348, run not
recorded). The key is left out of the loop configuration until both are
mended.

17 Divider drive and the differential output buffer
===================================================

The architecture's divider current fell short at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the planned buffer input stage as load, 1.15 mA a latch with 475 Ohm
loads gave about 8.5 mV/ps of differential slope at ss on the extracted
divider, because the CML reference is 0.9 V over a res_high_po, so the tail
current falls at the high resistor corner while the high capacitor corner
adds load. At constant device sizes more current moved the slope by only 4
to 6 %, because most of each node's capacitance is the latch's own devices
and the extracted wiring. The slope is now set at ss: 2.0 mA a latch,
303 Ohm loads and the hold pair cut from twice to once the track pair's
width (15.5 to 16.5, 11.3 to 12.0 and 18.9 to 20.2 mV/ps over 30 seeds at
tt, ss and ff, extracted, quad bench on commit 697b4ae).

Narrow hold pair lost its state at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 2.0 mA a 12 um hold pair against a 16 um track pair let the swing
collapse to about 50 mV at ss, 125 C. Both pairs are now 16 um.

Clock switches near the edge of saturation at 2.0 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clock gate bias 0.57 V above the mirror diode the clock switches
kept only 0.03 V above saturation at ss, 125 C, because the track pair now
needs more gate-source voltage. Wider switches made it worse and loaded the
tank more. The clock gate bias now sits 0.52 V above the diode.

One tail row widened the cell by half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single row of 84 tail fingers made the cell 68.5 um wide. The tail array
is now two mirrored rows of the old width (45.2 x 75.8 um).

Output bars beside their complements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cross-coupling bars ran q_n q_p i_n i_p, so each output had a 16 um bar
next to its complement. The order q_n i_n q_p i_p took the complement
coupling on I from 8.3 to 6.8 fF.

Divider lost its state hot on the low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2.0 mA a latch, 303 Ohm loads and a 1x (16 um) hold pair, the I latch of
cml_div2 stayed balanced at the fast_hot and ss_low_rc crossings (1.71 V,
125 C, low resistance and capacitance). Its differential output decayed from
the start-up kick to below 1 uV, the outputs only rippled 0.03 to 0.05 V at the
clock rate, and the cml bench failed at 4.4 and 4.8 GHz. The schematic fails in
the same way, so the layout is not the cause. In the hold phase with the
outputs balanced, the hold device carries about 1 mA into 271 Ohm (the low
res_high_po at 125 C), and its gm of 5.5 to 6.0 mS gives a hold loop gain
gm R of 1.37 to 1.39. At tt, ss and ff the same figure is 1.64 to 1.78, and the
divider works. The lower load resistance at 2.0 mA had halved R against the
earlier 562 Ohm design while the hold pair went from 2x to 1x, so the margin
was gone where low resistance meets hot devices.

The hold pair was set to 1.5x (24 um, four 6 um fingers a device), which gives
a hold loop gain of 1.75 and 1.81 at the two crossings and 2.07 to 2.29 at the
sign-off corners. A 2x pair (gain 2.0 to 2.1 at the crossings) also divided,
but its extra output capacitance cut the extracted input slope at ss to
9.46 mV/ps. With 1.5x the extracted input slope is 14.4, 10.6 and 17.8 mV/ps at
tt, ss and ff, and both crossings divide at 4.4, 4.8 and 5.2 GHz.

In the div bench the extracted divider counts 12 at fast_hot. At ss_low_rc the
run with the extracted divider found no DC operating point by gmin or source
stepping and stayed in the pseudo-transient operating point for more than
17 minutes, so it was stopped and gave no count. With the schematic divider
the same crossing counts 12 and meets every div row. This convergence stall is
still open.

Quad bench seed lost to its operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The initial condition on the divider outputs was enforced during the
transient's operating point, and with sample 23 at tt gmin and source
stepping both failed, so the run went on in the pseudo-transient until it
was stopped. The four nets now carry a nodeset, which still starts the
latches in a divided state, and the shunt is 1 GOhm. Every one of 90 seeds
converged at tt, ss and ff on the redrawn divider.

Differential buffer: stage 2 did not centre on the inverter trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A trial cml2cmos with an AC-coupled regular-Vt input pair and a shared bias
branch used diode-connected pfet loads in its second stage. The diode sits
0.67 to 1.10 V below vdd_clk over the corners and crossings, while a unit
inverter trips at 0.60 to 0.75 V, so at slow-cold the stage-2 crossing lay
0.35 V under the trip and the restoring stage never switched. Resistor loads
centred it (0.62 V at tt, 0.64 V at slow-cold) but gave RC-tailed rising
edges, about 70 ps against current-driven falling ones, so each restoring
inverter again decided on its own line: 8 seeds at tt gave -12.2 to +5.0 deg.
Current-source loads held by a replica loop at a shorted inverter railed the
loop. No version was kept.

Differential buffer: stage 1 edge gain stopped near 2.5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's drains carry about 35 fF, mostly its own gate-drain capacitance
multiplied by the stage gain, so at 0.8 mA the crossing is slew limited. A
24 um pair, a 900 Ohm load, a cross-coupled nfet pair at the drains and
neutralising devices each left the gain between 2.2 and 2.6 at tt, against
the 3 that the offset budget needs. Not mended.

Differential buffer: CMOS chain too slow at ss and slow-cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vdd_clk at 1.32 V under the buffers' heavier load (10 mA against
today's 4.8 mA), the restoring stage reached only 0.5 to 0.9 V into the
driver at ss and at slow-cold. Wider pfets, an lvt pfet chain, a pre-driver
and a 3-unit driver were each tried and none switched rail to rail at both.
At that load the rail rejection read 25.4 dB at ss against 26. Not mended.

Cross-coupling the present inverter chains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Half-unit cross-coupled inverters between the p and n chains of the present
cml2cmos (trial copy) widened the spread on the redrawn divider: 8 seeds at
tt gave -8.4 to +6.8 deg against -6.4 to +4.3 deg without them, because the
lines still decide one by one at their own trip points. Not kept.

Crossing rows judged over several values
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff sim ends a row line with the spread of the values when a run prints
a figure more than once, and the crossings script's row pattern required the
line to end at the corner name, so a missed row was reported as an
unreadable line. The pattern now accepts the spread.

18 Differential output buffer, second attempt
=============================================

None of the buffers below was kept, so cml2cmos is still the AC-coupled
inverter chain and the quadrature row stays open. Every run used the
extracted divider of commit f109512 (2.0 mA a latch, 1.5x hold pair) in a
copy of the quad bench that also probes the buffer's inner nodes, run as
``signoff sim`` at one corner with one ngspice thread a run. The figures
are from the schematic of the buffer. The present buffer gives, with
``signoff sim signoff/dilcpll.toml quad --corner tt --samples 30 -j 3`` at
commit f109512, a worst quad_err_deg of 5.41 deg (-5.37 to 5.41, sigma
3.29 deg, 13 of 30 outside 3 deg), 13.9 to 14.7 mV/ps at the buffer inputs,
quad_cml_deg sigma 0.66 deg and 13.6 CPU s a sample.

Mirror-loaded second stage
~~~~~~~~~~~~~~~~~~~~~~~~~~

Structure: 255 fF coupling into a regular-Vt nfet pair of 32/0.15 um on
vdd_clk (0.42 mA measured, 1.2 kOhm loads, shared res_high_po reference
and vcm replica), then two mirror-loaded stages (lvt pair 8/0.15 um, lvt
pfet mirror 4/0.35 um, about 0.25 mA each, one for each output line),
three inverters and the four-unit driver, with and without weak
cross-coupled inverters at the restoring stage.

Result: rail to rail at tt with an fbclk duty of 51.9 %, but the edge gain
at the pair's drains was 1.0 (9.9 mV/ps from 9.9 mV/ps at the gates), the
outputs stayed at a rail at ss and at slow-cold, and 8 seeds at tt gave
-30.7 to +36.9 deg with the latch and -18.4 to +15.4 deg without it.
Mismatch switched on group by group (8 seeds, tt) gave up to 35.7 deg from
the mirror stages alone and about 3 deg sigma from the inverters alone.

Cause: the mirror node turns off slowly through the 0.35 um lvt pfet, so
the output ramp near the inverter trip depends on the mirror's own current
mismatch, and each line then decides single-ended at 8 to 10 mV/ps. Fix:
none. The mirror was dropped.

Source followers to the inverter trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Structure: a 16/0.15 um regular-Vt nfet pair (0.5 to 0.8 mA, 0.75 to
1.2 kOhm) with lvt nfet followers of 4 to 12 um at 0.1 to 0.25 mA, then
the inverters.

Result: the follower outputs sat at 0.34 to 0.53 V and swung 0.1 to 0.7 V,
under the inverter trip (about 0.65 V), so the inverters did not switch at
tt, ss or slow-cold.

Cause: the follower's body effect adds to its gate-source voltage, and the
falling edge is limited by the follower's current source. Fix: none.

Pair loads centred on the trip by a replica loop, on vdd_clk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Structure: the 16/0.15 um nfet pair with 1.0 to 1.2 kOhm loads below a
common 0.75 kOhm level resistor. A loop in cml2cmos_bias (5-transistor
amplifier, shorted copy of the first inverter, a replica branch of one
tail finger on a resistor of the scaled drop) sets the tail current so
that the balanced level of d1_p and d1_n equals the inverter trip.

Result: the loop held the crossing at 6.7, -5.1 and 23.8 mV from the trip
at tt, slow-cold and ss. The pair outputs swung only 0.33 to 0.94 V, and
the first inverters gave 0.21 to 1.21 V at tt and 0.45 to 1.2 V at
slow-cold, so the chain did not reach the rails (fbclk duty 72 to 78 % at
tt) and nothing switched at slow-cold. A regular-Vt nfet in the first
inverter and tapered chains (0.5, 1, 2, 4 units) did not mend it.

Cause: an nfet pair's drains cannot fall below its tail node, so on
vdd_clk the swing around a 0.65 V trip is at most about 0.3 V each way,
too little gate drive for the inverters at 2.4 GHz. Fix: see the next
note.

Pfet pair on vdd with resistor loads to vss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Structure (the last candidate, not committed):
255 fF coupling into a pfet_01v8 pair of 32/0.15 um (4.8 um2) on vdd with
a tail of 20 fingers of 20/0.5 um, 0.83 kOhm loads to a common 0.125 kOhm
level resistor. cml2cmos_bias holds the balanced level at the trip of a
shorted copy of the first inverter through a replica of one tail finger,
one pair device at the pair's current density and the same resistor
segments in series (a single long replica resistor left the crossing 70
to 172 mV high through the contact resistance of the short segments). The
pair gates sit at a pfet replica level (0.34 to 0.49 V). Then a four-unit
first inverter with a regular-Vt nfet and 8 um pfet units, one unit with a
1.5x nfet, two units with half-unit cross-coupled inverters, and the
four-unit driver. Ports: vdd vdd_clk vss pbias vcm in_p in_n out_p out_n,
and vdd vdd_clk vss pbias vcm on cml2cmos_bias.

With the candidate in the project's own benches (uncommitted copy, one
ngspice thread a run) the cml bench divided at 4.4, 4.8 and 5.2 GHz at tt,
ss and ff with an fbclk duty of 48.7, 51.6 and 47.1 %, the four buffers
and their bias drew 4.79 mA from vdd_clk and 3.90 mA from vdd at tt
(present buffers about 4.0 mA in all), and out_ps_per_v_vdd was -13.4,
-4.6 and -7.5 ps/V. The div bench met every row (fb_clock_duty 47.2 to
53.3 %), and the bias bench with its load raised to 6.3 mA gave
rr_worst_db 28.3, 26.1 and 30.1 dB at tt, ss and ff.

Nominal results (design bench): 0.97 mA a buffer from vdd and 1.27 mA
from vdd_clk (with a quarter of the bias cell) at tt. The pair outputs
cross the trip within -5.5 mV at tt, +4.5 mV at ss, -5.1 mV at ff and
+6.5 mV at ff_hot, and -43.7 mV at slow-cold. The fbclk duty is 48.7,
51.3 and 47.0 % at tt, ss and ff and 47.4 % at ff_hot. The edge gain is
1.4 (14.5 mV/ps at the drains from 10.4 mV/ps at the gates at tt). The
outputs switch rail to rail at tt, ss, ff and ff_hot. At slow-cold the
first inverter's output reached only 1.0 V and the chain stopped, as the
present buffer does there (finding 39).

Quadrature: the quad bench with this buffer (30 seeds, extracted divider,
uncommitted copy of commit f109512 with the candidate buffer)
gave the figures of the following table against the present buffer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Present buffer, worst and sigma (deg)
     - Candidate, worst and sigma (deg)
     - Input slope, present and candidate (mV/ps)
     - quad_cml_deg sigma, present and candidate (deg)
   * - tt
     - 5.41, 3.29 (13 outside)
     - 8.09, 2.81 (7 outside)
     - 13.9 to 14.7, 11.3 to 12.0
     - 0.66, 0.78
   * - ss
     - -6.91, 3.87 (16 outside)
     - 9.81, 4.10 (14 outside)
     - 10.2 to 10.7, 8.0 to 8.6
     - 0.82, 0.99
   * - ff
     - -5.15, 3.03 (13 outside)
     - 6.25, 2.49
     - 17.1 to 18.3, 14.3 to 15.3
     - 0.57, 0.67

The sigma fell at tt and ff but the worst seed grew at every corner, and
at ss both grew, because the larger input load (255 fF into a 32 um pfet
pair per buffer, two buffers on each divider output) took about 20 % of
the divider's slope. So the buffer was not kept. Variants with the tail at
1.15 mA (29 seeds at tt: -6.14 to 4.94 deg, sigma 2.93 deg; seed 12 found
no operating point and was stopped after 14 minutes), with load resistors
of four times the area (30 seeds: -5.34 to 8.03 deg, sigma 2.64 deg) and
with that and no cross-coupling (30 seeds: -4.93 to 6.75 deg, sigma 2.78
deg) did not change the picture. A 16/0.15 um pair with the larger
resistors raised the input slope to 13.7 mV/ps but gave -7.44 to 11.56 deg
(sigma 3.56 deg) at tt.

Mismatch was switched on group by group (8 seeds at tt, design bench,
rms of the rising and falling errors). Each group below was added alone to
the divider and the buffers' resistors, and its share is its excess
variance over that base against the 1.74 deg rms with all mismatch on for
the same seeds. The shares do not add to exactly 100 % over 8 seeds.

.. list-table::
   :header-rows: 1

   * - Group with mismatch on
     - rms (deg)
     - Share of the variance
   * - divider only
     - 0.60
     - 12 %
   * - divider and the buffers' resistors (base)
     - 1.31
     - 45 % for the resistors
   * - base and the input pairs and tails
     - 1.35
     - 4 %
   * - base and the first inverters
     - 1.43
     - 11 %
   * - base and the later inverters and drivers
     - 1.68
     - 37 %
   * - base and cml2cmos_bias
     - 1.30
     - 0 %

Cause: every line still decides single-ended. The pair outputs reach the
first inverter at 7 to 8 mV/ps, so a 0.5 % load resistor mismatch (about
2 mV of level) and the inverters' own trip and drive mismatch each move
one line's rising and falling edges in opposite directions, which shows as
errors of opposite sign on the rising and falling crossings. In the worst
seed the stages after the second inverter moved the output crossing by
11 ps. Fix: not found within the power budget (about 36 mW at tt for this
candidate, an estimate from the design bench's supply currents, against
40 mW). A next attempt should keep
the input load at or below the present one, use load resistors of at
least four times the area, and give the later inverters edges of at least
30 mV/ps.

19 Phase noise and random jitter
================================

Phase-noise estimate
~~~~~~~~~~~~~~~~~~~~

Injection record started before the oscillator had settled
    The first injection record began 4 ns after start-up, as the tuning
    decks do. The carrier then drifted by about 9 MHz over the next 40 ns
    (vgate, vsw, the band-bank bias nodes and the control nodes settle with
    time constants of 10 to 30 ns), so the tones at 2 f0 and 3 f0 smeared
    across their neighbours and the fitted gains were up to 20 dB off.
    Clamping the varactor gates and control nodes to their bias until 4 ns
    did not help, because vgate and vsw drift as well. Fix: every record
    starts at 50 ns, where the drift is below 0.2 MHz over the record.

Tone current too small against the residual drift
    At 2 uA a tone, halving the current changed the gains by 1 to 12 dB,
    always upwards, which showed a residual common to both runs rather than
    a non-linearity. Fix: 20 uA a tone. The dominant gains then change by
    less than 0.8 dB when the current is halved.

CPU counted twice for decks run side by side
    simulate.run_ngspice reads RUSAGE_CHILDREN before and after its own
    child, so a deck that finishes on another thread during the window is
    counted in both. The half-current injection showed 200 s against 97 s
    for the full one. Fix: the phase-noise decks read each child's own
    rusage through os.wait4.

Coil alone left floating at DC
    The coil instance used for the inductance at f0 had no DC path, and the
    operating point failed with a singular matrix at its centre tap. Fix: a
    1 GOhm resistor from one end to ground.

Divider floor from its input-referred noise in the latched state
    The first floor took the divider's input-referred noise at the clock
    input with the latches at their DC state, 3.3 uV/rtHz, because the
    latched divider has almost no small-signal gain from its clock. Fix: the
    floor is taken from the integrated output noise over the output slew at
    the crossings.

Carrier drift smeared the harmonic tones at ss
    With a straight line as the phase trend, the hot ss corner left a slow
    wander of 0.05 rad in the record and its m = 2 and 3 gains came out
    near the m = 1 gains, an unphysical result. The tone offsets were also
    fixed to the free run's f0, so the tones around 2 f0 and 3 f0 moved by
    2 and 3 times any carrier shift and two groups came within one record
    bin of each other. Fix: one free slot between harmonic groups, and each
    tone's basis integrated along the measured carrier phase with a
    fifth-order polynomial for the drift. The half-current check then agrees
    within 0.31 dB on every gain that matters.

Baseband tones read below the quasi-static gain
    The baseband tones at 10 to 35 MHz sit above the poles of the slow bias
    nodes, so the tail's tone gain was half its DC gain and the varactor
    gates' a sixth, with large quadrature parts. Fix: the tail and gate
    ports take gamma_0 from a DC push (20 uA, 2 uA at the gates) against the
    free run, as the dissertation's chapter 9 does for its DC perturbations.

Noise decks of the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**.noise after a DC sweep wrote no spectrum.** ngspice numbers its plots with one counter for every analysis, so after two DC sweeps the first noise spectrum was noise2, and ``setplot noise1`` failed. Fix: ``setplot previous`` right after each noise analysis, with the reader failing on a plot that has no frequency column.

**Noise analysis at the ref_buf switching point did not converge.** The noise analysis's own operating point tried the direct solve first and stopped with too many iterations, and the cml2cmos analysis found no AC input. Fix: ``.options noopiter`` as in the other model decks, and ``ac 1`` on each input source.

**ref_buf switching point cost 19 s of CPU.** A 1 mV DC sweep over the whole input range solved 1600 points of a deck that holds the bias and vreg_clk. Fix: a 10 mV sweep to find the crossing, then a 0.2 mV sweep of 20 mV around it (5 s).

**The feedback cml2cmos floor came out at 0.34 ps.** Its input-referred density rises below the AC coupling corner, where the self-biased stage removes its own slow noise, and that density was held flat below the corner. Fix: the output noise is referred to the input by the gate's largest gain for every gate, which gives 0.06 ps for the whole feedback chain at tt.

**The pump noise deck failed at ff on a NaN device noise.** At ff (-40 C) ngspice gave NaN for the channel noise of the vmid mux switch (xsmd in cp_prop), which carries no current at lock, and left it out of the total. Fix: the switch's 4kT/g_ds from its operating point, in series with vmid, is carried to the held node by the measured AC transfer from a voltage in series with the vmid pin. Any other NaN device still fails the deck.

**The phase-noise estimate failed at ss on its tone plan.** Two injected tones lay closer than the record resolves, so the estimate raised and rj_ps was not printed at ss. The phase-noise estimate's later tone plan, with a free slot between harmonic groups, fixed it.

20 Differential output buffer, third attempt
============================================

Every run below used copies of commit 07ee644 whose cml2cmos was the
candidate, with the extracted divider, in a copy of the quad bench that also
writes the buffer's inner nodes, run as ``signoff sim`` at one corner with one
ngspice thread. Slopes are those of the differential voltage at its zero
crossing unless marked single-ended. The figures are from the schematic of the
buffer.

Where the present buffer loses its edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the divider gives 14.9 mV/ps and the coupled gates 12.6 mV/ps. The
three self-biased stages give 13.7, 23.6 and 30.9 mV/ps and the outputs
33.3 mV/ps, that is 6.6 to 17 mV/ps on each line. The stages run as linear
amplifiers with a gain of 1 to 1.7 at 2.4 GHz. The feedback resistors of
stages 2 and 3 feed a node that the stage before drives, so those stages are
not centred on their own trip and their trip mismatch is not cancelled. At
slow-cold (vdd_clk 1.37 V) the first stage gives 0.45 to 0.74 V, the second
0.57 to 0.63 V and nothing switches after it, because the threshold sum of
the regular-Vt pfet and the lvt nfet nearly fills the rail.

First pair on vdd
~~~~~~~~~~~~~~~~~

Structure: 72 fF coupling into a 16/0.15 um nfet pair (four fingers), tail and
gate common mode from one shared branch (a res_high_po reference on vdd_clk,
a pair replica on a lift resistor), res_high_po loads.

Result: with an nfet_01v8 pair the edge gain (drain slope over gate slope)
was 2.5, 2.5 and 2.3 at tt for 1.0, 1.5 and 2.0 mA with loads scaled to keep
the swing (2.35 to 2.2 at ss), so current alone does not raise it. With
1.2 kOhm loads to vdd at 1 mA it reached 2.9, and 3.4 with an lvt pair
(3.8 into a light next stage), with the outputs at about 1.1 V common mode and
0.55 V a side. The coupling passes about 71 % of the divider's slope.

Cause of the miss: every way of bringing those outputs to the trip of an
inverter on vdd_clk (0.6 to 0.7 V) lost 30 to 50 % of the slope. lvt nfet
followers sat at 0.42 to 0.50 V and halved the slope. An nfet pair on vdd_clk
had a gain below 1, because its tail rides on its highest gate and its outputs
cannot fall below the tail. A pfet pair on vdd ran out of tail headroom with
its gates near 1 V. A current-sink level shift with a bypass capacitor cut
the pair's slope to 26 mV/ps and the restoring stage did not reach the rails.
Loads to vdd_clk left the common mode at 0.8 to 0.95 V or pushed the pair into
triode. Inverters fed straight from the pair, with the common mode set by a
shared level resistor or with an lvt pfet to raise their trip, swung but gave
a duty of 68 to 90 %.

Present buffer with lvt pfets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every pfet of the present chain was changed to pfet_01v8_lvt 6.5/0.35 um.
slow-cold then switched in part (0 to 1.16 V, duty 37 %). Over 16 seeds the
worst quadrature error was 3.97 deg at tt and 3.20 deg at ff, against 5.37
and 5.15 deg for the present buffer on the same sample numbers, but 21.5 deg
at ss against 6.91 deg, because at ss and 125 C the lvt pfets at 0.35 um are
too slow and the outputs reached only 1.09 V. A parallel lvt pfet beside each
regular pfet did not make slow-cold switch. The retuned chain below takes
this further.

First pair on vdd with a level loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Regenerative stage after the pair did not follow the crossing
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Regular-Vt nfet pull-downs (4 um) gated by the pair's drains, without a
tail or over a shared 0.3 to 0.4 kOhm source resistor, into cross-coupled
pfets of 2 to 10 um on vdd_clk. The pair's low level (0.5 to 0.75 V) left
the off nfet conducting, so each side flipped where its own nfet overcame
the held pfet and not at the crossing. The nodes rose early and fell over
about 150 ps, and wck duty was 0 to 23 % at tt. Cause: the flip point is a
ratio of two single-ended currents. Fix: none, the stage was dropped.

Restoring inverters from the pair without a common-mode loop
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the pair's common level set by a fixed 0.55 kOhm resistor the wck duty
was 53 % at tt and 47 % at ff, but the restoring stage stuck at ss and the
duty was 81 % at slow-cold. Cause: the pair's common level follows vdd and
the I R product, and the inverter trip follows vdd_clk and the process, so
the two drift apart by about 0.1 V over the corners. Fix: a replica of the
input stage in cml2cmos_bias and a loop that trims the pair's common node.

Regular-Vt pfets in the restoring stage stopped at slow-cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With 6.5/0.15 um regular-Vt pfets (also 9 um, and with a 2 um low-Vt pfet
beside them) the restoring node reached only 1.1 to 1.2 V at slow-cold and
the drivers did not switch, although tt and ss gave 49 to 50 % duty. Fix:
low-Vt pfets of 6.5/0.35 um in the restoring stage only. Low-Vt pfets in the
pre-drivers and drivers as well slowed the chain and broke ss.

Common-mode trim pfet made each buffer's delay depend on its own mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the whole stage current through a 16/0.15 um trim pfet, a 5 % wider
pfet in the wck buffer alone moved quad_err_deg by 4.3 deg, and a 2.5 %
stronger tail by 2.1 deg, both edges the same way. Mismatch switched on
group by group (8 seeds, tt) put 40 % of the variance in the tail and the
trim pfet. Cause: the delay through the pseudo-differential chain depends on
the pair's common level against the inverter trip, at about 0.17 deg/mV.
Fix: a fixed 0.6 kOhm resistor carries most of the current and the pfet
only trims, which cut the same test to 0.35 deg and that group to nothing.
At ss, where vdd is lowest, the pfet carries about half the current again,
and the per-buffer duty spread over 16 seeds grew to 42 to 59 %.

Replica resistors did not match the loads
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first replica used single resistors of four and two times the value at
the same and half the width. The head resistance of res_high_po does not
scale with length, so the buffer's common level sat 37 to 70 mV under the
replica's. That offset happened to centre the duty, and a replica built from
the buffer's own segments gave 44 % at tt and 39 % at ss. Fix: replica from
identical segments in series, and the offset made explicit as a shortened
load segment (0.45 kOhm).

Cross-coupling of restoring-stage strength
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cross-coupled inverters equal to the restoring units latched and never
switched. Half that strength switched but raised the delay sensitivity to
the pair's common level (6.4 deg for the 5 % trim pfet test against 4.3).
The quarter-strength pair was kept.

Remaining spread
^^^^^^^^^^^^^^^^

At tt the 16-seed spread fell from 3.32 to 2.38 deg sigma and at ff from
2.95 to 1.81 deg, but at ss it rose from 3.99 to 5.52 deg. With mismatch
switched on group by group (8 seeds, tt) the restoring stage held about
half of the variance, the input pair a third and the load resistors a
quarter. The restoring stage decides at the pair's drains at 15 to 20 mV/ps
differential, and its low-Vt pfets carry 10.9 mV um of threshold mismatch.
A regular-Vt input pair, loads of twice the width and regular-Vt pre-driver
nfets gave the same tt sigma (2.40 deg) and broke slow-cold, and 40 % more
stage current raised the drain slope only from 15.8 to 17.8 mV/ps. Not
mended.

Complementary differential stages on vdd_clk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

None of the buffers below was kept, so cml2cmos is still the AC-coupled
inverter chain. Every run used the extracted divider of commit 07ee644 in a
copy of the quad bench that also probes the buffer's inner nodes and the
vdd_clk current of the four buffers and their bias, run as ``signoff sim``
at one corner with one ngspice thread a run. The buffer figures are from its
schematic. Seeded runs took 16 samples, and the present buffer was run over
the same sample numbers with ``signoff sim signoff/dilcpll.toml quad
--samples 16`` at commit 07ee644.

Tails of the complementary pairs never saturate
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Stage 1 was a complementary pair (lvt nfet 3/0.15 um, lvt pfet 4/0.35 um)
whose nfets share a tail from the shared nbias branch, with a 19 kOhm
self-bias resistor from each output to its own gate, and stage 2 the same
pair without the resistor. Held at its trip point on vdd_clk, such a stage
draws only tens of uA (estimate from DC sweeps of the devices), so a 0.4 mA
tail sat in triode with its drain at 30 mV at tt and 15 mV at slow-cold.
The tail was then only a shared source node and did not steer current. A
tail of 0.1 mA did saturate (drain at 0.17 V), but the pair's low level
stayed above 0.45 V and the outputs stopped at tt. Biasing the stack in
strong inversion with the tail saturated needs about 1.8 V at tt with
devices inside the present input load (estimate from the same sweeps).
Fix: none. The tails were left in triode.

Second stage common mode set by device ratio
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The DC-coupled second complementary stage has no common-mode control of its
own, and its output level under a large input follows the ratio of its
pull-up to pull-down strength. At ss the mean of b_p was 0.58 V with a
4 um lvt pfet and the outputs reached only 0.67 V, and 0.85 V with 6 um and
the outputs stayed above 0.67 V. With 5 um the outputs switched at ss, but a
1 um change in either direction lost the corner. Fix: 5 um, then the
common-mode hold of the next note.

Half-unit inverters as common-mode hold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Two 6 kOhm resistors from b_p and b_n to a common node that drives a
half-size restoring inverter back onto each output hold the common mode at
the restoring stage's trip and limit the stage's DC differential gain. At
tt, 16 seeds gave -4.37 to 5.75 deg (sigma 3.04 deg, 5 outside 3 deg)
against -5.37 to 4.87 deg (sigma 3.32 deg, 7 outside) for the present
buffer, and at ff -3.71 to 3.97 deg (sigma 2.32 deg, 3 outside) against
-5.15 to 3.75 deg (sigma 2.95 deg, 7 outside). At ss the outputs switched
rail to rail in only 3 of 16 seeds. Fix: none for ss. With 3 kOhm the
nominal ss run already lost the complement (wck_p and wck_n duties 49.5 and
66.0 %).

Seeded runs fail at ss
^^^^^^^^^^^^^^^^^^^^^^

Every variant with lvt pfets in both pairs that switched in the nominal ss
run failed over seeds at ss. Only 1 to 12 of 16 seeds switched rail to
rail, and single-ended duties ranged from 16 to 97 %. In the candidate the
stage-1 output slope at ss is only 8 mV/ps differential (4 mV/ps a side),
the restoring stage reaches 7 to 9 mV/ps a side, and no stage after the
self-biased first stage carries DC feedback, so the trip mismatch between
stages moves each line's level by the second stage's gain. A 19 kOhm
feedback on the second stage, the common-mode hold, a 19 or 10 kOhm
feedback on the restoring stage and regular-Vt pfets in the second stage
were each tried. A 19 kOhm feedback on both the second and the restoring
stage, without the latch, came closest, with 12 of 16 seeds switching and
8.50 deg sigma (12 of 16 outside 3 deg) against 3.99 deg for the present
buffer. Fix: none.

Feedback on every stage leaves ss short of the rail
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the present stage's pfets (pfet_01v8 13/0.15 um) in stage 1 and a
19 kOhm feedback on each line of the second and the restoring stage, the
crossings at ss stayed measurable in all 16 seeds (-7.02 to 8.39 deg, sigma
4.46 deg against 3.99 deg for the present buffer). The outputs then reached
only 0.83 to 1.25 V with single-ended duties of 23 to 38 %, and the nominal
duty was 34.7 % at ss and 44.1 % at ff_hot. The cause was not isolated.
Fix: none.

Shared tails and a latch on the present units
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Both differential stages built from the present units (lvt nfet 3/0.15 um,
pfet_01v8 13/0.15 um), with the shared triode tails, 19 kOhm feedback on the
second and the restoring stage and a 0.3-unit latch, switched rail to rail
with duties of 51.8 to 53.8 % at tt, ss, ff and ff_hot. Over 16 seeds they
gave sigmas of 3.48, 4.61 and 3.12 deg at tt, ss and ff against 3.32, 3.99
and 2.95 deg for the present buffer. The tails, which sit in triode, and the
latch give nothing at this current. Fix: none.

Lvt pfet chains too slow at ss
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With lvt pfets (4/0.35 um units) in the restoring stage and the drivers,
the outputs at ss reached only 0.15 to 1.21 V, and three restoring units or
regular-Vt 6.5/0.15 um driver pfets still left 0.07 to 1.30 V. That chain (lvt
restoring units, regular-Vt drivers) gave -9.44 to 6.58 deg (sigma
5.13 deg) over 16 seeds at tt.
Fix: regular-Vt restoring and driver units, as in the present buffer.

No variant switches at slow-cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ss, 1.71 V, -40 C, vdd_clk is 1.34 to 1.36 V. A regular-Vt
6.5/0.15 um pfet gives 2 uA at 0.9 V source-gate voltage there, so
restoring and driver units of that pfet stay off, and with lvt pfets the
chain is too slow at ss (previous note). The stage-1 output swings 0.31 to
1.03 V at 7 mV/ps differential, and the restoring stage either latched or
stayed near one rail. Fix: none.

Pair tails from the output common mode
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Driving both tails of the second stage (lvt nfet and lvt pfet, four and
twelve units) from the common mode of its outputs centred b at 0.71 to
0.76 V at ss and slow-cold, but the stacked tails took the headroom and
the stage's differential slope fell to 4 to 11 mV/ps. A pfet tail alone
under the same feedback put the common mode at 0.53 V at tt and 0.35 V at
slow-cold. Fix: none, both dropped.

Cross-coupled restoring stage held its state
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At slow-cold, half-unit cross-coupled inverters between r_p and r_n held
one state while b swung 0.37 to 0.87 V, so the outputs stopped. A 0.3 unit
latch did not stop at ss, but the drivers then did not reach the rails.
Fix: none at slow-cold.

Regular-Vt devices in the pairs and later stages
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Regular-Vt pfets of 13/0.15 um in both pairs, the present stage's input
load, gave -7.44 to 13.11 deg (sigma 5.62 deg) over 16 seeds at tt. Adding
regular-Vt nfets (4 um in the second stage, 2 um restoring units) for their
lower threshold mismatch gave -32.7 to 57.8 deg. The cause was not analysed.
Fix: none, lvt pairs and lvt nfets kept.

Seed without an operating point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the second stage's pfet at 5 um and no common-mode hold, sample 8 at
tt failed gmin and source stepping and was stopped after 3 minutes in the
pseudo-transient operating point. Not mended, as that variant was dropped.

Present single-ended chain, retuned
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every variant below keeps the AC-coupled chain of self-biased inverters and
its ports. Seeded figures come from the quad bench itself.

Regular-Vt driver behind an lvt chain
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Stages 1 to 3 with lvt pfets of 6.5/0.35 um and the four-unit driver with
its regular-Vt pfets plus a 3/0.35 um lvt pfet a unit reached only 0.81 V
at wck_p at slow-cold (duty 21.5 %) and 39.8 % duty at ss. At -40 C the
regular-Vt pfets charged the 70 fF load at about 8 mV/ps, so wck_p never
rose before c turned round. Fix: lvt pfets in the driver as well.

Wider pfets in stage 3 or the driver
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the lvt chain, a 13 um driver pfet slowed c to 15.5 mV/ps at slow-cold
(22.8 with the mixed driver above) and left wck_p at 34.6 % duty. A 10 um pfet in stage 3 and the
driver raised the mean of c to 0.92 to 0.99 V and the outputs stayed low
(duty 13.5 to 15.9 % on fbclk at ss and slow-cold). Stage 3 was loaded, and
its trip moved away from that of stage 2. Fix: stages 1 and 2 share one
unit, and stage 3 is trimmed with small extra devices.

Stage-3 nfet length swings the duty
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the open chain the duty at the outputs followed the strength of stage 3.
A 3/0.15 um nfet gave 62.8 % at ss and 50.7 % at slow-cold, a 3/0.3 um nfet
26.0 % and 26.6 %. The mean of c against the driver's trip sets the duty,
and stage 3 alone sets that mean. Fix: the 3/0.15 um nfet with a short
regular-Vt pfet beside the lvt pfet, which adds pull-up at 125 C only. A
5/0.15 um pfet put the duty at 47.0 to 52.6 % over the five corners.

Open lvt chain spreads at ss
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The open chain with lvt pfets, 3/0.3 um nfets in stages 1 and 2 and the
trimmed stage 3 met the duty and rails at tt, ss, ff, slow-cold and ff hot.
Over 16 seeds it gave -3.95 to 2.34 deg at tt and -2.94 to 1.70 deg at ff,
but -12.41 to 17.58 deg (sigma 8.34 deg) at ss, and 2/0.2 um nfets gave
-21.95 to 16.78 deg at ss with one seed stopped at the 2-minute limit.
Probed over 8 seeds at ss, the mean of c moved from 0.69 to 0.79 V and the
mean of wck_p from 0.49 to 0.78 V, and over 16 seeds the single-ended duty
of the outputs spread from 39.9 to 61.5 %. At ss the chain is slow (b at 12.5 mV/ps against 20.8 for the
present buffer), so the trip mismatch of stage 3 reaches the driver as a
level shift. Fix: the stage-1 gate is biased from c, next note.

Loop from c to the stage-1 gate
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A 40 kOhm resistor from c to g in place of the stage-1 feedback and without
the stage-2 and stage-3 resistors held the duty at 53 % over 16 seeds at tt
with the present devices, but seed 10 gave irregular crossings (87 deg) and
the outputs skipped edges at slow-cold. With lvt devices the same loop
skipped edges at ss and slow-cold. With the stage-2 and stage-3 resistors
kept, 40 kOhm still gave irregular edges at slow-cold (quad_err_deg 10.3
nominal), while 100 kOhm met every corner. The kept loop uses 100 kOhm and
settles within 0.05 % of duty by 10 ns (tt and ss, 30 ns pre-roll copy).

Smaller first stage
^^^^^^^^^^^^^^^^^^^

The lvt stage-1 unit has about twice the gate area of the present one, so
the divider's slope at tt fell from 14.9 to between 12.2 and 13.3 mV/ps. Each way to
shrink stage 1 failed at ss or slow-cold: one unit or a 3.5/0.35 um pfet in
front of the larger stage 2 gave 4.8 to 7.7 mV/ps at a, and tapers of 1, 1,
1.5 to 2 and 2 to 3 units and a five-stage chain left wck_p off a rail or
its duty outside 45 to 55 % at ss or slow-cold. Not mended.

Lvt only in the first stages
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

An lvt first stage (3.5/0.35 um pfet) ahead of the present stages raised
the slope at a from 13.7 to 18.1 mV/ps at tt, but at slow-cold the
regular-Vt stage 2 held b between 0.09 and 0.83 V and nothing switched. With
stages 1 and 2 in lvt, wck_p stayed between 0.33 and 1.13 V at slow-cold
and the duty fell to 40.0 % at ss. An lvt pfet beside the regular-Vt pfets
of stage 3 and the driver made both corners worse. A regular-Vt stage after
an lvt stage sees a level set by the lvt trip, about 70 mV above its own
at -40 C (0.65 against 0.58 V). Not kept.

Longer nfets with the present pfets
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

3/0.3 um nfets in stages 1 to 3 with the present pfets gave -6.23 to 6.08
deg (sigma 3.40 deg) over 16 seeds at tt against 3.32 deg for the present
buffer, and nothing switched at slow-cold. Not kept.

Loop from c rings with static inputs
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the divider replaced by static CML levels, the buffer with the
100 kOhm loop oscillated rail to rail at wck_p and fbclk at tt and ss (0.00
to 1.44 V), was static at slow-cold and rippled 0.56 to 0.75 V at ff hot.
The present buffer sat at 0.67 V at tt. The three inverters and the
resistor form a ring. With 300 kOhm the ripple fell to 0.75 to 0.97 V at
tt, and with 1 MOhm to 0.79 to 0.91 V, but the duty at 10 ns then lay 2 %
(300 kOhm) and up to 26 % (1 MOhm, ss) away from its value at 30 ns, so the
quad bench's pre-roll no longer reaches the settled state. Not mended.

21 Clock path at cold and at slow room temperature
==================================================

Every figure below comes from ``signoff sim signoff/dilcpll.toml clockpath``
and ``signoff sim signoff/dilcpll.toml cml`` (one ngspice thread a run), on
commit 70f1411 or on copies of it whose cml2cmos was the candidate, with the
extracted divider and the buffers from their schematic. Attempts 1 to 3 ran
an earlier form of the clockpath deck (20 ns, fb_div2 judged within 2 % of
its half period), whose judgement of wck and dqs is the same.

What failed
~~~~~~~~~~~

The clockpath bench gives no clock (wck_p and dqs_p not crossing half of
vdd_clk, fb_div2 still) at tt, 1.71 V, -40 C (wck_p swings 0.30 V on a
1.38 V rail), ss, 1.71 V, -40 C (0.06 V), ss, 1.89 V, -40 C (0.69 V on
1.44 V) and ss, 1.71 V, 27 C (0.56 V). Swept in 10 C and then 5 C steps
(``--at temp=...``), the clock stops at -25 C and runs at -20 C (tt,
1.71 V), stops at 40 C and runs at 45 C (ss, 1.71 V), stops at 15 C and runs
at 20 C (ss, 1.89 V), and runs at every temperature with typical transistors
at 1.89 V and with fast transistors. Cause: the regular-Vt pfet's threshold
and the lvt nfet's together nearly fill the 1.33 to 1.44 V that vreg_clk
gives, so the self-biased stages sit near weak inversion and lose their gain
at 2.4 GHz.

Attempts
~~~~~~~~

1. Every pfet pfet_01v8_lvt 6.5/0.35 um. wck and dqs run at all 18
   crossings and tspc_div12 divides by 12, but at ss and 125 C the chain is
   slow: wck duty 42.4 % and fb duty 42.4 % at ss (fb_clock_duty needs 45
   to 55 %), 5.2 GHz not divided at ss (cml_divides_5g2), output pushing
   -87.2 ps/V at ss against -54.7. Not kept.
2. The same with 10/0.35 um lvt pfets: duty 41.8 % and pushing -190 ps/V at
   ss, because each stage loads the one before more. Not kept.
3. The present 6.5/0.15 um regular-Vt pfet with a 6.5/0.35 um lvt pfet
   beside it in every unit: the added gate load slows the chain, no clock at
   ss, 1.71 V, -40 C (0.56 V) or at ss, 1.71 V, 27 C (0.94 V), and 4.8 GHz not
   divided at ss. Not kept.
4. The lvt chain with a regular-Vt pfet (2.5/0.15 or 4/0.15 um a unit)
   beside stage 3, or beside stage 3 and the driver: no clock at ss and
   125 C (0.76 to 0.93 V), and some runs at tt and ff found no operating
   point by gmin or source stepping. Not kept.
5. The lvt chain retuned for ss and 125 C: an 8.5/0.35 um lvt driver pfet
   runs at every crossing but gives a duty of 45.2, 54.1 and 56.1 % at ss,
   tt and ff and -124.9 ps/V of output pushing at ss; 0.18 um nfets gave
   40.1 % at ss, three stage-3 and five driver units 39.4 %, and 5 um pfets
   in stages 1 and 2 32.3 %. Not kept.

Next step: the buffer of architecture section 2, whose first decision is a
current-mode pre-amplifier on vdd and whose CMOS chain has lvt pfets sized
for ss and 125 C (cml2cmos_differential in signoff/pending), or a rail for
the chains that rises where their thresholds do; either needs its output
pushing and the supply-induced jitter row rerun.
