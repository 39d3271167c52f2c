.. ------------------------------------------------------------------------------
.. mismatch.rst    long fixed-seed mismatch run of the mirror ratios
.. ------------------------------------------------------------------------------

=============================
rapier-driver mirror mismatch
=============================

1 Method
========

The kit gives every npn13G2 instance an independent area variation with a
sigma of 10 %, and every rsil an independent sheet and width variation. Each
stage and its replica are therefore separate single-emitter instances, and
the ratio of stage to replica current against the ratio of their emitter
counts is judged in fixed-seed samples. The sign-off run holds ten samples
at tt to the 10 % limit of the specification. `make mismatch` runs 100
samples at tt and at fast_hot outside CI:

.. code-block:: text

   signoff sim signoff/rapier.toml bias --corner tt --samples 100
   signoff sim signoff/rapier.toml bias --corner fast_hot --samples 100

The output stage is simulated from its extracted layout. Because the drawn
core has no device names to probe, the bias bench takes the stage-3 emitter
current from the collector feed and the base resistors, and the QR3 emitter
current from the ref3 mirror output less the stage's base current. The
driver and QR2 are read by device. signoff prints the spread (sigma) of each
figure over the samples beside the worst sample. The mean and the standard
deviation of the signed errors below were computed from the sample logs of
the same runs.

2 Results
=========

The table below gives the ratio errors (magnitude) and the quiescent power
over the samples, from `make mismatch` on the circuit as it is now, which
runs the two commands above with -j 3 and run folders of their own
(build/mismatch). The bias bench starts each sample at the DC power-down
point and wakes it at 20 ns, and the replica current excludes the gate
current of the ref3 bypass. The mean is that of the magnitudes.

========= ======= ========== ========== ========== ========== ==================
Corner    Samples Stage 3    Stage 3    Driver     Driver     Quiescent power
                  mean       worst      mean       worst
========= ======= ========== ========== ========== ========== ==================
tt        100     1.77 %     7.431637 % 2.16 %     5.852743 % 52.18 to 58.52 mW
fast_hot  100     1.48 %     6.103667 % 2.46 %     7.081807 % 58.57 to 66.15 mW
========= ======= ========== ========== ========== ========== ==================

The worst of 100 samples at tt is 7.431637 % (sample 41), and at fast_hot
7.081807 % (sample 76), both under the 10 % limit. Every sample gives a
figure. Started from the powered operating point instead, samples 34 and 50
of an earlier draw at fast_hot stopped there (design failures section 31).
The quiescent power spreads with one sigma of 1.29 mW at tt, where the
limit applies, so no sample comes near 65 mW. The ten samples of the
sign-off run reach 5.674949 % at tt.

3 Design
========

The first replicas, QR3 of 4 emitters with 13 mV of ballast and QR2 of 3
emitters with 25 mV of degeneration, reached 12.82 % in 100 samples at tt.
The standard deviation of the stage-3 ratio was 4.1 % where the plan's
estimate of 10 % x VT / (VT + drop) x sqrt(1/N_replica + 1/N_stage) gave
3.4 %, because the kit's area draw also scales each device's own emitter and
base resistance, which relieves nothing. The replicas now have 8 and 6
emitters, and the stage-3 ballast drops 25 mV (55 ohm a finger). The replica
resistors are trimmed (52 ohm and 59 ohm) so that the mean error lies between
tt and fast_hot, where the fingers run warmer than their replicas. The steps
and their cost are in the design failures, section 9.
