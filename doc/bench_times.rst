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
run wrote in its folder, read from the run folders of `.ci/run` on a clean
clone with an empty HOME and a copy of the locked files beside it, on the
8-core development machine, with up to eight runs in parallel. The output
stage is simulated from its extracted layout and the other blocks from their
schematics. The model bench's time includes its transistor sweep, the fit,
the compiled model's sweep and the OFDM record.

2 Times
=======

The table below compares each bench at tt with its budget, from the final
clean-clone run of `.ci/run`. While it ran, `make ripple-slow` kept two more
cores busy, so the parallel runs shared the machine with two ngspice
processes besides their own eight.

============ ======= ======= =============== =====
Bench        Budget  tt      slowest corner  runs
============ ======= ======= =============== =====
function     0.5 min 37.7 s  38.9 s          5
sparam       0.5 min 7.5 s   10.1 s          5
supply       0.5 min 16.2 s  16.2 s          6
loop         0.5 min 24.1 s  24.1 s          10
bias         0.5 min 7.0 s   8.4 s           15
powerdown    0.5 min 3.2 s   6.7 s           5
area         0.5 min 0.3 s   0.4 s           5
ripple       2.5 min 552 s   669 s           6
compression  3 min   416 s   475 s           5
wakeup       3 min   203 s   250 s           5
model        4 min   419 s   442 s           5
============ ======= ======= =============== =====

The runs of the spec check add up to 148 CPU minutes, against about 100 in
the plan, and every transient bench passes its budget by two to three times.
With the held mirror each run is slower than with the MIM banks: the
function bench at tt took 14.75 s with three other runs on the machine, and 37.7 s in the
parallel run. The cause is not found. The loop, supply and area benches are
new, and together they take under 2 CPU minutes. The spec check of
signoff/rapier.toml took 1262 s and its planted faults 436 s, and the
whole of `.ci/run` took 30 min 3 s on the 8-core machine, venv included, 3 s over the 30 minute aim. From a fresh clone with
an empty HOME, `make pytest` took 50 s with the venv and `make` 45 s.
`make ruggedness` was not rerun with the held mirror.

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
