.. ------------------------------------------------------------------------------
.. bench_times.rst    CPU time of each bench
.. ------------------------------------------------------------------------------

=========================
rapier-driver bench times
=========================

1 Method
========

The times below come from `.ci/run` on a clean clone with an empty HOME and
a copy of the locked files beside it, on the 8-core development machine
with nothing else running. signoff ran as many jobs as the machine has
cores, so each ngspice process had a core of its own. A bench's time is the
span from the first to the last file that a run wrote in its folder, which
for a run alone on its core is close to its CPU time. The whole of
`.ci/run` was timed by GNU time, whose user and system time add up every
process that it started (ngspice, Python, KLayout, pip). The output stage
is simulated from its extracted layout and the other blocks from their
schematics. The model bench's time includes its transistor sweep, the fit,
the compiled model's sweep and the OFDM record.

2 Times
=======

The table below compares each bench at tt with its budget, from the final
clean-clone run of `.ci/run`. The wakeup bench runs two wake-ups, from the
DC power-down state and after 0.5 us of power-down, and the loop bench the
two injections and a start-up.

============ ======= ======= =============== ===== ===========
Bench        Budget  tt      slowest corner  runs  all runs
============ ======= ======= =============== ===== ===========
function     0.5 min 7.8 s   8.0 s           5     37.5 s
sparam       0.5 min 2.9 s   2.9 s           5     9.2 s
supply       0.5 min 4.2 s   5.4 s           6     21.4 s
loop         0.5 min 9.9 s   10.7 s          10    71.0 s
bias         0.5 min 1.8 s   3.0 s           15    32.6 s
powerdown    0.5 min 1.0 s   1.7 s           5     4.9 s
area         0.5 min 0.1 s   0.1 s           5     0.6 s
ripple       2.5 min 187.9 s 199.9 s         6     1112.3 s
compression  3 min   135.1 s 145.9 s         5     654.9 s
wakeup       3 min   146.8 s 146.8 s         5     691.8 s
model        4 min   145.7 s 162.3 s         5     759.3 s
============ ======= ======= =============== ===== ===========

The powerdown bench runs at 85 C only, so its tt column is the tt corner at
85 C. The runs of the spec check add up to 56.6 minutes, and the ripple
bench is the only one over its budget, by 38 to 50 s. The spec check of
signoff/rapier.toml took 514 s of wall time and its planted faults 220 s.
The whole of `.ci/run` took 12 min 55 s, venv included, and 68.0 CPU
minutes (3995 s user and 85 s system), against the 150 minutes that CI may
take. From a fresh clone with an empty HOME, `make pytest` took 22 s with
the venv and `make` 14 s after it. `make ruggedness` was not rerun with the
held mirror.

The figures of the 1262 s spec check and 30 min 3 s of `.ci/run` recorded
before came from a machine that ran two more ngspice processes beside the
eight of the check, so their spans were not CPU times.

3 Settings that set the times
=============================

The RF transients use trapezoidal integration with a 10 ps maximum step,
which reads AM-PM within 0.05 degree of gear at 5 ps in half the time. The
wake-up bench uses a 30 ps step and a relative tolerance of 1e-3 in its
reference and wake-up runs, which reads its gain 0.28 dB low in each and its settling time
2.3 ns long (0.2806514 us against 0.2783822 us at tt with a 10 ps step and
1e-4, with the first bypasses). The ripple bench sweeps P1dB in 1 dB steps
before its rippled run, which raised its time from 51 s to 82 s on an idle
machine at slow_cold. Every run uses the KLU solver, without which the
slow_hot runs took ten times longer.
