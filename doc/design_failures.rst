.. ------------------------------------------------------------------------------
.. design_failures.rst    failures met in the first circuit
.. ------------------------------------------------------------------------------

==============================
rapier-driver design failures
==============================

Each section gives a failure that a bench showed in the first circuit, its
cause and its fix. Every figure comes from the schematic, in a run of
`signoff sim signoff/rapier.toml BENCH --corner CORNER` at the typical corner
unless another corner is named, or in ngspice runs of edited copies of such a
run's netlist where the text says so.

1 Gain peak and mu below 1 near 0.75 GHz
========================================

The first sparam run gave mu_min of 0.984 at 0.74 GHz, with S21 peaking at
21 dB there. The 10 nH driver choke resonated with the 2.6 pF interstage
shunt capacitor, and the lumped coil has a Q well above 6 below the band, so
the driver saw several hundred ohm. A 3 nH choke moved the peak to 1.15 GHz
and gave an output reflection above 1 there.

The 10 nH choke was kept and is now fed through a 17 ohm rsil resistor from
VCC, which loads the tank below the band and costs nothing at 2.45 GHz. The
stage-3 base loading went from 10 ohm to 6.7 ohm. mu_min is now 1.0000006,
at 1 MHz.

2 Driver margin below 6 dB
==========================

With the heavier base loading stage 3 needs more drive, and the 6 mA driver
came to 1 dB compression only 5.2 dB above its level at chain P1dB. The
driver now runs at 8 mA (0.4 mA an emitter, 62.5 ohm degeneration), and ref2
carries 1.2 mA.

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
bypass. The pin table now limits the host capacitance to 1 pF, every bench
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

The ref3 bypass is now 300 pF, ref2 200 pF and the gate bypass 250 pF, which
brought tt to 0.12 dB.

7 Wake-up with a large gate bypass
==================================

With the gate line lifted to VCC in power-down, the 250 pF bypass had to be
discharged by the 200 uA reference on every wake-up, and the settling time
at tt rose from 0.37 us to 0.81 us. A PMOS pass switch between the reference
diode and the output gates then kept the bypass charged, but at slow_cold it
sat near threshold at 0.6 V, isolated the output gates from the bypass and
raised the ripple there to 0.36 dB.

The mirror outputs are now switched by a 2.4 mm PMOS header in their
sources. The reference diode stays on with the host's current in power-down,
so the gate line keeps its V_SG. The header drops 4 mV at slow_cold, and an
always-on copy at 1/15 of its width in the reference source keeps the ratio.
In the full sign-off run, wake-up at slow_cold is 0.24 us and the ripple
there 0.18 dB.

8 Slow runs at slow_hot
=======================

At slow_hot every bench ran ten to fifteen times slower than at tt with the
same number of time points and Newton iterations, and the wake-up run did not
finish in 30 minutes. The slowdown needed both hbt_wcs and 85 C together with
HBT self-heating, and it came from the pivot search of ngspice's default
Sparse 1.3 solver. The KLU solver, set for every run in the sign-off
configuration, brought the 5 ns test run from 14 s back to 1.4 s, as fast as
tt. The benches use no .noise analysis, which KLU does not support.
