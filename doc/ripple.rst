.. ------------------------------------------------------------------------------
.. ripple.rst    supply ripple at every rate
.. ------------------------------------------------------------------------------

=====================================
rapier-driver supply ripple AM
=====================================

1 Design
========

The baseband logic switches the shared rail at any rate, so the gain must
hold under a supply ripple from DC up. The stages take their bias from the
held mirror, and a supply edge reaches them mostly through the mirror
outputs. The gate line follows VCC through its bypass, so the outputs keep
their V_SG, while their Vsd rises by the whole edge. At slow_cold the ref3
output keeps only 0.140 V of Vsd, about 25 mV above its saturation voltage,
and its drain conductance (2.98 mS against a gm of 73.3 mS) carries the
edge into the mirror current at once. The loop, which crosses over at 3.2 to
3.8 MHz, pulls the current back over about 100 ns, and the ref3 bypass
passes it on to stage 3 within about 30 ns. The loop's DC gain sets only
what is left after that (the supply bench's DC sensitivity).

A capacitor from VCC to the held node (xcff1 and xcff2, 7.5 pF of MIM)
feeds each edge forward. QR0 takes the coupled charge, Qsense copies it and
the push device carries twice it into the gate line, so the gate line rises
by more than the edge, which is what the outputs' drain conductance needs.
The charge needed follows gds/gm of the outputs, about 10 pF worth at
slow_cold and 5 pF at tt and fast_hot (design failures section 36), so
7.5 pF leaves slow_cold slightly undercorrected and tt and fast_hot slightly
overcorrected. It adds a pole on the held node, far above the loop's
crossover, which lowers the loop's phase margin by 2.5 to 4.0 degrees.

2 Method
========

The ripple bench drives the IP 6 dB below its P1dB, found by its own power
sweep from -40 to -10 dBm, and steps the supply by 30 mV with 1 ns edges.
The ripple starts from VDD with a half step, so its mean is VDD from the
start, and runs over two periods after 20 ns. A run with the same drive on a
steady supply gives each carrier cycle's amplitude without ripple, and the
AM is the peak-to-peak ratio of the two runs' cycle amplitudes, after the
ripple that reaches the output without carrier (a third run) is subtracted.
The same rippled run over the window alone is printed as am_window_db, and
the figure of the bench before these changes, a ripple rising from its low
level at t = 0 over the window alone, as am_rising_db.

The earlier figure also counted the loop's response to the mean's 15 mV
step at the ripple's start, and the envelope's settling after the carrier
starts (design failures section 35). In a run of seven 20 MHz periods at
slow_cold without the feed-forward, single periods settle at 0.1002 dB from
the fourth period on, while the two-period window against the steady run
reads 0.1066549 dB, so the window errs 0.006 dB high.

`make ripple-slow` runs the same bench with a 1 MHz ripple over 1.25
periods, which holds a falling and a rising edge each followed by at least
270 ns, about six time constants of the loop. The earlier figure is left out
there (ripple_rising = 0) to save a run.

`make supply-step` runs the supply_step bench of `benches/step.toml`: a
30 mV supply step with a 1 ns edge and no carrier, at slow_cold and tt and
at fast_cold on 1.08 V. It gives the ref3 mirror current and the stage-3
collector current against time, and splits the mirror's change 2 ns after
the edge into its drain-conductance share (gds times the change of Vsd) and
its gm share (gm times the change of V_SG that the gate line leaves). The
stage-3 current is the current of choke 3 less that of the output match's
series coil, and its peak is taken from 2 ns after the edge, because the
collector's junction capacitance passes the edge itself as a spike.

3 Results
=========

Every figure below comes from the whole IP with the output stage simulated
from its extracted layout and the other blocks from their schematics.

The table below gives the supply step at slow_cold before and after the
feed-forward (`make supply-step`, the before column on a copy without
xcff1 and xcff2). Figure 1 shows the run with the feed-forward.

========================================= ============ ============
Figure, 30 mV step at slow_cold           without      with 7.5 pF
========================================= ============ ============
ref3 mirror peak                          +2.524633 %  +2.436821 %
ref3 mirror 2 ns after the edge           +2.427063 %  +1.695191 %
  share of drain conductance              +2.309847 %  +2.313371 %
  share of the gate line's V_SG           +0.4597889 % -0.2682372 %
ref3 mirror 50 ns after                   +0.9620478 % +0.5530312 %
ref3 mirror 100 ns after                  +0.4394931 % +0.3457007 %
ref3 mirror 600 ns after (DC)             +0.2484324 % +0.2484106 %
stage-3 collector peak                    +1.655403 %  +0.8289964 %
  time of the peak after the step         29.59 ns     34.38 ns
stage-3 collector 600 ns after (DC)       +0.4424335 % +0.4424187 %
========================================= ============ ============

At fast_cold on 1.08 V the stage-3 peak falls from +1.589182 % to
+0.8791698 %, and at tt from +1.009719 % to +0.5349438 %. The mirror's first
peak, 1.2 ns after the step, stays, because the fed-forward charge reaches
the gate line over a few nanoseconds. The stage does not see it through the
ref3 bypass.

.. figure:: supply_step.png

   Figure 1. Mirror and stage-3 current after a 30 mV supply step at
   slow_cold, with the feed-forward (extracted core), drawn by
   `make supply-step`.

The table below gives the ripple AM at 20 MHz from the sign-off run
(`make datasheet`) and at 1 MHz from `make ripple-slow`, with the
feed-forward. signoff runs the 1 MHz ripple at 1.08 V at every corner,
because the low-supply row asks for it. The slow corners run at 1.08 V in
any case.

===================== ============= ============= =============
Corner                20 MHz        1 MHz         1 MHz, 1.08 V
===================== ============= ============= =============
tt                    0.07420957 dB 0.0562354 dB  0.06410625 dB
slow_hot              0.07649561 dB 0.08021705 dB 0.08021705 dB
slow_cold             0.05737654 dB 0.09556934 dB 0.09556934 dB
fast_cold             0.06762159 dB 0.04247918 dB 0.08711502 dB
fast_hot              0.07487229 dB 0.04436181 dB 0.05577037 dB
fast_cold at 1.08 V   0.06056456 dB
===================== ============= ============= =============

Without the feed-forward the same measure read 0.1066549 dB at slow_cold
and 0.119316 dB at fast_cold on 1.08 V at 20 MHz, and 0.1894153 dB and
0.1892101 dB at 1 MHz (the ripple bench and the command of
`make ripple-slow`, run before xcff1 and xcff2 were added). Every corner now reads under the 0.1 dB that the design
aims at, at both rates, and the specification's limit is 0.2 dB.

Where the outputs keep more Vsd (tt, fast_hot) the feed-forward
overcorrects, and their 20 MHz figure rises while that of the worst corners
falls. The table below compares the earlier measure (am_rising_db) with and
without the feed-forward, since the bench without it was not run at every
corner with the new measure. The figures without it come from the previous
sign-off run (tt, slow_cold, fast_cold at 1.08 V) and from the ripple bench
on a copy without xcff1 and xcff2 (slow_hot, fast_hot).

===================== ============= =============
Corner, 20 MHz        without       with 7.5 pF
===================== ============= =============
tt                    0.07337739 dB 0.08130984 dB
slow_hot              0.07732210 dB 0.07579955 dB
slow_cold             0.1372191 dB  0.07359995 dB
fast_cold             not run       0.07373266 dB
fast_hot              0.06001576 dB 0.08304179 dB
fast_cold at 1.08 V   0.1460778 dB  0.07075346 dB
===================== ============= =============
