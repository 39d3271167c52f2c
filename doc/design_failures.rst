.. ------------------------------------------------------------------------------
.. design_failures.rst    failures met in the first circuit
.. ------------------------------------------------------------------------------

==============================
rapier-driver design failures
==============================

Each section gives a failure that a bench showed in the first circuit, its
cause and its fix. Figures come from the schematic at the typical corner.

1 Gain peak and mu below 1 near 0.75 GHz
========================================

The first sparam run gave mu_min of 0.984 at 0.74 GHz, with S21 peaking at
21 dB there. The 10 nH driver choke resonated with the 2.6 pF interstage
shunt capacitor, and the lumped coil has a Q well above 6 below the band, so
the driver saw several hundred ohm. A 3 nH choke moved the peak to 1.15 GHz
and gave an output reflection above 1 there.

The 10 nH choke was kept and is now fed through a 15 ohm rsil resistor from
VCC, which loads the tank below the band and costs nothing at 2.45 GHz. The
stage-3 base loading went from 10 ohm to 6.9 ohm. mu_min is now 1.0000006,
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
0.30 dB with 5 pF and 0.43 dB with 10 pF. The pin table now limits the host
capacitance to 1 pF, and every bench carries that 1 pF.

6 Supply ripple through the mirror and self-heating
===================================================

With ideal current sources in place of the mirror outputs the ripple bench
still read 0.14 dB, against 0.18 dB with the PMOS mirror. The rest follows
the rail with the thermal time constant of the fingers, which heat with the
collector voltage while the diode-connected replicas at one Vbe do not. The
mirror PMOS at L = 0.5 um have an Early voltage of about 4 V at the 0.32 V
they are left, so their share is about 0.04 dB. Both paths remain open
against the 0.2 dB row at the corners.

7 Slow runs at slow_hot
=======================

At slow_hot every bench ran ten to fifteen times slower than at tt with the
same number of time points and Newton iterations, and the wake-up run did not
finish in 30 minutes. The slowdown needed both hbt_wcs and 85 C together with
HBT self-heating, and it came from the pivot search of ngspice's default
Sparse 1.3 solver. The KLU solver, set for every run in the sign-off
configuration, brought the 5 ns test run from 14 s back to 1.4 s, as fast as
tt. The benches use no .noise analysis, which KLU does not support.
