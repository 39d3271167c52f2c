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
============== ======= ======= ====== ============ ====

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

The table below gives every figure that a row judges, from the extracted
output stage and the other blocks' schematics. Every row is met at every
crossing, so no block needed mending and no case was added as a row.

================= ============== ============== ============== ==============
Figure            slow_cold_high fast_hot_low   slow_fast_rc   fast_slow_rc
================= ============== ============== ============== ==============
gain_db           23.68174 dB    23.57876 dB    21.65994 dB    26.00525 dB
s21_db            23.73161 dB    23.54891 dB    21.63022 dB    26.05437 dB
s11_db            -18.93006 dB   -19.14851 dB   -18.17931 dB   -19.25734 dB
mu_min            1.000000675    1.000000452    1.000000452    1.000000676
mu_band_min       1.059383347    1.084673332    1.085716438    1.061618539
power_mw          57.18915 mW    46.83032 mW    44.82021 mW    59.23447 mW
iref_pin_v        0.8115393 V    0.7252818 V    0.6282681 V    0.9047636 V
am_pp_db          0.09075346 dB  0.1305287 dB   0.1254377 dB   0.1043524 dB
================= ============== ============== ============== ==============

The quiescent power row applies at tt alone and is shown for the supply
current. The lowest gain, 21.65994 dB, comes with slow transistors against
fast passives, 1.27 dB above slow_hot, whose passives are slow as well. The highest ripple, 0.1305287 dB
at fast_hot_low, stays below the 0.1531633 dB of slow_cold. The mirror PMOS
keep 0.2496 V of source-drain voltage at fast_hot_low and 0.2284 V at
slow_fast_rc, against 0.148 V at slow_cold.
