.. ------------------------------------------------------------------------------
.. short_powerdown.rst    wake-up after a short power-down
.. ------------------------------------------------------------------------------

==============================================
rapier-driver wake-up after a short power-down
==============================================

1 Method
========

The wakeup bench releases PD under a -45 dBm tone at 2.45 GHz. The settling
time is the time after the release from which the one-cycle gain stays
within 0.2 dB of the mean gain of a powered-on reference run. Both runs use
trapezoidal integration, a 30 ps step and a relative tolerance of 1e-3.

A transmit-receive turnaround powers the IP down for microseconds only. The
bias nodes then have not reached their DC power-down values, so the wake-up
starts from another state. The bench takes the power-down time in seconds
from the run's header (`--at pd_time=1e-5`). With pd_time=0 it starts from
the DC power-down state: PD is high from t = 0, so the run begins at the DC
power-down point, and it is released at 20 ns. Without pd_time, as in CI,
it runs both the DC power-down state and a 2 us power-down and gives the
slower as settle_us (with settle_dc_us and settle_short_us beside it),
because a 2 us power-down settles later here (section 2) while a long
power-down once hid behind a short one (design review, F2).

For a power-down of a given time the bench first runs the power cycle
without a tone. PD is high from t = 0, falls at 20 ns, stays low for 2 us
while the bias settles, and then rises for the power-down time. This cycle
uses the sign-off's gear integration with a relative tolerance of 1e-4 and
a 2 ns maximum step. It stops 20 ns before the timed release, where the
tone run takes over. Every node that lies more than 0.1 mV from the DC
power-down point at that moment is held at its value by `.ic` for the
operating point of the tone run. The tone run is otherwise the run of the
DC case (tone from t = 0, release at 20 ns, 30 ps step), and the reference
run is the same, so the gain envelope and the reference share their step,
tolerance and tone settling. At both corners the held nodes are head, held,
sense and sfoot of the bias.

The bench fails if the ref3 mirror current moves more than 0.001 dB over
the last 1 us of the 2 us hold, or if any node of the tone run's operating
point lies more than 1 mV from the last state of the cycle. The power-down
time must exceed 21 ns. With `--at pd_direct=1` the bench runs the whole
cycle as one tone run at the 30 ps step instead, with the tone starting
20 ns before the release. That form serves only to check the hand-over
(section 3).

2 Results
=========

`make wakeup-short` runs the bench outside CI at slow_hot and slow_cold with
this command:

.. code-block:: text

   signoff sim signoff/rapier.toml wakeup --corner slow_hot,slow_cold --samples 0 -j 6 --at pd_time=0,2e-6,1e-5 --out build/wakeup-short/signoff

The table below gives the settling time and the final gain error against
the reference. Every figure comes from the schematic bias with the
extracted core.

=========== ============ ================ ========================= =========================
Corner      Figure       DC power-down    2 us power-down           10 us power-down
=========== ============ ================ ========================= =========================
slow_hot    settle_us    0.4015749 us     0.4027980 us              0.4015953 us
slow_hot    final error  0.003307691 dB   0.003307692 dB            0.003307691 dB
slow_cold   settle_us    0.3851637 us     0.3880991 us              0.3872939 us
slow_cold   final error  0.003209627 dB   0.003209627 dB            0.003209627 dB
=========== ============ ================ ========================= =========================

Every short power-down settles later than the DC power-down state at its
corner: by 1.22 ns after 2 us and by 0.02 ns after 10 us at slow_hot, and by
2.94 ns after 2 us and 2.13 ns after 10 us at slow_cold. The 2 us case
therefore joins the DC case in CI, and the row judges the slower. The slowest case is the 2 us
power-down at slow_hot, 0.402798 us against the 1 us limit of the wakeup
row. The final gain error does not change.

3 Check of the hand-over
========================

The table below compares the settling time of the hand-over with that of
the whole cycle run as one tone run at the 30 ps step, on the circuit as it
is now but with the simulator option rshunt=1e14, which the sign-off
configurations then set. The direct figures come from this command, and the
hand-over figures from the same command without pd_direct:

.. code-block:: text

   signoff sim signoff/rapier.toml wakeup --corner slow_hot,slow_cold --samples 0 -j 3 --at pd_time=2e-6,1e-5 --at pd_direct=1

Both come from the schematic bias with the extracted core.

=========== ============ ============== ============== ==========
Corner      Power-down   Hand-over      Direct         Difference
=========== ============ ============== ============== ==========
slow_hot    2 us         0.4027980 us   0.4027977 us   0.3 ps
slow_hot    10 us        0.4015953 us   0.4015958 us   -0.5 ps
slow_cold   2 us         0.3880983 us   0.3880971 us   1.2 ps
slow_cold   10 us        0.3872934 us   0.3872926 us   0.8 ps
=========== ============ ============== ============== ==========

The hand-over agrees with the direct run within 1.2 ps, well below the
differences of section 2. Its operating point lay within 0.019 mV of the
cycle's last state in every run, and the ref3 mirror moved less than 1e-7 dB
over the last 1 us of the hold.

4 CPU time
==========

Each run is one ngspice process at a time on one core, and the times below
are the span from the first to the last file that a run wrote in its
folder. They come from the run of section 2, with its six runs in parallel
beside about four other ngspice runs on the 8-core development machine, so
they are upper bounds of the CPU time.

=========== ============== =========== ============
Corner      DC power-down  2 us        10 us
=========== ============== =========== ============
slow_hot    67.9 s         76.5 s      83.3 s
slow_cold   71.1 s         80.2 s      106.8 s
=========== ============== =========== ============

The 2 us case costs 13 % more than the DC case at both corners. The direct
runs of section 3 took 249 to 578 s each, 3.7 to 8 times the hand-over.
