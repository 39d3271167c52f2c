.. ------------------------------------------------------------------------------
.. ruggedness.rst    stage-3 peaks under a 3:1 load at the fast corners
.. ------------------------------------------------------------------------------

==============================
rapier-driver ruggedness run
==============================

1 Design
========

Stage 3 swings its collector to about twice VCC, so it works beyond the
npn13G2 BVceo of 1.4 V minimum and relies on its 6.7 ohm base loading into
the bypassed ref3 node to hold it toward BVcbo, which is 3.8 V minimum. The
project holds peak Vcb under 3.0 V, 20 % below BVcbo, with the IP driven
3 dB above its P1dB (the peaks of an OFDM record 6 dB below P1dB) into a
3:1 VSWR load at any phase. The fast corners give the most gain and output
power, so the run is made at fast_cold and fast_hot.

2 Method
========

Each corner runs its own stepped sweep into 50 ohm, from -40 to -5 dBm of
available input power in 1 dB steps, and takes the input P1dB from it as
the compression bench does. The steps were 8 ns long in the run recorded
here and are 4 ns long since the sweep was shortened for every bench. The first three levels lie more than
20 dB below that P1dB at both corners. The IP is then driven with a tone
3 dB above the input P1dB, given as available power from the 50 ohm source,
into a lossless 50 ohm line that ends in 150 ohm. Eight line lengths put the
reflection at RFOUT at a magnitude of 0.5 and at 0 to 315 degrees in steps of
45 degrees. The harmonics see the same line, so the reflection at 2f turns
by twice the angle at f, as it would on a real mismatched cable. A one-point
AC run of the eight lines checks the reflection at the pin before the
transients start, and every phase lies within 1e-7 degree of its nominal
angle.

Each phase runs for 160 ns with trapezoidal integration and a 5 ps maximum
step. The drive rises over the first 10 ns, because a full tone from t = 0
stopped more runs on a time step too small. The figures are read over the
last 20 ns (49 carrier cycles) and compared with the 20 ns before. The
largest change between the two windows was 0.55 mV in peak Vce, 0.14 mV in
peak Vcb and 0.028 uA in the mean base current of a finger, so every phase
had settled. The figures are:

- peak Vce, taken from c3 to ground, because the drawn core has no emitter
  net to probe, so the figure errs high by the ballast drop,
- peak Vcb, taken as v(xdut.c3) - v(xdut.b3),
- the mean base current of a stage-3 finger, from the mean drop across the
  eight base resistors between ref3 and b3, with the rsil value of the corner
  from a copy of one base resistor in the testbench, divided by 64 fingers
  (a negative value means the base current has reversed),
- the fundamental output power delivered into the line.

Some runs stop on a time step too small while stage 3 sits deep in
saturation. Such a run is repeated with gmin raised to 1e-10, then with
reltol 1e-3 as well, and last with gear integration. In the run below only
the 45 degree phase needed a repeat: at fast_cold it ran with the larger
gmin, and at fast_hot with the larger gmin and reltol 1e-3.

3 Command
=========

The figures come from the extracted layout of the output stage, with the
other blocks from their schematics and estimated wire loads, in one run of
`make ruggedness`, which calls:

.. code-block:: text

   signoff sim benches/ruggedness.toml ruggedness --corner fast_cold,fast_hot --samples 0 -j 2

benches/ruggedness.toml includes the sign-off configuration whole, so the
corners, models and extracted core are those of CI. The fast_cold corner
took 686 s and fast_hot 700 s, each on one core with the two corners in
parallel.

4 Compression point and drive
=============================

The table below gives the compression point of the sweep into 50 ohm and the
drive level of the mismatched runs.

=========== ============== =============== ==============
Corner      Input P1dB     Output P1dB     Drive
=========== ============== =============== ==============
fast_cold   -17.10876 dBm  11.11586 dBm    -14.10876 dBm
fast_hot    -14.06089 dBm  10.97218 dBm    -11.06089 dBm
=========== ============== =============== ==============

5 Results by phase
==================

The table below gives the figures at fast_cold for each angle of the
reflection at RFOUT.

====== ========== ========== ============== =============
Phase  Peak Vce   Peak Vcb   Base current   Output power
                             a finger
====== ========== ========== ============== =============
0      3.096523 V 2.289392 V 5.795301 uA    10.10064 dBm
45     3.487026 V 2.660129 V 1.846804 uA    10.42178 dBm
90     2.893745 V 2.045473 V 0.07318675 uA  10.15021 dBm
135    2.458269 V 1.615418 V -0.3044455 uA  10.44789 dBm
180    2.139105 V 1.302100 V 0.1585805 uA   9.858942 dBm
225    1.882814 V 1.015697 V 0.1808526 uA   10.30092 dBm
270    2.491806 V 1.649715 V -0.1445461 uA  11.37111 dBm
315    2.784057 V 1.957632 V 3.895629 uA    10.42507 dBm
====== ========== ========== ============== =============

The table below gives the same figures at fast_hot.

====== ========== ========== ============== =============
Phase  Peak Vce   Peak Vcb   Base current   Output power
                             a finger
====== ========== ========== ============== =============
0      3.070288 V 2.368273 V 5.722705 uA    9.978098 dBm
45     3.358914 V 2.632364 V 0.7698159 uA   10.27471 dBm
90     2.851093 V 2.100602 V -0.4830088 uA  10.05396 dBm
135    2.447751 V 1.701231 V -0.6064656 uA  10.44824 dBm
180    2.129598 V 1.391442 V 0.3387513 uA   9.879807 dBm
225    1.849850 V 1.074711 V 0.4281487 uA   10.27119 dBm
270    2.452689 V 1.708825 V -0.1636889 uA  11.22474 dBm
315    2.757643 V 2.030889 V 3.569163 uA    10.31261 dBm
====== ========== ========== ============== =============

The collector peaks at 45 degrees, where the load at the pin is
69 + j65 ohm. Near 0 and 315 degrees the collector falls far enough in each
cycle to forward-bias the base-collector junction, and the mean base current
rises to 3.6 to 5.8 uA a finger. The small negative base currents lie within
the step error of the figure (section 7).

6 Worst figures
===============

The table below gives the worst of the eight phases at each corner against
the project's limit and the kit's minimum breakdown voltages.

============================== ============ ============== ==============
Figure                         Limit        fast_cold      fast_hot
============================== ============ ============== ==============
Peak Vcb (vcb_peak_v)          under 3.0 V  2.660129 V     2.632364 V
                                            at 45 deg      at 45 deg
Peak Vce (vce_peak_v)          reported     3.487026 V     3.358914 V
                                            at 45 deg      at 45 deg
Lowest mean finger base        reported     -0.3044455 uA  -0.6064656 uA
current (ib_finger_min_ua)                  at 135 deg     at 135 deg
============================== ============ ============== ==============

Peak Vcb stays 0.340 V under the 3.0 V limit and 1.140 V under BVcbo at its
worst of the eight phases (fast_cold, 45 degrees), so the second-harmonic
termination at the collector is not needed. Peak Vce reaches 2.5 times
BVceo, which the design accepts because the base is held at low impedance.

The eight phases do not find the worst phase. Edited copies of the bench at
fast_cold with other phases read 2.591467 V at 25 degrees and 2.681 V at
40 degrees, the highest seen, which still leaves 0.32 V to the limit. At
35 degrees no run finished with any of the four settings, and the bench
stops there. A finer grid that runs at every phase is listed in
signoff/pending. The same copies driven at -11.1 dBm, 3 dB above the input
P1dB of fast_hot rather than of fast_cold, reached 3.075 V at 45 degrees
and held 3.044 V until the run stopped at 120 ns, over the limit, so the datasheet rates the input at -14.1 dBm for every corner.

7 Accuracy
==========

The peaks depend on the integration method at the phases that run deep into
saturation. At fast_cold and 45 degrees, edited copies of the run's deck
(`ngspice -b`, 5 ps step, gmin 1e-10, reltol 1e-3, the same extracted core)
read the peaks below.

=========================== ========== ==========
Integration                 Peak Vcb   Peak Vce
=========================== ========== ==========
trapezoidal (the table)     2.660129 V 3.487026 V
trapezoidal, xmu 0.4        2.5726 V   3.4038 V
gear                        2.6665 V   3.4938 V
=========================== ========== ==========

The damped trapezoidal rule reads 0.09 V lower and gear 6 mV higher, so
Vcb keeps at least 0.33 V of margin to 3.0 V. The mean base current is a
drop of a fraction of a millivolt between two nodes that swing by several
hundred millivolts, and on the output match before the present one a
halved step moved it by up to 1.1 uA a finger. Its values below about 1 uA,
and their sign, are therefore not resolved. That step check was not
repeated on the present match.
