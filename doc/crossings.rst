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
bias.

3 Results
=========

The tables below give the figures that the rows judge, from the extracted
output stage and the other blocks' schematics, with the held mirror and
10 pF on IREF, as signoff printed them in `make crossings`. Every row is met
at every crossing, the stability row included (signoff prints mu_min to
seven digits, where it rounds to 1). The ripple figure is that of row
ripple_am at the crossing's own supply, and power_mw is the bias bench's
supply power, which the quiescent power row judges at tt alone.

================= =============== =============== =============== ===============
Figure            slow_cold_high  fast_hot_low    slow_fast_rc    fast_slow_rc   
================= =============== =============== =============== ===============
gain_db           26.73288 dB     25.82744 dB     24.00124 dB     29.01957 dB    
s21_db            26.76944 dB     25.79035 dB     23.96412 dB     29.05555 dB    
s11_db            -18.77542 dB    -19.23256 dB    -18.23939 dB    -19.11079 dB   
power_mw          61.492 mW       49.377 mW       47.862 mW       63.262 mW      
iref_headroom_v   0.8647423 V     0.680683 V      0.6117308 V     0.9301494 V    
am_pp_db          0.06401541 dB   0.08393241 dB   0.08282584 dB   0.07557859 dB  
================= =============== =============== =============== ===============

================= =============== ===============
Figure            fast_cold_low   slow_hot_high  
================= =============== ===============
gain_db           29.19422 dB     23.67823 dB    
s21_db            29.15129 dB     23.70406 dB    
s11_db            -19.38639 dB    -17.45204 dB   
power_mw          49.742 mW       60.237 mW      
iref_headroom_v   0.6867175 V     0.8573034 V    
am_pp_db          0.1460768 dB    0.05430737 dB  
================= =============== ===============

The lowest gain, 23.67823 dB, comes at slow_hot_high, and the highest
ripple, 0.1460768 dB at fast_cold_low, is the same case as the row of the
project's own in CI (ripple_am_low_supply, fast_cold at 1.08 V).
