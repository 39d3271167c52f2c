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
bias. The mu figures were read from the sparam post script's output of one
more run, `signoff sim benches/crossings.toml sparam --corner` with the six
crossings, because signoff's summary line rounds them.

3 Results
=========

The tables below give every figure that a row judges, from the extracted
output stage and the other blocks' schematics, with 2 pF on IREF. Every row
is met at every crossing. The ripple figure is that of row ripple_am at the
crossing's own supply.

================= ============== ============== ============== ==============
Figure            slow_cold_high fast_hot_low   slow_fast_rc   fast_slow_rc
================= ============== ============== ============== ==============
gain_db           26.49511 dB    25.64122 dB    23.74149 dB    28.79525 dB
s21_db            26.53142 dB    25.60389 dB    23.70412 dB    28.83093 dB
s11_db            -18.82592 dB   -19.30746 dB   -18.32671 dB   -19.16233 dB
mu_min            1.000000621    1.000000416    1.000000416    1.000000621
mu_band_min       1.083173151    1.075107789    1.074997060    1.081829009
power_mw          57.23728 mW    46.82370 mW    44.85859 mW    59.22699 mW
iref_pin_v        0.8117033 V    0.7246713 V    0.6284280 V    0.9044084 V
am_pp_db          0.05968175 dB  0.08918016 dB  0.08386767 dB  0.06954782 dB
================= ============== ============== ============== ==============

================= ============== ==============
Figure            fast_cold_low  slow_hot_high
================= ============== ==============
gain_db           28.60506 dB    23.58311 dB
s21_db            28.56160 dB    23.60880 dB
s11_db            -19.69358 dB   -17.46980 dB
mu_min            1.000000414    1.000000622
mu_band_min       1.074667952    1.083105439
power_mw          44.64313 mW    57.54848 mW
iref_pin_v        0.6655717 V    0.8684512 V
am_pp_db          0.1563237 dB   0.04594072 dB
================= ============== ==============

The quiescent power row applies at tt alone and is shown for the supply
current. The lowest gain, 23.58311 dB, comes at slow_hot_high, and the
highest ripple, 0.1563237 dB at fast_cold_low, is the least margin of the
design. That case is a row of the project's own in CI
(ripple_am_low_supply, fast_cold at 1.08 V), which reads the same figure.
