.. ------------------------------------------------------------------------------
.. design_review.rst    findings of the plan review and their cover
.. ------------------------------------------------------------------------------

==============================
rapier-driver design review
==============================

1 Scope
=======

The plan was reviewed before design work by readers who had only the
specification and the plan. Later cases came from a second reading of the
plan and from the first circuit's own benches. Each row below names the
failing case, its severity, the fix (or the reason for none) and the run or
test that covers it. A run is named by its command, and every figure in this
table comes from the schematic at the typical corner unless the row says
otherwise.

2 Plan review
=============

The table below lists the findings of the plan review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A resistor-fed driver compresses near -8 dBm in, so the chain P1dB
       falls to about 2 dBm.
     - serious
     - The driver collector is fed through its own Q = 6 choke. The driver
       runs at 8 mA (20 emitters at 0.4 mA), raised from 6 mA once the
       heavier stage-3 base loading of R2 asked for more drive.
     - compression bench at tt: driver_margin_db, the driver's own 1 dB
       point over its level at chain P1dB, must be 6 dB or more.
   * - R2
     - A tuned interstage onto stage 3 (K of 0.03 to 0.05) gives mu down to
       0.73 between 1.6 and 2.9 GHz.
     - serious
     - The stage-3 base is loaded with 6.7 ohm (eight 54 ohm rsil resistors)
       into the bypassed ref3 node.
     - sparam bench at tt: mu_min, then at every corner.
   * - R3
     - The collapsing Miller capacitance turns compression into 16 to 21
       degrees of AM-PM.
     - serious
     - The base loading of R2 also holds the Miller swing down.
     - compression bench at tt: ampm_deg.
   * - R4
     - The gain depended on a stage-3 base resistance the plan never set.
     - serious
     - The base loading and the input pad are set values of the netlists
       (6.7 ohm, and a 13 ohm series pad with a 92 ohm shunt).
     - sparam bench (s21_db) and function bench (gain_db) at tt, then at
       every corner.
   * - R5
     - Bench tones assumed 21 dB of gain, and the AM-PM window began below
       the sweep.
     - serious
     - Small-signal tones are -45 dBm, the sweep runs from -55 to 0 dBm,
       and a level or window outside the sweep raises an error.
     - tests/test_compression.py::test_ampm_window_below_sweep.
   * - R6
     - Gain trimming in the driver emitter put the ref2 PMOS in triode at
       slow_cold.
     - serious
     - Driver degeneration is fixed at 25 mV and never used for gain. The
       bias bench prints each ref node and each mirror PMOS source-drain
       voltage.
     - bias bench at slow_cold (ref2_v, ref3_v, pmos2_vsd_v, pmos3_vsd_v).
   * - R7
     - Supply steps reach V_SG through the mirror PMOS gate-drain overlap.
     - serious
     - The reference gate is bypassed to VCC with 250 pF, so 1.1 % of a
       step reaches V_SG. The plan's 2 % still moved the output 0.1 dB. A
       source header for power-down keeps that bypass charged, so wake-up
       stays near 0.3 us.
     - ripple bench at tt, then at every corner (am_pp_db).
   * - R8
     - The driver collector carries the ripple through a 10 pF DC block into
       a 42 ohm base node.
     - serious
     - The DC block is 2 pF and part of the match. The ref3 bypass is
       300 pF and ref2 200 pF, because the block's charge on each supply
       edge still moved a 100 pF ref3 by 0.6 mV.
     - ripple bench at tt, then at every corner (am_pp_db).
   * - R9
     - One- and two-emitter replicas fail the 10 % mirror_ratio row.
     - serious
     - QR3 has 4 emitters with 13 mV of ballast, QR2 has 3 emitters with
       25 mV of degeneration, each a separate instance.
     - bias bench, ratio_error_pct over ten fixed-seed samples.
   * - M1
     - The power-down bench subtracted a nominal IREF, so the 1 MOhm host
       resistor alone broke the 1 uA row.
     - minor
     - The bench measures the IREF pin current with a 0 V source and
       subtracts it.
     - powerdown bench (idd_ua, iref_pin_ua).
   * - M2
     - An IP that never wakes read as settled at once.
     - minor
     - The final gain must lie within 0.2 dB of a reference taken before
       power-down in the same run, or the measurement raises.
     - tests/test_envelope.py::test_no_wake.
   * - M3
     - mu near 1 MHz lies within 1e-7 of 1 and reads below 1 at six digits.
     - minor
     - mu is computed in double precision from the raw file and printed
       with ten digits.
     - sparam bench (mu_min).
   * - M4
     - The collector peaks above the 1.6 V that the model card flags.
     - minor
     - vce_peak_v is printed at P1dB with vce_sweep_max_v beside it. The
       fingers share one base node behind 6.7 ohm, far below the 9 kOhm at
       which the avalanche loop closes.
     - compression bench (vce_peak_v, vce_sweep_max_v).
   * - M5
     - PAE had about 1 point of margin at the worst corner.
     - minor
     - The budget uses a 20 % rise of DC current under drive. Stage 3 stays
       class A while the tt margin exceeds 1.5 points.
     - compression bench at every corner (pae_pct).
   * - M6
     - The CPU budget left out wake-up, faults and layout.
     - minor
     - Wake-up takes its reference in the same run with a 20 ps step, the
       RF transients use trapezoidal steps of 10 ps, and each bench time
       is recorded.
     - doc/bench_times.rst.
   * - M7
     - The replica runs 2 to 3 K cooler than the fingers, which shifts the
       stage-3 ratio.
     - minor
     - The QR3 ballast is trimmed from 27.7 ohm to 25.9 ohm, which brings
       the nominal stage-3 ratio error from 2.2 % to 0.6 %.
     - bias bench at tt (ratio3_error_pct).

3 Second reading of the plan
============================

Two cases came from a second reading of the plan. Both held for the plan
and were shown by the ripple bench on the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each 1 ns supply edge pushes the charge of the 2 pF interstage block
       into the stage-3 base, and an undefined envelope window could
       average it away. With ideal mirror currents and no self-heating the
       one-cycle envelope showed 0.07 dB spikes at every edge.
     - serious
     - am_pp_db is taken over one-carrier-cycle windows across two whole
       ripple periods after 20 ns of settling, with the baseband
       feedthrough of a run without carrier subtracted. The ref3 bypass is
       300 pF and ref2 200 pF.
     - ripple bench at every corner; tests/test_envelope.py::test_ripple_of_square_modulation
       and test_ripple_baseline_removes_baseband.
   * - S2
     - Host capacitance on IREF shares charge with the gate bypass on each
       rail step. With the first 100 pF bypass, 5 pF at the pin gave
       0.30 dB and 10 pF gave 0.43 dB at tt.
     - serious
     - The pin table limits the host capacitance to 1 pF, every bench
       carries 1 pF on IREF, and the gate bypass is 250 pF.
     - ripple and wakeup benches at every corner (benches/harness.inc).

4 Findings of the first circuit
===============================

The benches of the first circuit showed the cases below, which the plan did
not foresee.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 10 nH driver choke resonated with the interstage shunt near
       0.75 GHz, with S21 of 21 dB there and mu_min of 0.984.
     - serious
     - A 17 ohm rsil feed resistor between VCC and the choke damps the tank
       below the band, and the stage-3 base loading is 6.7 ohm.
     - sparam bench at every corner (mu_min).
   * - C2
     - At slow_cold the mirror outputs sit at 0.17 V while the reference
       diode sits at V_SG, so the output PMOS carry about 15 % less than
       their ratio. A pass switch between the reference and the output
       gates was too weak at that corner and raised the ripple to 0.36 dB.
     - serious
     - The pass switch is replaced by a 2.4 mm PMOS header in the output
       sources. The ratio error is still open.
     - bias bench at slow_cold (replica3_ma, replica2_ma); ripple bench at
       slow_cold.
   * - C3
     - With hbt_wcs at 85 C every ngspice iteration took ten times longer
       under the default Sparse 1.3 solver, and the wake-up run passed
       30 minutes.
     - minor
     - Every run uses the KLU solver.
     - signoff/rapier.toml ([spice] options); doc/bench_times.rst.
