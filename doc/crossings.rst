.. ------------------------------------------------------------------------------
.. crossings.rst    shortest benches at the crossings of the ranges
.. ------------------------------------------------------------------------------

===========================
rapier-driver crossing runs
===========================

1 Corners
=========

The five corners of the specification pair slow transistors with slow
passives and the low supply, and fast with fast and the high supply. The
crossings below take the pairs that they leave out. They are defined in
benches/crossings.toml, which includes the sign-off configuration whole, so
the benches, rows and the extracted output stage are the same as in CI.

============== ======= ======= ====== ============ ====
Corner         Process Supply  Temp   Resistors,   HBT
                                      capacitors
============== ======= ======= ====== ============ ====
slow_cold_high ss      1.32 V  -20 C  wcs          wcs
fast_hot_low   ff      1.08 V  85 C   bcs          bcs
slow_fast_rc   ss      1.08 V  85 C   bcs          wcs
fast_slow_rc   ff      1.32 V  -20 C  wcs          bcs
fast_cold_low  ff      1.08 V  -20 C  bcs          bcs
slow_hot_high  ss      1.32 V  85 C   wcs          wcs
============== ======= ======= ====== ============ ====

The last two were added after a review of the changed design found the
ripple row missed at fast_cold_low with 10 pF on IREF (doc/design_review.rst,
G1).

2 Runs
======

`make crossings` runs the shortest bench of each block once at each crossing,
outside CI, with this command for every bench and corner:

.. code-block:: text

   signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0

The function and sparam benches cover the signal path (driver, interstage,
output stage and output network), and the bias and ripple benches cover the
bias. The mu figures were read from the sparam post script's output of a
second run of the same command, because signoff's summary line rounds them.

3 Results
=========

The tables below give every figure that a row judges, from the extracted
output stage and the other blocks' schematics, with 2 pF on IREF. Every row
is met at every crossing.

================= ============== ============== ============== ==============
Figure            slow_cold_high fast_hot_low   slow_fast_rc   fast_slow_rc
================= ============== ============== ============== ==============
gain_db           23.63654 dB    23.53800 dB    21.61982 dB    25.96023 dB
s21_db            23.68661 dB    23.50794 dB    21.58989 dB    26.00954 dB
s11_db            -18.94629 dB   -19.18559 dB   -18.21077 dB   -19.27229 dB
mu_min            1.000000664    1.000000445    1.000000445    1.000000665
mu_band_min       1.058409762    1.084408969    1.084761807    1.060641782
power_mw          57.18915 mW    46.83032 mW    44.82021 mW    59.23447 mW
iref_pin_v        0.8115393 V    0.7252818 V    0.6282681 V    0.9047636 V
am_pp_db          0.06787065 dB  0.09979763 dB  0.09932796 dB  0.07680912 dB
================= ============== ============== ============== ==============

================= ============== ==============
Figure            fast_cold_low  slow_hot_high
================= ============== ==============
gain_db           26.47909 dB    20.72306 dB
s21_db            26.44233 dB    20.76324 dB
s11_db            -19.54813 dB   -17.56098 dB
mu_min            1.000000444    1.000000666
mu_band_min       1.090654967    1.057086850
power_mw          44.62352 mW    57.52308 mW
iref_pin_v        0.6658122 V    0.8685656 V
am_pp_db          0.1695346 dB   0.04753121 dB
================= ============== ==============

The quiescent power row applies at tt alone and is shown for the supply
current. The lowest gain, 20.72306 dB, comes at slow_hot_high, and the
highest ripple, 0.1695346 dB at fast_cold_low, is the least margin of the
design. That case is now a row of the project's own in CI
(ripple_am_low_supply, fast_cold at 1.08 V), which reads the same figure.
The mirror PMOS keep 0.170 V of source-drain voltage at fast_cold_low,
against 0.148 V at slow_cold.
