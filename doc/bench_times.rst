.. ------------------------------------------------------------------------------
.. bench_times.rst    CPU time of each bench
.. ------------------------------------------------------------------------------

=========================
rapier-driver bench times
=========================

1 Method
========

Each run is one ngspice process on one core, so its wall time is its CPU
time. The times below are the span from the writing of a run's deck to its
last output, read from the run folders of `signoff run signoff/rapier.toml`
as `.ci/run` ran it on a clean clone on the 8-core development machine, with
eight runs in parallel. All runs are of the schematic.

2 Times
=======

The table below compares each bench at tt with its budget.

============ ======= ====== =============== =====
Bench        Budget  tt     slowest corner  runs
============ ======= ====== =============== =====
function     0.5 min 13 s   13 s            5
sparam       0.5 min 1 s    2 s             5
bias         0.5 min 1 s    1 s             11
powerdown    0.5 min 1 s    1 s             5
ripple       2.5 min 143 s  144 s           5
compression  3 min   150 s  162 s           5
wakeup       3 min   95 s   121 s           5
============ ======= ====== =============== =====

The whole of `.ci/run` took 5 min 39 s of wall time and 35 CPU minutes, of
which the sign-off run took 290 s. The bias bench runs ten fixed-seed
mismatch samples beside its typical run.

3 Settings that set the times
=============================

The RF transients use trapezoidal integration with a 10 ps maximum step,
which reads AM-PM within 0.05 degree of gear at 5 ps in half the time. The
wake-up bench uses a 30 ps step and a relative tolerance of 1e-3, which
shifts its absolute gain by 0.2 dB but not its settling time (0.234 us
against 0.233 us at tt). Every run uses the KLU solver, without which the
slow_hot runs took ten times longer.
