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
from the run's header (`--at pd_time=1e-6`). With pd_time=0 it starts from
the DC power-down state: PD is high from t = 0, so the run begins at the DC
power-down point, and it is released at 20 ns. Without pd_time, as in CI,
it runs both the DC power-down state and a 0.5 us power-down and gives the
slower as settle_us, with settle_dc_us and settle_short_us beside it. The
0.5 us case lies within 0.07 ns of the slowest power-down found (section 2),
and the DC case stays because a long power-down once hid behind a short one
(design review, F2).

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
tolerance and tone settling. After 0.5 us or more the held nodes are head,
held, sense and sfoot of the bias at both corners.

The hand-over sets node voltages only. Held nodes at both ends of a coil
would leave its current free, and the operating point would then drive
amperes through it, so the bench refuses a hand-over that would hold a node
outside the bias. That happens after 0.4 us or less of power-down at slow_hot
and slow_cold, and such a case runs with `--at pd_direct=1`, which runs the
whole cycle as one tone run at the 30 ps step, the tone starting 20 ns
before the release. The bench also fails if the ref3 mirror current moves
more than 0.001 dB over the last 1 us of the 2 us hold, or if any node of
the tone run's operating point lies more than 1 mV from the last state of
the cycle.

2 Results
=========

`make wakeup-short` runs the bench outside CI at slow_hot and slow_cold with
these two commands:

.. code-block:: text

   signoff sim signoff/rapier.toml wakeup --corner slow_hot,slow_cold --samples 0 -j 8 --at pd_time=0,5e-7,1e-6,2e-6,1e-5 --out build/wakeup-short/handover
   signoff sim signoff/rapier.toml wakeup --corner slow_hot,slow_cold --samples 0 -j 8 --at pd_time=1e-7,2e-7,3e-7,4e-7,5e-7 --at pd_direct=1 --out build/wakeup-short/direct

The table below gives the settling time after each power-down, from the
hand-over (first command) and from the whole cycle in one run (second
command). Every figure comes from the schematic bias with the extracted
core. The final gain error lies within 0.0033077 dB of the reference in
every run.

=============== ============== ============== ============== ==============
Power-down      slow_hot                      slow_cold
--------------- ----------------------------- -----------------------------
                hand-over      one run        hand-over      one run
=============== ============== ============== ============== ==============
0.1 us          --             0.2992792 us   --             0.2694550 us
0.2 us          --             0.3778344 us   --             0.3645892 us
0.3 us          --             0.4007880 us   --             0.3860236 us
0.4 us          --             0.4048604 us   --             0.3883621 us
0.5 us          0.4047923 us   0.4047911 us   0.3883442 us   0.3883424 us
1 us            0.4036786 us   --             0.3882313 us   --
2 us            0.4027980 us   --             0.3880991 us   --
10 us           0.4015953 us   --             0.3872939 us   --
DC power-down   0.4015749 us   --             0.3851637 us   --
=============== ============== ============== ============== ==============

After a very short power-down the bias has not yet let go, and the IP
settles sooner. From 0.4 us on it settles later than from the DC power-down
state, by up to 3.29 ns at slow_hot (0.4 us) and 3.20 ns at slow_cold
(0.4 us), and the difference falls as the power-down lengthens. The slowest
case, 0.4048604 us after 0.4 us at slow_hot, lies 0.07 ns above the 0.5 us
case that CI runs and far below the 1 us limit of the wakeup row. Where
both forms ran (0.5 us), the hand-over agrees with the one-run cycle within
1.8 ps, and its operating point lay within 0.071 mV of the cycle's last
state in every run.

3 CPU time
==========

Each run is one ngspice process at a time on one core, and the times below
are the span from the first to the last file that a run wrote in its
folder. They come from the runs of section 2, with eight runs in parallel
on the 8-core development machine, so they are upper bounds of the CPU
time.

=============== =========== ===========
Run             slow_hot    slow_cold
=============== =========== ===========
DC power-down   54.8 s      55.7 s
0.5 us          61.4 s      61.5 s
10 us           67.5 s      88.7 s
0.5 us, one run 182.4 s     170.2 s
=============== =========== ===========

The 0.5 us case costs about 12 % more than the DC case, and the one-run
form about three times as much as the hand-over.
