.. ------------------------------------------------------------------------------
.. design_failures.rst    design failures, their causes and fixes
.. ------------------------------------------------------------------------------

==============================
rapier-driver design failures
==============================

Each section gives a failure that a bench showed, its cause and its fix.
Sections 1 to 8 describe the first circuit, and the figures in them are of
that circuit. Every figure comes from the schematic, in a run of
`signoff sim signoff/rapier.toml BENCH --corner CORNER` at the typical corner
unless another corner is named, or in ngspice runs of edited copies of such a
run's netlist where the text says so. Sections 20 to 22 concern the envelope
model and its bench, and name their own runs.

1 Gain peak and mu below 1 near 0.75 GHz
========================================

The first sparam run gave mu_min of 0.984 at 0.74 GHz, with S21 peaking at
21 dB there. The 10 nH driver choke resonated with the 2.6 pF interstage
shunt capacitor, and the lumped coil has a Q well above 6 below the band, so
the driver saw several hundred ohm. A 3 nH choke moved the peak to 1.15 GHz
and gave an output reflection above 1 there.

The 10 nH choke was kept and fed through a 17 ohm rsil resistor from VCC,
which loads the tank below the band and costs nothing at 2.45 GHz. The
stage-3 base loading went from 10 ohm to 6.7 ohm. mu_min became 1.0000006, at
1 MHz. The resistor was later halved (section 10).

2 Driver margin below 6 dB
==========================

With the heavier base loading stage 3 needs more drive, and the 6 mA driver
came to 1 dB compression only 5.2 dB above its level at chain P1dB. The
driver was raised to 8 mA (0.4 mA an emitter, 62.5 ohm degeneration).

3 Measurement errors in the S-parameter deck
============================================

ngspice 45 crashed with a segmentation fault on a `let` of mu and on `meas`
after an `sp` analysis of the whole circuit. The deck now only writes the
four S vectors, and mu is computed from the raw file in Python.

4 AM-PM depends on the time step
================================

With gear integration a 10 ps maximum step read AM-PM 0.5 degree lower than
a 5 ps step. Trapezoidal integration at 10 ps agrees with gear at 5 ps
within 0.01 dB in P1dB and 0.03 degree in AM-PM, at half the CPU time, so
the RF transients set method=trap.

5 Supply ripple through the IREF host capacitance
=================================================

Capacitance from the IREF pin to ground shares charge with the 100 pF gate
bypass on every supply step, so V_SG and both mirror currents move with the
rail. The ripple bench at tt gave am_pp_db of 0.18 dB with 1 pF at the pin,
0.30 dB with 5 pF and 0.43 dB with 10 pF, all with the first 100 pF gate
bypass. The pin table then limited the host capacitance to 1 pF, every bench
carries that 1 pF, and the bypass is 250 pF.

6 Supply ripple through the mirror gate and the ref nodes
=========================================================

With the first bypasses (100 pF on the gate line and on each ref node) the
ripple bench read 0.18 dB at tt and 0.23 dB at slow_cold. Runs on edited
copies of the tt netlist split the paths. Ideal mirror currents with self-heating off
still left 0.15 dB, all of it in spikes at the supply edges: the 2 pF
interstage block and the drain junctions of the mirror PMOS put their charge
on ref3 and ref2. With those spikes gone under larger ref bypasses, a slow
square of about 0.13 dB remained, and a probe run showed V_SG stepping
0.4 mV with every 30 mV edge. The overlap capacitance of the 6 mm of output
PMOS and the host capacitance pull the gate line toward ground against its
bypass. A longer mirror L (1 um) made no difference, and self-heating off
took only 0.01 dB.

The ref3 bypass went to 300 pF, ref2 to 200 pF and the gate bypass to
250 pF, which brought tt to 0.12 dB. Section 13 gives the bypasses of the
circuit as it is now.

7 Wake-up with a large gate bypass
==================================

With the gate line lifted to VCC in power-down, the 250 pF bypass had to be
discharged by the 200 uA reference on every wake-up, and the settling time
at tt rose from 0.37 us to 0.81 us. A PMOS pass switch between the reference
diode and the output gates then kept the bypass charged, but at slow_cold it
sat near threshold at 0.6 V, isolated the output gates from the bypass and
raised the ripple there to 0.36 dB.

The mirror outputs are now switched by a PMOS header in their sources. The
reference diode stays on with the host's current in power-down, so the gate
line keeps its V_SG. The header drops 4 mV at slow_cold, and an always-on
copy in the reference source, scaled to the reference current, keeps the
ratio.

8 Slow runs at slow_hot
=======================

At slow_hot every bench ran ten to fifteen times slower than at tt with the
same number of time points and Newton iterations, and the wake-up run did not
finish in 30 minutes. The slowdown needed both hbt_wcs and 85 C together with
HBT self-heating, and it came from the pivot search of ngspice's default
Sparse 1.3 solver. The KLU solver, set for every run in the sign-off
configuration, brought the 5 ns test run from 14 s back to 1.4 s, as fast as
tt. The benches use no .noise analysis, which KLU does not support.

9 Mirror ratio over 100 samples
===============================

The first replicas kept ten samples under 10 %, but
`signoff sim signoff/rapier.toml bias --corner tt --samples 100` gave a worst
of 12.82 % (stage 3) and 9.54 % (driver). The stage-3 ratio had a standard
deviation of 4.1 %, above the 3.4 % of the budget, because the kit's area
draw also scales each device's own emitter and base resistance, so only the
added ballast relieves the mismatch.

QR3 of 8 emitters brought the stage-3 deviation to 3.1 %, and QR2 of 6 the
driver's to 3.1 %, but the worst sample at fast_hot was still 11.80 %. A
stage-3 ballast of 55 ohm (25 mV) brought the deviation to 2.4 %, and the
trimmed replica resistors centred the mean between tt and fast_hot. The
worst of 100 samples is now 8.006 % at tt and 9.100 % at fast_hot
(doc/mismatch.rst). The heavier ballast costs stage-3 gain, and PAE at tt
fell from 18.6 % to 17.6 %. The alternative of 12 replica emitters with the
13 mV ballast kept the PAE but took 55 mW at tt and left AM-PM at
2.66 degrees at slow_hot, against 1.65 degrees with the heavier ballast, so
it was not used.

10 Driver margin after the ballast change
=========================================

With the 25 mV stage-3 ballast the driver's own 1 dB point lay only 4.55 dB
above its level at chain P1dB at tt. Raising the driver to 10 mA gave
4.46 dB, because the driver compresses at its collector swing and not at its
current. Halving the feed resistor to 8.5 ohm gave back 65 mV of collector
headroom and 5.54 dB of margin at tt, with the lowest mu from 0.5 to 10 GHz
unchanged. A 4.3 ohm feed gave only 5.65 dB, so the 8.5 ohm resistor was
kept. The margin stays under the 6 dB that the design review asks (5.50 dB
at tt and 3.97 dB at slow_cold in the sign-off run), and the chain P1dB
meets its row with 1.52 dB to spare at slow_cold.

11 Probes inside the drawn core
===============================

The bias bench summed the collector currents of the 64 fingers and of QR3
by device name. The extracted core has renumbered devices and emitter nets
named by the layout, so ngspice found none of them. The bench now takes the
stage-3 collector current from choke 3, the stage's base current from the
drop across the base resistors (with a copy of one rsil in the bench for its
value at the corner), and the QR3 current from the ref3 mirror output less
that base current. The figures are emitter currents, and on the schematic at
tt the stage-3 ratio error reads 0.798 % by either method. The compression
bench takes Vce to ground for the same reason.

12 Open collector in the first drawn replica
============================================

The kit's npn13G2 cell places its subcell mirrored, so the collector strip
ends 50 nm short of where the subcell's own coordinates put it. The first
diode link of the replica started at that end and left a gap, which the
kit's KLayout LVS reported as a device with a floating collector. The links
now start inside the strips.

13 Supply ripple after the mirror was doubled
=============================================

The larger replicas of section 9 doubled the mirror outputs, and the ripple
bench at slow_cold read 0.216 dB with 1 pF on IREF. Edited copies of its
deck switched one path off at a time: ideal mirror currents gave 0.070 dB,
ideal V_SG alone 0.133 dB, no host capacitance 0.206 dB and a clean driver
feed 0.206 dB. At slow_cold the mirror outputs keep 0.13 V of Vsd in the
ripple trough, so their output conductance and their gate-drain coupling
into the gate line both pass each rail step. A probe run showed the ref3
current stepping 3.0 % with each edge.

The gate bypass went to 750 pF and the ref bypasses to 500 pF (ref2) and
750 pF (ref3). With a 500 pF gate bypass the host capacitance set the limit
at fast_cold (0.169 dB with 10 pF), which the 750 pF bypass brought to
0.142 dB. A mirror L of 1 um at twice the width also lowered the ripple but
slowed wake-up from a long power-down to 0.638 us at slow_cold, so it was
not used. The bypasses now take 1.333 mm^2.

14 Host capacitance ignored in the command benches
==================================================

`--at ciref=10p` changed nothing in the ripple bench, because the harness
set its default after signoff's header in the command bench's own deck. The
command benches now restate the header's parameters below the harness, as
signoff does for a plain deck.

15 Wake-up from the DC power-down state
=======================================

After a long power-down the header node sits lower than after the 200 ns
power-down of the first bench, and the header needs about 100 us to settle
at tt and 27 C after entering power-down (at slow_cold and -20 C it was
still falling at 2 ms). The wake-up bench now starts from the DC power-down
state and the powerdown bench reads there. Wake-up took 0.281 us at tt with
the first bypasses. With the larger ones of section 13, and judged against
the powered-on reference gain rather than the record's last sample, it takes
0.478 us at tt and 0.509 us at slow_hot.

16 Power-down current at the fast corners
=========================================

At ff and 85 C the power-down current misses the 1 uA stretch row. In
power-down the header node floats near 1.04 V, where the header's off
current equals the subthreshold current of the mirror outputs into the
grounded ref nodes. Device probes at fast_hot, in ngspice runs of an edited
copy of the netlist of `signoff sim signoff/rapier.toml powerdown --corner
fast_hot --schematic` with a 0 V source at each terminal of the bias
devices, split the 2.161 uA of the first header as the table below shows.

====================================== ========
Path                                   Current
====================================== ========
Header channel                         1.980 uA
Drain junctions of the mirror outputs  118 nA
Gate leakage of the mirror outputs     38 nA
Gate leakage of the always-on copy     16 nA
Header well                            8 nA
npn stages and output network          0.5 nA
====================================== ========

The header holds only 0.29 V when off, so a stack of two minimum-length
devices at twice the width lowered its current by 8 % only. The first
header also had 20 um fingers, twice the 10 um to which the kit's lv MOS
model is fitted, and above about 13 um the model's off current falls
steeply with finger width, which no data supports. With 10 um fingers and
the on-state drop held at about 3.5 mV at slow_cold, `signoff sim
signoff/rapier.toml powerdown --corner fast_hot` reads 6.299 uA for
L = 0.13 um (the first header), 3.288 uA for L = 0.25 um and 3.378 uA for
L = 0.35 um. The header is now 7.48 mm at L = 0.25 um in 10 um fingers,
with its always-on copy at the same length. The row stays missed after
three recorded attempts (the first header, a 0.25 um header of 20 um
fingers, and the stack and length sweep above). The larger header raises
the PD pin capacitance from 6.7 pF to 22.8 pF at tt.

17 Ripple at fast_cold on the low supply
========================================

With 10 pF on IREF the ripple row held at the five corners and at the four
crossings, but fast transistors at -20 C on the 1.08 V supply read
0.2114 dB. The cold, low supply leaves the mirror outputs 0.170 V of Vsd,
and the fast process puts V_SG at 0.391 V, where the host capacitance's
share of each rail step matters most. At that corner
`signoff sim signoff/rapier.toml ripple --corner fast_cold --at vdd=1.08
--at ciref=1p,2p,3p` reads 0.1642161, 0.1695346 and 0.1748321 dB. The pin is
now stated for 2 pF, and a row of the project's own keeps the case.

18 MIM devices over the kit's largest size
==========================================

The bias bypasses were drawn in the netlist as single cap_cmim devices of up
to 707 um square, while the kit's rule MIM.g allows 5625 um^2 in one device.
Every capacitor is now a bank of 75 um squares, which changed the total
capacitance by less than 0.5 %.

19 Current density off the emitter and collector buses
======================================================

The first drawn core sized the collector and ground buses for 36 mA, but the
ref3 trunk on Metal4 was 1 um wide for the 3.9 mA that the replicas and the
stage's base draw at fast_hot, against 2 mA/um (JMAXM4), and each replica's
diode link carried its 0.48 mA through 0.24 um of Metal1 (JMAXM1, 1 mA/um)
and single vias rated 0.4 mA (JMAXVIA1, JMAXVIA2). The trunk is now 2 um,
the link 0.6 um with two vias at each level. DRC and both LVS runs still
pass, and extraction finds 454.6 fF of wiring against 448.8 fF before.

20 Envelope model off its own equations
=======================================

The first sweep of the compiled model in ngspice read up to 0.1 % away from
the Rapp and Saleh equations at full drive, which a pytest test of the model
against its Python equations showed. ngspice stops its Newton iteration at
the default reltol of 1e-3, and the model's outputs are nonlinear voltage
sources with nothing else in the circuit to tighten them. Every deck that
runs the model now sets reltol to 1e-6 and vntol to 1e-9, and the test holds
the model to its equations within 1e-9.

21 Model Jacobian at zero drive
===============================

On a copy with the planted fault of the output match applied, `signoff sim
signoff/rapier.toml model --corner slow_cold` fitted a Rapp smoothness p of
0.957. Written with abs(x)^2, the Rapp term has a derivative
of p times abs(x)^(2p-2), which is infinite at zero drive when p is below 1,
and the OFDM record passes near zero in every symbol. A floor of 1e-30 under
the inner power keeps the derivative finite and moves no output by more than
1e-28 relative.

22 Piecewise-linear record in ngspice
=====================================

ngspice 45 has no file form of the PWL source, and an inline PWL source of
the OFDM record ran in a time that grows with the square of its length
(7.6 s for 100 symbols and 159 s for 500), because each lookup scans the
corners from the start. The record is now read by the XSPICE filesource
model, which interpolates linearly and sets no breakpoints, so a pulse
source with a corner at every sample period places the time points on the
record's own grid. The 1200-symbol record ran in 26 s through a behavioural
stand-in of the model, and the EVM of that run agreed with the same equations
evaluated in Python to 2e-6 % point (3.321542 % against 3.321540 %).

23 Driver margin set by the output match
========================================

The driver's own 1 dB point lay 3.97 dB above its level at chain P1dB at
slow_cold and 5.50 dB at tt, against the 6 dB that the design review asks.
The output match of a 1.6 nH coil and a 1.3 pF shunt capacitor presented
about 23 ohm to the stage-3 collector, together with the 0.6 pF of the
fingers (a one-point AC run of the whole circuit at tt with a current
injected at c3 read 22.79 + j2.51 ohm). At that load stage 3 compressed when
its current swing reached the 29 mA bias, while its collector peaked at only
1.55 V at slow_cold. About 0.35 V of swing was left unused, and the low
stage-3 gain left the driver to supply the drive.

The match is now a 1 nH coil and a 0.39 pF shunt capacitor of 16 um square,
which present about 38 ohm, nearly real, to the collector. Five pairs of
values were compared at slow_cold, and the smaller coil keeps the load real
with the least coil loss. In `signoff run signoff/rapier.toml`, with the
core extracted, S21 at slow_cold is 2.84 dB higher, P1dB
is 9.201586 dBm against 8.519814 dBm, and the driver margin is 6.837426 dB
there and 7.121812 dB or more at the other corners. The collector swings
further, so peak Vcb 3 dB above P1dB rises from 1.594 V to 1.823 V at
fast_hot. Under the 3:1 load of the ruggedness run the worst peak Vcb rises
from 2.511 V (fast_hot, 90 degrees) to 2.660 V (fast_cold, 45 degrees),
still under the 3.0 V limit.


24 Short reference sink
=======================

The first held mirror copied IREF into the gate line with an NMOS sink of
L = 1 um. At tt it sank 980 uA against the 809 uA of its ratio, because its
drain sits on the gate line (0.74 V) while its diode sits at 0.32 V, and at
slow_cold it moved 0.57 % for 30 mV of supply (own decks of the bias bench at
vdd +/- 15 mV, schematic). The sink and its diode now have L = 8 um, and the
worst supply sensitivity of the whole IP is 0.028 dB (fast_cold at 1.08 V).

25 Operating point of a cascoded sink
=====================================

A cascode on the reference sink, with its gate on the held node or on an npn
diode fed from the gate line, brought the supply sensitivity to 0.001 to
0.011 dB. In both forms the operating point failed at tt, slow_hot and
fast_hot, through gmin and source stepping, with itl1 up to 5000, gmin of
1e-10 and noopiter. An ideal 1 Mohm resistor from the cascode node to ground
cured tt in an edited copy, but the kit's rhigh of the same value did not.
The sink has no cascode, and its long channel holds the sensitivity row with
margin.

26 Switched reference copy at wake-up
=====================================

With a host that sinks IREF, the pin was a PMOS diode, and a switched PMOS
copy of it, behind a 50 kohm and 4 pF filter, fed the NMOS sink. Two faults
showed in the wake-up bench at all five corners, where the final gain lay
1.3 to 1.5 dB above the reference. The copy's channel charge changed when its
drain switch closed, and it kicked the filter node so that the sink ran 54 %
high and recovered over microseconds. The switch that held the gate line to
the pin in power-down also set it 100 mV too low, because the pin diode
(L = 4 um) needs a larger V_SG than the reference device. The host now
sources IREF into an NMOS diode, which stays on in power-down, so nothing in
the reference path is switched. The gate line is lifted to VCC in power-down,
and a start-up device pulls it down on wake-up until the held node rises.

27 Ripple through the mirror outputs at slow_cold
=================================================

In the ripple trough at slow_cold the mirror outputs keep 0.125 V of Vsd and
0.152 V on the high half, where gds/Id is about 1 /V, so each 27 mV step at
the die moves the ref3 output by 2.8 % (own transient of the bias bench with
the 20 MHz square ripple and no carrier, schematic). The loop crosses over
near 3.4 MHz at slow_cold and corrects only part of it within a half period
(the loop bench then read 6 MHz, a figure of another loop, section 30). The ripple row
read 0.1617945 dB at slow_cold with ref bypasses of 500 and 750 pF (a whole
sign-off run) against 0.115 dB with the MIM banks and 2 pF on IREF. With ideal current sources in place of the mirror outputs it
reads 0.058 dB, so the bias sets the rest. Three further attempts, each run
by the ripple bench at slow_cold (schematic core, 10 pF on IREF), left the
figure between 0.134 and 0.176 dB:

- gate bypass doubled or tripled, ref bypasses 1.25 or 1.5 times larger,
  0.134 to 0.142 dB;
- mirror outputs at L = 1 um with twice the width, 0.135 dB;
- a faster loop (gate bypass a quarter or none, or the reference sink and
  push doubled), 0.135 to 0.176 dB.

The ref bypasses were made 750 pF and 1.1 nF, the largest that the area
limit leaves room for, and the sign-off run reads 0.1372191 dB at slow_cold
and 0.1460778 dB at fast_cold on 1.08 V. The row holds with 0.063 dB of margin,
and the margin that the MIM banks gave at slow_cold was listed as open in
signoff/pending (ripple_margin) until the supply feed-forward of section 36
closed it.

28 Operating point with switched nodes
======================================

The nodes between a switch and a device that is off (the start-up path and
the sink's footer) seemed to have no DC path in some stepping states, and
the operating point failed at tt, slow_hot and fast_hot. The sign-off
configurations then set rshunt=1e14, which gives every node 1e-14 S to
ground. The failing device was in fact xqr01 of the held loop (section 31).
Once the bias bench started from the DC power-down state, a whole
`signoff run signoff/rapier.toml` and `signoff run
signoff/output_stage.toml` without rshunt ended in SIGNOFF PASS, and
rshunt was removed from both configurations.

29 Absolute bias current through single emitters
================================================

With QR0 and Qsense of one emitter each, the kit's area mismatch of each
instance moved the reference current, and the quiescent power over ten
samples at tt spread 48.7 to 64.5 mW, one sigma 5.41 mW (a run of the bias
bench with ten samples on a copy). Each is now four emitters at 0.1 mA with
60 um of rsil apiece, which gives 51.1 to 58.2 mW, one sigma 2.01 mW. The
larger emitter drop also holds the held node near ref3 at the lower current
density.

30 Loop gain measured around another loop
=========================================

The first loop bench broke the held mirror at the gate of xmp0 alone. The
gate line still drove xmp2 and xmp3, whose current returns through the
supply, the 0.5 ohm package and the header node, which is xmp0's source
(v(head)/v(gate) is 0.30). That second loop is positive, and the bench read
a loop gain of -3.07 to -3.62 at 1 kHz, a phase of -180 degrees. Its 9.7 to
11.2 dB of DC gain, 4.7 to 6.1 MHz of crossover and 65.6 to 69.8 degrees of
phase margin were taken as the loop's, and the slow-rate ripple was blamed
on the low DC gain. The bench now cuts the gate line between its drivers
and every gate it drives, combines a voltage and a current injection there,
and refuses a loop gain whose phase at the lowest frequency lies beyond
90 degrees either way. The loop has 31.3 to 32.3 dB at DC, crosses over at
3.2 to 3.8 MHz and keeps 80.9 to 84.0 degrees of phase margin at the five
corners (`signoff sim signoff/rapier.toml loop`, schematic bias, extracted
core).

31 Operating point of mismatch samples
======================================

Samples 34 and 50 of the 100-sample run at fast_hot stopped at the powered
operating point (timestep too small at xqr01 after gmin and source
stepping). Source stepping passes states where the current-fed IREF pin
sits volts above the rails, and which samples failed moved with rshunt and
with the model of the host source. The bias bench now starts at the DC
power-down point, where the loop is off, and wakes at 20 ns as the chip
does. Its figures at the end of the 3 us run agree with those of the
powered operating point to five digits at tt, slow_cold and fast_hot
without mismatch, and every one of 100 samples at tt and at fast_hot gives
a figure without rshunt (`make mismatch`, doc/mismatch.rst).

32 IREF pin with VCC off
========================

The footer of the IREF diode has its gate on VCC, so with VCC at 0 V the pin
had no path to ground. A host reference that came up first drove the pin to
the host source's compliance across the thin gates of xmna and xmnb (8.2 V
at slow_cold with an ideal source, 1.309 V from a host rail of 1.32 V with
the harness's source of limited compliance). An NMOS clamp from the pin to
ground now takes the current while VCC is off, its gate tied to the pin
through a minimum PMOS switch whose gate is on VCC, and an rhigh resistor
holds the clamp off once VCC is up. The pin then sits at 0.695 to 0.833 V.
A 10 um PMOS clamp with its gate on VCC did the same but put 88 pA of gate
current on VCC in power-down, and a thick-oxide PMOS clamped at 1.07 V at
slow_cold. The records are in rapier-driver power-on and reference input,
sections 1 and 5.

33 Stage-3 current on a supply ramp with PD low
===============================================

With VCC ramped from 0 V in 1 us and PD low, stage 3 reached 2.31 times its
final current at slow_cold and 2.63 times at fast_hot (124.8 mA of supply),
and 1.49 and 1.36 times with a 10 us ramp. Below about 0.9 V the loop cannot
hold the gate line: the sink pulls it towards ground, xmp0 goes into triode,
Qsense saturates and the outputs are fully on. Two supply detectors were
tried, each a PMOS with its gate on IREF against a small IREF mirror, lifting
the gate line while the supply is low. The first bounded slow_cold to
1.01 and 1.09 times but left fast_hot at 1.55 times, because it tripped at
the pin voltage plus a PMOS threshold, about 0.75 V at fast_hot, while the
loop takes over only near 0.9 V. The second, stronger, bounded fast_hot but
never released slow_cold at 1.08 V. The detector's threshold spreads from
0.75 to 1.0 V over the corners, opposite to the loop's own need, so neither
was kept. Each attempt ran on an edited copy of circuits/bias.sp through
the poweron bench (schematic bias, extracted core). The datasheet requires
PD high until VCC is within its range, and
with PD released after the ramp the stage-3 current rises to its final value
without overshoot at both corners.

34 Hand-over after a very short power-down
==========================================

The wakeup bench hands the state at the end of a power-down over to its
tone run by holding, through `.ic`, every node that has not reached the DC
power-down point. After 0.1 and 0.3 us of power-down that held nodes at
both ends of the input and driver coils, and the operating point then drove
up to 17 kA through the coils before the run stopped with a time step too
small (a fresh reader's runs on copies at slow_cold and slow_hot). A
hand-over sets node voltages and leaves coil currents free. The bench now
refuses a hand-over that would hold a node outside the bias, which after
0.4 us or less of power-down happens at both slow corners, and such a case
runs as one tone run over the whole cycle (pd_direct).

35 Ripple figure that counted the start of the ripple
=====================================================

The ripple bench started its square ripple at the low level and raised it
at t = 0, so the first edge also stepped the supply's mean by 15 mV, and it
read the AM over the first two ripple periods after the carrier started. The
loop's response to that step of the mean (the mirror's +2.5 % after a
30 mV step at slow_cold, pulled back over about 100 ns) lay inside the
window, and so did the envelope's settling after the carrier started.
Together they made 0.1372311 dB of a figure whose ripple alone reads
0.1066549 dB at slow_cold (ripple bench, `signoff sim signoff/rapier.toml
ripple --corner slow_cold`). The ripple now starts from the supply with a
half step, so its mean is VDD throughout, and each carrier cycle's amplitude
is taken against a run with the same drive on a steady supply. The mean's
step was the larger part: over the same window without the steady run the
figure is 0.1080285 dB. In a run of seven periods the AM of single periods
settles at 0.1002 dB from the fourth period on, so the two-period window
reads 0.006 dB high. The bench prints the earlier figure beside the new one
(am_rising_db) for this release.

36 Supply feed-forward sized for one corner
===========================================

A supply edge raises the outputs' current at once through their drain
conductance, and the loop pulls it back only over about 100 ns (section 4 of
the datasheet's supply figures, `make supply-step`). A capacitor from VCC to
the held node feeds the edge forward: QR0 takes the coupled charge, Qsense
copies it and the push carries twice it into the gate line. The charge that
cancels the drain conductance follows the outputs' gds/gm, which is about
twice as large at slow_cold as at tt and fast_hot. Sized for slow_cold
(10 pF), the capacitor brought the 20 MHz ripple figure there from 0.137 to
0.058 dB but overcorrected tt (0.1053750 dB) and fast_hot (0.1043600 dB),
both above the 0.1 dB aim. At 6.5 pF every corner read 0.082 dB or less at
20 MHz, but the 1 MHz ripple read 0.1096361 dB at slow_cold and
0.1023973 dB at fast_cold on 1.08 V. These figures come from the ripple
bench as it stood before section 35, rising from its low level (runs on
copies with the schematic bias and the extracted core). 7.5 pF, two 50 um
MIM squares, is kept.
