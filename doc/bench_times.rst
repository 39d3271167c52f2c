.. ------------------------------------------------------------------------------
.. bench_times.rst    CPU time of each bench
.. ------------------------------------------------------------------------------

=========================
rapier-driver bench times
=========================

1 Method
========

`make bench-times` runs each bench of the spec check at the five corners as
one `signoff sim` with one job, the benches side by side on an idle 8-core
machine, and takes the CPU time (user and system) of each from GNU time.
That is the rusage of every process that the bench started: ngspice, the
post script or command bench, and signoff's own set-up of about a second a
run. Spans of file times were used before and are not CPU times under load
(the function bench took 8.5 s of CPU at tt where the span read 37.7 s). The
post scripts limit numpy's BLAS to one thread, which had doubled the ripple
bench's CPU time.

signoff sim runs some rows' cases at corners where the spec check does not
(the ripple and supply benches at 1.08 V at every corner, the bias bench's
ten mismatch samples at every corner), so each bench's CPU is divided by its
runs and multiplied by the runs of the spec check, whose run folders the
target counts. The output stage is simulated from its extracted layout and
the other blocks from their schematics.

2 Times
=======

The table below gives each bench from `make bench-times` on the circuit as
it is now, with its budget a run.

============ ======= ===== ======== ======= ========== =========
Bench        Budget  runs  CPU      per run check runs check CPU
============ ======= ===== ======== ======= ========== =========
function     0.5 min 5     44.6 s   8.9 s   5          44.6 s
sparam       0.5 min 5     9.4 s    1.9 s   5          9.4 s
supply       0.5 min 10    40.6 s   4.1 s   6          24.4 s
loop         0.5 min 10    61.2 s   6.1 s   10         61.2 s
bias         0.5 min 55    131.2 s  2.4 s   15         35.8 s
powerdown    0.5 min 5     4.2 s    0.8 s   5          4.2 s
area         0.5 min 5     2.0 s    0.4 s   5          2.0 s
ripple       2.5 min 10    1137.9 s 113.8 s 6          682.8 s
compression  3 min   5     288.1 s  57.6 s  5          288.1 s
wakeup       3 min   5     668.6 s  133.7 s 5          668.6 s
model        4 min   5     403.4 s  80.7 s  5          403.4 s
============ ======= ===== ======== ======= ========== =========

The runs of the spec check come to 2224 s, 37.1 CPU minutes, and every
bench lies within its budget. The ripple bench runs three carrier runs
(rippled, steady and the earlier measure rising from its low level) besides
its sweep. The last of them is printed for one release and takes about a
third of the bench.

3 Settings that set the times
=============================

The RF transients use trapezoidal integration with a 10 ps maximum step,
which reads AM-PM within 0.05 degree of gear at 5 ps in half the time. The
wake-up bench uses a 30 ps step and a relative tolerance of 1e-3 in its
reference and wake-up runs. Every run uses the KLU solver, without which the
slow_hot runs took ten times longer.

The compression, model and ripple benches each run a stepped power sweep
of their own, and no bench uses another's results. The sweep steps every
4 ns, half its earlier 8 ns, and the ripple bench sweeps from -40 to -10 dBm
instead of -55 to 0 dBm, and runs its no-carrier baseline at a 100 ps step
instead of 10 ps. Each cut was checked against a longer or finer run at one
corner, on the circuit before the supply feed-forward, and the table below
gives the figures that moved.

=========================== ========================= ============= ============= =============
Check                       Figure                    reference     cut           difference
=========================== ========================= ============= ============= =============
compression, tt, 4 ns steps P1dB                      10.23307 dBm  10.24445 dBm  +0.01138 dB
compression, tt, 4 ns steps AM-PM                     0.9928649 deg 1.012124 deg  +0.01926 deg
compression, tt, 4 ns steps PAE at P1dB               18.4919 %     18.4683 %     -0.0236 %
compression, tt, 4 ns steps Vcb peak over the sweep   2.024955 V    2.043054 V    +0.0181 V
compression, tt, 10 ps      P1dB                      10.25128 dBm  10.24445 dBm  -0.00683 dB
compression, tt, 10 ps      AM-PM                     1.023774 deg  1.012124 deg  -0.01165 deg
compression, tt, 10 ps      Vcb peak over the sweep   1.997688 V    2.043054 V    +0.0454 V
model, tt, 4 ns steps       model P1dB                10.14465 dBm  10.16419 dBm  +0.01954 dB
model, tt, 4 ns steps       model P1dB error          0.08841487 dB 0.08025737 dB -0.00816 dB
model, tt, 4 ns steps       EVM                       3.113359 %    3.1028 %      -0.0106 %
ripple, slow_cold, sweep    drive 6 dB below P1dB     -23.03881 dBm -23.03419 dBm +0.00462 dB
ripple, slow_cold, sweep    ripple AM                 0.1066528 dB  0.1066549 dB  +0.0000021 dB
=========================== ========================= ============= ============= =============

The 4 ns steps are checked against 8 ns steps, the 10 ps maximum step
against 5 ps with 4 ns steps, and the ripple bench's shorter sweep and
100 ps baseline against a sweep from -55 dBm and a 10 ps baseline.

In those checks, with seven runs sharing the 8-core machine, the
compression bench took 70.1 s of user CPU at tt with 4 ns steps against
149.8 s with 8 ns, and the model bench 89.7 s against 141.4 s.

4 Continuous integration
========================

`.ci/run` on a clean clone of the commit that added the supply feed-forward,
with an empty HOME and a copy of the locked files beside it, on the 8-core
machine with nothing else running, took 9 min 13 s and 49.4 CPU minutes
(2875.5 s user and 86.3 s system, GNU time over every process it started:
ngspice, Python, KLayout and pip). signoff ran as many jobs as the machine
has cores. The spec check of signoff/rapier.toml took 361 s of wall time
and its planted faults 141 s, and its values.csv was identical to that of
`make datasheet` in the work tree.

On two cores (`taskset -c 0,1`, so signoff ran two jobs), a clean clone of
the final commit of the ripple work passed `.ci/run` in 22 min 29 s and
39.2 CPU minutes (2278.1 s user and 71.2 s system, GNU time), with the spec
check of signoff/rapier.toml taking 967 s and its planted faults 321 s. Its
CPU time is lower than the 8-core run's 49.4 minutes; the cause of the
difference (eight jobs sharing the memory and caches) was not measured.
