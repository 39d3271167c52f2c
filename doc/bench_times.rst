.. ------------------------------------------------------------------------------
.. bench_times.rst    CPU time of each bench
.. ------------------------------------------------------------------------------

=========================
rapier-driver bench times
=========================

1 Method
========

Each run is one ngspice process on one core, so its wall time is its CPU
time. The times below are the span from the first to the last file that a
run wrote in its folder, read from the run folders of `make test` in a fresh
clone with an empty HOME on the 8-core development machine, with up to eight
runs in parallel. The output stage is simulated from its extracted layout
and the other blocks from their schematics.

2 Times
=======

The table below compares each bench at tt with its budget.

============ ======= ======= =============== =====
Bench        Budget  tt      slowest corner  runs
============ ======= ======= =============== =====
function     0.5 min 7.8 s   11.5 s          5
sparam       0.5 min 2.7 s   7.6 s           5
bias         0.5 min 1.8 s   3.8 s           15
powerdown    0.5 min 0.7 s   0.7 s           5
ripple       2.5 min 154 s   182 s           6
compression  3 min   109 s   126 s           5
wakeup       3 min   82 s    82 s            5
============ ======= ======= =============== =====

The ripple bench at fast_cold, 182 s in the parallel run, passes its
2.5 min budget by 32 s, and at tt by 4 s. The bias bench runs ten
fixed-seed mismatch samples beside its five corners, and the ripple bench runs once more for the row at
fast_cold on the 1.08 V supply. The function bench of
signoff/output_stage.toml takes the same time as in the table. `make` took
34 s and `make test` 6 min 12 s of wall time, the project venv included. Of
the latter, the spec check of signoff/rapier.toml took 342 s, the planted
faults 11 s, and DRC, LVS and extraction of the core 9 s. `.ci/run` on a
clean clone, with a copy of the locked files beside it, took 4 min 32 s.

3 Settings that set the times
=============================

The RF transients use trapezoidal integration with a 10 ps maximum step,
which reads AM-PM within 0.05 degree of gear at 5 ps in half the time. The
wake-up bench uses a 30 ps step and a relative tolerance of 1e-3 in both of
its runs, which reads its gain 0.28 dB low in each and its settling time
2.3 ns long (0.2806514 us against 0.2783822 us at tt with a 10 ps step and
1e-4, with the first bypasses). The ripple bench sweeps P1dB in 1 dB steps
before its rippled run, which raised its time from 51 s to 82 s on an idle
machine at slow_cold. Every run uses the KLU solver, without which the
slow_hot runs took ten times longer.
