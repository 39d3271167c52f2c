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
available input power in 1 dB steps of 8 ns, and takes the input P1dB from
it as the compression bench does. The first three levels lie more than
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
step. The figures are read over the last 20 ns (49 carrier cycles) and
compared with the 20 ns before. The largest change between the two windows
was 0.18 mV in peak Vcb and 0.026 uA in the mean base current of a finger,
so every phase had settled. The figures are:

- peak Vce, taken from c3 to ground, because the drawn core has no emitter
  net to probe, so the figure errs high by the ballast drop,
- peak Vcb, taken as v(xdut.c3) - v(xdut.b3),
- the mean base current of a stage-3 finger, from the mean drop across the
  eight base resistors between ref3 and b3, with the rsil value of the corner
  from a copy of one base resistor in the testbench, divided by 64 fingers
  (a negative value means the base current has reversed),
- the fundamental output power delivered into the line.

Some runs stop on a time step too small while stage 3 sits deep in
saturation (c3 near 0.1 V). Such a run is repeated with gmin raised to
1e-10 and, if it stops again, with reltol 1e-3 as well. At fast_cold the
90 degree run needed the larger gmin, and at fast_hot the 45 degree run
needed the larger gmin and the 90 degree run both settings.

3 Command
=========

The figures come from the extracted layout of the output stage, with the
other blocks from their schematics and estimated wire loads, in one run of
`make ruggedness`, which calls:

.. code-block:: text

   signoff sim benches/ruggedness.toml ruggedness --corner fast_cold,fast_hot --samples 0 -j 2

benches/ruggedness.toml includes the sign-off configuration whole, so the
corners, models and extracted core are those of CI. The fast_cold corner
took 668 s and fast_hot 743 s, each on one core with the two corners in
parallel.

4 Compression point and drive
=============================

The table below gives the compression point of the sweep into 50 ohm and the
drive level of the mismatched runs.

=========== ============== =============== ==============
Corner      Input P1dB     Output P1dB     Drive
=========== ============== =============== ==============
fast_cold   -15.08990 dBm  11.01803 dBm    -12.08990 dBm
fast_hot    -11.87780 dBm  11.06341 dBm    -8.877805 dBm
=========== ============== =============== ==============

5 Results by phase
==================

The table below gives the figures at fast_cold for each angle of the
reflection at RFOUT.

====== ========== ========== ============== =============
Phase  Peak Vce   Peak Vcb   Base current   Output power
                             a finger
====== ========== ========== ============== =============
0      2.723966 V 1.890753 V 0.3985973 uA   11.94092 dBm
45     2.731564 V 1.932104 V 4.432612 uA    11.75647 dBm
90     3.312777 V 2.484863 V 2.744735 uA    11.51308 dBm
135    2.889652 V 2.031233 V -0.2071227 uA  11.08375 dBm
180    2.264515 V 1.408895 V 0.008516661 uA 10.14871 dBm
225    2.048687 V 1.205901 V 0.2323215 uA   9.166766 dBm
270    2.095453 V 1.256587 V 0.2068174 uA   9.437129 dBm
315    2.430061 V 1.594651 V -0.02111808 uA 10.71744 dBm
====== ========== ========== ============== =============

The table below gives the same figures at fast_hot.

====== ========== ========== ============== =============
Phase  Peak Vce   Peak Vcb   Base current   Output power
                             a finger
====== ========== ========== ============== =============
0      2.692080 V 1.959089 V 1.028299 uA    11.84030 dBm
45     2.718604 V 2.032862 V 5.749367 uA    11.66024 dBm
90     3.232871 V 2.510626 V 3.273204 uA    11.44648 dBm
135    2.865772 V 2.103056 V -0.2522738 uA  11.06452 dBm
180    2.311799 V 1.545393 V 0.01403747 uA  10.29868 dBm
225    2.074821 V 1.326640 V 0.4944745 uA   9.373275 dBm
270    2.101396 V 1.361836 V 0.4560525 uA   9.608288 dBm
315    2.449251 V 1.714119 V -0.05349048 uA 10.87247 dBm
====== ========== ========== ============== =============

The collector peaks at 90 degrees, where the load at the pin is 30 + j40 ohm.
At 45 and 90 degrees the collector also falls to 0.10 to 0.12 V in each
cycle, which forward-biases the base-collector junction by up to 0.86 V, and
the mean base current rises to 3 to 6 uA a finger. The small negative base
currents at 135 and 315 degrees lie within the step error of the figure
(section 7), and at 135 degrees a 2.5 ps step reads them positive.

6 Worst figures
===============

The table below gives the worst of the eight phases at each corner against
the project's limit and the kit's minimum breakdown voltages.

============================== ============ ============== ==============
Figure                         Limit        fast_cold      fast_hot
============================== ============ ============== ==============
Peak Vcb (vcb_peak_v)          under 3.0 V  2.484863 V     2.510626 V
                                            at 90 deg      at 90 deg
Peak Vce (vce_peak_v)          reported     3.312777 V     3.232871 V
                                            at 90 deg      at 90 deg
Lowest mean finger base        reported     -0.2071227 uA  -0.2522738 uA
current (ib_finger_min_ua)                  at 135 deg     at 135 deg
============================== ============ ============== ==============

Peak Vcb stays 0.489 V under the 3.0 V limit and 1.289 V under BVcbo at its
worst (fast_hot, 90 degrees), so the second-harmonic termination at the
collector is not needed. Peak Vce reaches 2.4 times BVceo, which the design
accepts because the base is held at low impedance and the mean base current
does not reverse by more than the step error of its figure.

7 Accuracy
==========

The mean base current is a drop of a fraction of a millivolt between two
nodes that swing by several hundred millivolts, so it depends on the time
step more than the peaks do. The table below compares the 5 ps step of the
tables with single runs of the same decks at other steps.

=============== ====== ========== ============== ====================
Corner, phase   Step   Peak Vcb   Base current   Options
                                  a finger
=============== ====== ========== ============== ====================
fast_cold, 90   10 ps  2.512002 V 1.483483 uA    reltol 1e-3
fast_cold, 90   5 ps   2.486449 V 2.599809 uA    reltol 1e-3
fast_cold, 90   5 ps   2.484863 V 2.744735 uA    gmin 1e-10 (tables)
fast_cold, 135  5 ps   2.031233 V -0.2071227 uA  project's (tables)
fast_cold, 135  2.5 ps 2.020105 V 0.3876315 uA   project's
fast_hot, 135   5 ps   2.103056 V -0.2522738 uA  project's (tables)
fast_hot, 135   2.5 ps 2.091794 V 0.7264448 uA   project's
=============== ====== ========== ============== ====================

Halving the step from 5 ps to 2.5 ps lowers peak Vcb by 11 mV, so the peaks
of the tables err high by about that much. The base current moves by up to
1.1 uA a finger between steps, so only its larger values (3 to 6 uA at 45
and 90 degrees) are resolved, and its sign is not resolved where it reads
below about 1 uA. The runs other than those of
the tables were made with `ngspice -b` on copies of the decks that `make
ruggedness` wrote, with the step or the options changed, on the same
extracted core.
