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

The table below compares each bench at tt with its budget.

============ ======= ======= =============== =====
Bench        Budget  tt      slowest corner  runs
============ ======= ======= =============== =====
function     0.5 min 10.2 s  11.3 s          5
sparam       0.5 min 4.3 s   4.3 s           5
bias         0.5 min 2.4 s   2.4 s           15
powerdown    0.5 min 1.6 s   1.6 s           5
ripple       2.5 min 186 s   187 s           6
compression  3 min   127 s   136 s           5
wakeup       3 min   73 s    73 s            5
model        4 min   144 s   156 s           5
============ ======= ======= =============== =====

The ripple bench, 186 s at tt and 187 s at fast_cold in the parallel run,
passes its 2.5 min budget by 37 s. With only its own two runs on the
machine (`signoff sim signoff/rapier.toml ripple --corner tt --samples 0
-j 2`) it took 153.4 s at tt, so it passes the budget by 3 s even without
the load of the other runs. The bias bench runs ten fixed-seed mismatch samples
beside its five corners, and the ripple bench runs once more for the row at
fast_cold on the 1.08 V supply. The powerdown times are those of the runs
at 85 C. The function bench of signoff/output_stage.toml takes the same time
as in the table. Of `.ci/run`, which took 11 min 31 s, the spec check of
signoff/rapier.toml took 436 s and its planted faults 204 s, most of it the
model bench at five corners for the fault of the output match. DRC, LVS and
extraction of the core took 9 s. From a fresh clone with an empty HOME,
`make` took 38.5 s and `make test` 10 min 0 s while another run kept two
cores busy. `make ruggedness`, outside CI, took 686 s at fast_cold and 700 s
at fast_hot on one core each.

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
