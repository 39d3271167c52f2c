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
     - The stage-3 base is loaded with 6.9 ohm (eight 55 ohm rsil resistors)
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
       (6.9 ohm and a 13 ohm series pad with a 60 ohm shunt).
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
     - The gate line is bypassed to VCC with 100 pF, and IREF is 200 uA.
     - ripple bench at tt: am_pp_db.
   * - R8
     - The driver collector carries the ripple through a 10 pF DC block into
       a 42 ohm base node.
     - serious
     - The DC block is 2 pF and part of the match, and the ref3 bypass of
       100 pF holds the base node low at 20 MHz.
     - ripple bench at tt: am_pp_db.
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
       fingers share one base node behind 6.9 ohm, far below the 9 kOhm at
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
     - Not yet trimmed. The nominal stage-3 ratio error is printed on its
       own (ratio3_error_pct).
     - bias bench at tt.
