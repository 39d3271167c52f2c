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
plan, from the first circuit's own benches, from a review of the first
circuit and from a review of the changed plan. Each row below names the
failing case, its severity, the fix (or the reason for none) and the run or
test that covers it. A run is named by its command. Figures of a failing case
describe the circuit in which the case was found. Figures of a fix come from
`signoff run signoff/rapier.toml` on the circuit as it is now, with the
output stage extracted, at the typical corner unless the row names another.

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
     - The driver collector is fed through its own Q = 6 choke and an
       8.5 ohm feed resistor, and the driver runs at 8 mA (20 emitters at
       0.4 mA). The 25 mV stage-3 ballast of C8 cost stage-3 gain and left
       the margin at 3.97 dB at slow_cold. The output match now presents
       38 ohm instead of 23 ohm to the collector, which raises the stage-3
       gain, and the driver's own 1 dB point lies 6.837 dB above its level
       at chain P1dB at slow_cold and 7.122 dB or more at the other corners
       (doc/design_failures.rst section 23). The chain P1dB holds 1.96 dB
       above its limit at every corner.
     - compression bench at every corner (driver_margin_db, p1db_dbm).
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
     - The reference gate is bypassed to VCC with 750 pF (250 pF in the
       first circuit, where the plan's 2 % still moved the output 0.1 dB).
       A source header for power-down keeps that bypass charged, so wake-up
       from the DC power-down state takes 0.479 us.
     - ripple bench at tt, then at every corner (am_pp_db).
   * - R8
     - The driver collector carries the ripple through a 10 pF DC block into
       a 42 ohm base node.
     - serious
     - The DC block is 2 pF and part of the match. The ref3 bypass is
       750 pF and ref2 500 pF (raised from 100 pF, whose ref3 still moved
       0.6 mV with the block's charge on each supply edge, and then for C1).
     - ripple bench at tt, then at every corner (am_pp_db).
   * - R9
     - One- and two-emitter replicas fail the 10 % mirror_ratio row.
     - serious
     - QR3 has 8 emitters and QR2 6, each a separate instance, with 25 mV
       of ballast and degeneration (the first circuit had 4 and 3, see C8).
     - bias bench, ratio_error_pct over ten fixed-seed samples (3.853 %),
       and `make mismatch` over 100 (doc/mismatch.rst).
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
     - Wake-up takes its reference from a powered-on run in the same command
       bench with a 30 ps step, the RF transients use trapezoidal steps of
       10 ps, and each bench time is recorded.
     - doc/bench_times.rst.
   * - M7
     - The replica runs 2 to 3 K cooler than the fingers, which shifts the
       stage-3 ratio.
     - minor
     - The QR3 ballast is trimmed from 55 ohm to 52 ohm and the QR2
       degeneration from 62.5 ohm to 59 ohm, which puts the mean ratio
       error of 100 samples at -0.64 % (stage 3) at tt and +0.76 % at
       fast_hot.
     - bias bench at tt (ratio3_error_pct, 0.799 %); doc/mismatch.rst.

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
       750 pF and ref2 500 pF.
     - ripple bench at every corner; tests/test_envelope.py::test_ripple_of_square_modulation
       and test_ripple_baseline_removes_baseband.
   * - S2
     - Host capacitance on IREF shares charge with the gate bypass on each
       rail step. With the first 100 pF bypass, 5 pF at the pin gave
       0.30 dB and 10 pF gave 0.43 dB at tt.
     - serious
     - The gate bypass is 750 pF, the pin table limits the host capacitance
       to 2 pF and every bench carries 2 pF on IREF (1 pF in the first
       circuit, see C1 and G1).
     - ripple and wakeup benches at every corner (benches/harness.inc).

4 Findings of the first circuit's benches
=========================================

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
   * - B1
     - The 10 nH driver choke resonated with the interstage shunt near
       0.75 GHz, with S21 of 21 dB there and mu_min of 0.984.
     - serious
     - An rsil feed resistor between VCC and the choke damps the tank below
       the band (17 ohm at first, 8.5 ohm since R1 asked for headroom), and
       the stage-3 base loading is 6.7 ohm. The lowest mu from 0.5 to
       10 GHz is 1.075157 (fast_cold).
     - sparam bench at every corner (mu_min).
   * - B2
     - At slow_cold the mirror outputs sit at 0.17 V while the reference
       diode sits at V_SG, so the output PMOS carry about 15 % less than
       their ratio. A pass switch between the reference and the output
       gates was too weak at that corner and raised the ripple to 0.36 dB.
     - serious
     - The pass switch is replaced by a PMOS header in the output sources.
       The systematic error that remains is stated in the bias budget
       (C9).
     - bias bench at slow_cold (replica3_ma, replica2_ma); ripple bench at
       slow_cold.
   * - B3
     - With hbt_wcs at 85 C every ngspice iteration took ten times longer
       under the default Sparse 1.3 solver, and the wake-up run passed
       30 minutes.
     - minor
     - Every run uses the KLU solver.
     - signoff/rapier.toml ([spice] options); doc/bench_times.rst.

5 Review of the first circuit
=============================

The first whole circuit was reviewed from its netlists, its benches and runs
of its own. The table below lists those findings with the fix in the circuit
as it is now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ripple row rested on 1 pF at the IREF pin, with 0.182 dB at
       slow_cold against 0.2 dB and 0.204 dB with 3 pF. After the replicas
       of C8 doubled the mirror outputs, the same bench read 0.216 dB with
       1 pF.
     - serious
     - Runs on copies of the slow_cold deck, one path switched off at a
       time, found the mirror outputs dominant: ideal mirror currents gave
       0.070 dB against 0.216 dB, no host capacitance 0.206 dB, and a clean
       driver feed 0.206 dB. At 0.13 V of Vsd in the ripple trough their
       output conductance and their gate-drain coupling both pass each rail
       step. The gate bypass is now 750 pF and the ref bypasses 500 and
       750 pF. A longer mirror L (1 um) also helped but slowed wake-up from
       a long power-down to 0.638 us at slow_cold, so it was not used. The
       pin was first stated for 10 pF, until G1 below brought it to 2 pF.
     - ripple bench at every corner with 2 pF (0.1150248 dB at slow_cold)
       and row ripple_am_low_supply (0.1563237 dB at fast_cold on 1.08 V);
       the recorded host-capacitance sweep in the README, section 4.
   * - C2
     - Stage 3 works at its BVceo condition, and the peak collector voltage
       was reported without Vcb. Under a 3:1 load and 0 dBm of drive at
       fast_cold, Vcb reached 3.54 V against a BVcbo of 3.8 V.
     - serious
     - The compression bench prints peak Vce and Vcb at P1dB and 3 dB above
       it, and over the sweep. At fast_hot, 3 dB above P1dB, they are
       2.536 V and 1.823 V. Under a 3:1 load at eight phases, 3 dB above
       P1dB, Vcb reaches 2.660 V and Vce 3.487 V, both at fast_cold and
       45 degrees, so the collector needs no second-harmonic termination.
     - compression bench at every corner (vce_peak_v, vcb_peak_v,
       vce_peak_3db_v, vcb_peak_3db_v); `make ruggedness`
       (doc/ruggedness.rst).
   * - C3
     - The input was not 50 ohm (S11 of -2.3 to -3.2 dB).
     - serious
     - A 2.09 pF series capacitor and a 4.68 nH shunt coil to ref2, with
       the 92 ohm shunt kept as the pad. S11 is -17.41 dB or better at every
       corner, and S21 at tt rose 0.4 dB.
     - sparam bench at every corner, row input_match (s11_db at most
       -10 dB).
   * - C4
     - The driver's rppd had l = 0.44 um, under the kit's 0.5 um minimum.
     - minor
     - It is 2.16 um by 0.5 um, still 92 ohm.
     - circuits/driver.sp (xrbias); DRC once the driver is drawn.
   * - C5
     - Figures printed four significant digits, so 6.99996 dBm read as 7.
     - minor
     - Post scripts print seven digits or more and refuse fewer, and the
       plain decks print through ngspice's print with numdgt 10.
     - tests/test_bench.py::test_value_under_a_round_limit_stays_under.
   * - C6
     - The power-down figure was read at 2 us while the header node still
       fell.
     - minor
     - The bench starts from the DC power-down state, runs 100 us and prints
       the header's drift over the last 20 us (3.1e-4 mV at fast_hot).
     - powerdown bench (idd_ua, head_v, head_drift_mv).
   * - C7
     - mu_min showed no real margin, and the sweep stopped at 29.5 GHz.
     - minor
     - The sweep ends on 30 GHz, and the lowest mu from 0.5 to 10 GHz is
       printed with its frequency: 1.075157 at fast_cold, at 0.5 GHz.
     - sparam bench at every corner (mu_band_min, mu_band_ghz, last_ghz).
   * - C8
     - The worst of ten samples was 8.0 %, and 100 samples at tt reached
       12.82 %.
     - minor
     - QR3 has 8 emitters, QR2 6, and the stage-3 ballast drops 25 mV. The
       worst of 100 samples is 8.004 % at tt and 9.102 % at fast_hot.
     - bias bench in CI (ten samples, with the spread printed by signoff);
       `make mismatch`, recorded in doc/mismatch.rst.
   * - C9
     - The ripple bench found P1dB in 2 dB steps, `--at ciref=` was ignored
       in the command benches, and the slow_cold mirror error was not in
       the budget.
     - minor
     - 1 dB steps, the command benches restate signoff's parameters below
       the harness, and the README's bias table gives the replica currents
       at every corner (10.8 % and 9.9 % below ratio at slow_cold).
     - ripple bench (pin_dbm, pout_target_dbm); tests/test_spice.py; bias
       bench at every corner.

6 Review of the changed plan
============================

The changes that followed C1 to C3 were checked on copies of the first
circuit. The table below lists those findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - An isolation resistor in the gate line shares each edge's charge with
       the reference diode and does not isolate (0.2028 dB at slow_cold
       with 600 ohm and 10 pF).
     - serious
     - No resistor in the gate line. The margin is widened at the mirror
       outputs instead (C1).
     - ripple bench at every corner.
   * - F2
     - Behind such a resistor, wake-up after a long power-down fails, and a
       short power-down inside the bench hid it.
     - serious
     - The wake-up bench is a command bench: a powered-on run gives the
       reference gain, and a second run starts from the DC power-down state
       (PD high from t = 0). Wake-up takes 0.5092024 us at slow_hot, the
       worst corner.
     - wakeup bench at every corner (settle_us, final_gain_error_db,
       off_gain_db).
   * - F3
     - A common-gate PMOS at the pin has no headroom at a 1.08 V rail.
     - serious
     - Not used. The pin keeps a stated limit, now 2 pF (G1).
     - this record; ripple bench at every corner.
   * - F4
     - The ideal host sink hid a compliance failure.
     - serious
     - The bias bench prints the IREF pin voltage and the reference device's
       current, and a row of the project's own holds the pin at least 0.2 V
       above ground. The lowest is 0.5727026 V at slow_cold.
     - bias bench at every corner, row iref_compliance.
   * - F5
     - The input match had two forms.
     - minor
     - The form with the 92 ohm pad is used (C3).
     - sparam bench at every corner (s11_db).
   * - F6
     - A second-harmonic termination costs P1dB and PAE.
     - minor
     - Not added, because the ruggedness run keeps Vcb 0.340 V under
       3.0 V at its worst phase.
     - `make ruggedness` (doc/ruggedness.rst).
   * - F7
     - mu fell to 1.0074 at 29.5 GHz at slow_hot, and the worst of ten
       samples at fast_hot was 9.83 %.
     - minor
     - Rerun with the output stage extracted: mu_min over 1 MHz to 30 GHz is
       1.000000416 or more, at 1 MHz, at every corner, and the worst of 100
       samples at fast_hot is 9.102 %.
     - sparam bench at every corner; `make mismatch`.

7 Review of the changed design
==============================

The design after C1 to C9 was reviewed by one reader who had no part in it,
with runs of the extracted circuit on copies. The table below lists the
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Fast transistors at -20 C on the 1.08 V supply, a crossing inside the
       specification's ranges that no corner or crossing run covered, gave
       0.2114 dB of ripple AM with the 10 pF then stated for IREF. The pin
       there combines the low Vsd of the cold, low supply with the low V_SG
       of the fast process.
     - serious
     - The pin is stated for 2 pF and every bench carries 2 pF. A mirror L
       of 1 um reached only 0.1972 dB there with 10 pF and slowed wake-up,
       so it was not used. The case is kept as a row of the project's own.
     - row ripple_am_low_supply (fast_cold at 1.08 V, 0.1563237 dB); the
       sweep in the README, section 4.
   * - G2
     - The bias bypasses were single cap_cmim devices of up to 707 um
       square, against the 5625 um^2 that the kit's rule MIM.g allows in one
       device. The IP's 1.41 mm^2 of MIM is also 8 times the total that the
       kit recommends for a whole chip (MIM.gR).
     - minor
     - Every capacitor is now built from repeated squares of 75 um or less.
       The total area stays open, listed in signoff/pending.
     - circuits/bias.sp and circuits/output_network.sp; DRC once those
       blocks are drawn.
   * - G3
     - The wake-up settling was judged against the record's last sample,
       which was still rising 0.013 dB below the reference at slow_cold.
     - minor
     - The 0.2 dB band is centred on the powered-on reference gain.
     - tests/test_envelope.py::test_settle_judged_against_the_reference;
       wakeup bench at every corner (0.5092024 us at slow_hot).

8 Findings of the model and datasheet work
==========================================

The work on the model, the ruggedness run and the datasheet found H1. A
reader who had no part in the design then reviewed the changed output match,
the header, the model with its bench, the ruggedness run and the datasheet,
with runs on copies, and found H2 to H7. None of them changes the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The power-down header and its copy had 20 um fingers, twice the
       10 um to which the kit's lv MOS model is fitted. Beyond that the
       model's off current falls steeply with finger width, so the
       power-down figure of 2.161 uA rested on an extrapolation, and the
       same header in 10 um fingers reads 6.299 uA at fast_hot.
     - serious
     - Every MOS finger is 10 um or less. The header is 7.48 mm at
       L = 0.25 um, which of 0.13, 0.25 and 0.35 um leaks least at the same
       on-state drop (3.288 uA at fast_hot). The stretch row stays missed
       after three recorded attempts.
     - powerdown bench at every corner at 85 C; doc/design_failures.rst
       section 16.
   * - H2
     - The eight phases of the ruggedness run missed the worst phase:
       edited copies at fast_cold read Vcb 2.681 V at 40 degrees against
       2.660 V at 45, and at 35 degrees no run finished.
     - serious
     - Not fixed. The limit holds with 0.32 V of margin at every phase
       that ran, and the finer grid is listed in signoff/pending.
     - doc/ruggedness.rst section 6.
   * - H3
     - The datasheet rated the RF input as the P1dB of each corner plus
       3 dB, and -11.1 dBm, the fast_hot rating, raised Vcb at fast_cold to
       3.044 V.
     - serious
     - One rating for every corner, -14.1 dBm, set by fast_cold.
     - doc/datasheet.rst section 4; doc/ruggedness.rst section 6.
   * - H4
     - The model's phase error was given inside the fit window only. Over
       the whole sweep the compiled model overstates AM-PM by up to
       24 degrees at 0 dBm of input, because beta fits to about zero.
     - serious
     - The datasheet gives the whole-sweep errors beside the fit errors and
       states the model valid to 3 dB above the input P1dB.
     - model bench (sweep_gain_error_db, sweep_phase_error_deg).
   * - H5
     - The mask margin mostly measures the record, which keeps 7.671 dB
       alone, and the seed spread and peak level were worded loosely.
     - minor
     - The datasheet gives the record's own margin, the spread over eight
       seeds (3.118 to 3.258 %) and its peak-to-average ratio.
     - doc/datasheet.rst section 8.
   * - H6
     - A comment of the model called its input the source EMF, while the
       bench drives it with the 50 ohm wave, half the EMF.
     - minor
     - The comment gives the wave and its power.
     - tests/test_model.py (units and compiled model).
   * - H7
     - Two review rows gave mu figures of the earlier output match.
     - minor
     - Both rows give the figures of the current circuit.
     - sparam bench at every corner.


9 Review of the specification as built, and of the stiff-bias plan
==================================================================

The circuit that met the specification with the MIM banks was read as a
designer, an integrator and an auditor would read it, and one fresh reader
then checked the changed plan. The table below lists their findings that
concern the bias, the datasheet and the ruggedness rating. The model's
small-signal gain and back-off fit (S6) and the datasheet entries for
placement (S9) are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At slow_cold on the 1.08 V supply, 30 mV more supply raised the
       stage-3 current 1.79 %, 1.60 % of it through the output conductance
       of the mirror outputs at 0.149 V of Vsd. The mirror also ran 10 %
       below its ratio there.
     - serious
     - The mirror is held: its reference device drains into a copy of the
       replicas, so its Vsd follows the outputs', and a loop sets its
       current. The ref3 replica runs within -2.6 to +3.5 % of its ratio at
       every corner.
     - supply bench (stage3_step_pct, mirror3_step_pct, mirror2_step_pct)
       and rows supply_sensitivity and supply_sensitivity_low_supply; bias
       bench (replica currents).
   * - S2
     - The bypasses made the 1 to 3 MHz supply transfer about 1.3 times
       the DC one, and only 20 MHz was tested.
     - serious
     - The loop crosses over at 3.2 to 3.8 MHz and holds the current from
       DC. The ripple bench now takes its ripple period from the run.
     - `make ripple-slow` (1 MHz square ripple at slow_cold and at
       fast_cold on 1.08 V), recorded in README section 4.
   * - S3
     - With 10 pF on IREF the ripple row read 0.198 dB at fast_cold on the
       1.08 V supply.
     - serious
     - The host sources IREF into an NMOS diode to ground, so the host
       capacitance needs no charge on a rail step. Every bench carries
       10 pF. The ripple row reads 0.1460778 dB there.
     - ripple bench, rows ripple_am and ripple_am_low_supply.
   * - S4
     - The gate line needs a low impedance at the ripple edges, not only
       against the pin.
     - serious
     - A PMOS bypass of about 360 pF holds the gate line to VCC, and the
       loop holds it below its crossover.
     - ripple and loop benches at every corner.
   * - S5
     - Thin-oxide MOS capacitors leak, and an NMOS capacitor left powered in
       power-down would draw tens of microamperes.
     - serious
     - The NMOS capacitors sit on the ref nodes, which are grounded in
       power-down. Their gate current is simulated and printed.
     - bias bench (gate_cap_ua, ref2_cap_ua, ref3_cap_ua), powerdown
       bench.
   * - S7
     - The datasheet and README rated 3:1 VSWR at every phase, while only
       eight phases ran.
     - serious
     - Both rate the eight phases that ran and name the open row
       ruggedness_phase_grid.
     - doc/datasheet.rst sections 4 and 9.
   * - S8
     - The datasheet's Source column was a fixed string and its Status
       column judged rows itself.
     - minor
     - Status is copied from the sign-off report and Source from the
       heading of each run's netlist.
     - tests/test_datasheet.py (missing row and garbled report fail).
   * - S10
     - Channel length alone buys little stiffness at 0.149 V of Vsd.
     - serious
     - The outputs keep L = 0.5 um, and the loop gives the stiffness. A
       copy with L = 1 um outputs read the same ripple.
     - doc/design_failures.rst section 27.
   * - S11
     - A stiffer mirror alone does not reach 0.05 dB of supply sensitivity.
     - serious
     - The held mirror gives 0.03723692 dB at worst.
     - supply bench, rows supply_sensitivity and
       supply_sensitivity_low_supply.
   * - S12
     - The mirror's own gates are no gate-line bypass.
     - serious
     - A dedicated PMOS bypass on the gate line, and the host capacitance
       off it.
     - ripple bench at every corner with 10 pF.
   * - S13
     - The header's turn-on kicked the gate line, and wake-up failed at
       slow_cold without the bank.
     - serious
     - In power-down the gate line is lifted to VCC, so wake-up starts
       from a known state, and a start-up device pulls it down until the
       held node rises.
     - wakeup bench and loop bench (startup_us) from the DC power-down
       state at every corner.
   * - S14
     - A loop whose second pole is the IREF pin is too slow.
     - serious
     - The pin is outside the loop. The loop's only high-impedance node is
       the gate line, and its phase margin is 80.9 degrees or more with
       10 pF and with nothing on IREF, measured on the gate line (U1).
     - loop bench, rows loop_phase_margin and loop_phase_margin_no_host.
   * - S15
     - Power-down current grows with the mirror.
     - minor
     - The mirror keeps its size, and the gate line is lifted to VCC in
       power-down, so the outputs and the header are both off. The stretch
       row reads 1.914646 uA at 85 C (3.288 uA before).
     - powerdown bench.

10 Review of the held mirror
============================

One fresh reader checked the held mirror and its sourced reference input
with runs on copies (schematic bias, extracted core, 10 pF on IREF). The
table below lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The loop bench read about 11 dB of DC gain and a crossover near
       6 MHz, so for 100 to 150 ns after a rail edge the mirror seemed
       unheld. With a
       2 MHz square ripple at fast_cold on the 1.08 V supply the ripple
       bench read 0.2211 dB (0.1747 dB at 20 MHz), with the ref bypasses
       then at 500 and 750 pF. Own decks without carrier gave 3.9 % of
       stage-3 current peak to peak at 2 MHz and 200 kHz against 2.4 % at
       20 MHz.
     - serious
     - Not fixed. Those figures were of another loop (U1). Cut on the gate
       line, the loop has 31.3 to 32.3 dB at DC, near the hand estimate,
       and 10.1 to 11.5 dB at 1 MHz, where twice the reference device's gm
       meets the gate bypass whatever the DC gain. The slow-rate ripple is
       listed in signoff/pending (ripple_slow_rate) with that cause.
     - `make ripple-slow` (1 MHz), README section 4.
   * - T2
     - QR0 and Qsense were single emitters, so the kit's 10 % area
       mismatch moved the absolute bias current. Over ten samples at tt
       the quiescent power spread 48.7 to 64.5 mW (5.41 mW one sigma)
       against 65 mW, which no row saw, because mirror_ratio compares
       stage and replica.
     - serious
     - Four emitters each at 0.1 mA with 60 um of rsil apiece: 51.1 to
       58.2 mW (2.01 mW one sigma) over the same ten samples.
     - `signoff sim signoff/rapier.toml bias --corner tt --samples 10`,
       recorded in doc/mismatch.rst.
   * - T3
     - The reference sink's drain follows the gate line with the supply,
       and it is the largest DC supply term left (0.235 % per 30 mV at
       fast_cold on 1.08 V).
     - minor
     - Not fixed. A cascode on it failed the operating point (design
       failures section 25). The supply rows hold with margin.
     - supply bench, rows supply_sensitivity and
       supply_sensitivity_low_supply.
   * - T4
     - The pin table of the plan still states a sunk reference 0.33 to
       0.48 V below VCC.
     - minor
     - The README and the datasheet state the sourced reference, the pin
       voltage above ground and the compliance row.
     - bias bench (iref_pin_v, iref_headroom_v), row iref_compliance.

11 Review of the held mirror as built
=====================================

The held mirror as built was read as a designer, an integrator and an
auditor would read it, with runs on copies. The table below lists the
findings that concern the loop's verification, the states that no bench ran
and the texts that had gone stale. The ripple findings (U2, U7) are covered
in section 13, and those of the datasheet and the package (U6, U9) are not
covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The loop bench cut only the gate of xmp0, so the outputs' current
       closed a second, positive loop through the package and the header
       node, which is xmp0's source. It read a loop gain of -3.07 to -3.62
       at 1 kHz (phase -180 degrees), and its 9.7 to 11.2 dB, 4.7 to
       6.1 MHz and 65.6 to 69.8 degrees were not the loop's.
     - serious
     - The bench cuts the gate line between its drivers (push, sink,
       bypass, lift, start-up) and the gates of xmp0, xmp2 and xmp3, and
       combines a voltage and a current injection there (Middlebrook). It
       prints the DC gain, the phase at 1 kHz, the crossover, the phase
       margin and the gain at 1 MHz. phase_margin() refuses a loop gain
       whose phase at the lowest frequency lies beyond 90 degrees either
       way.
     - loop bench at every corner, rows loop_phase_margin and
       loop_phase_margin_no_host; tests/test_loop.py (an inverted loop
       fails, a two-pole loop gives its known margin, the double injection
       recovers a known loop gain).
   * - U3
     - Samples 34 and 50 of 100 at fast_hot stopped at the powered
       operating point of the bias bench, while both woke normally from
       power-down.
     - serious
     - The bias bench starts at the DC power-down point and wakes at
       20 ns, and every sample gives a figure. The RF and AC benches run
       without mismatch from the powered operating point, and the loop
       bench shows at every corner that a transient from the DC power-down
       state ends at that point (startup_final_error_pct). rshunt is
       removed from both configurations.
     - bias bench, row mirror_ratio; `make mismatch` (100 samples at tt
       and fast_hot), recorded in doc/mismatch.rst; loop bench.
   * - U4
     - With VCC at 0 V the IREF diode's footer was off, so a host
       reference that came up first drove the pin to the host's compliance
       across thin gates.
     - serious
     - An NMOS clamp, switched by a minimum PMOS with its gate on VCC,
       holds the pin at 0.695 to 0.833 V while VCC is off and is off once
       VCC is up. The harness's host source has a compliance 0.2 V below
       the host rail. The datasheet gives the IREF rating and the supply
       sequencing.
     - vcc_off bench of `make poweron` at four corners and two host rails,
       recorded in rapier-driver power-on and reference input, section 5.
   * - U5
     - A supply ramp with PD low drove stage 3 to 2.31 times its final
       current at slow_cold and 2.63 times at fast_hot (1 us ramp).
     - serious
     - Two supply detectors failed to bound it over the corners (design
       failures section 33). The datasheet requires PD high until VCC is
       within its range. Released after the ramp, the stage-3 current
       rises without overshoot and settles within 0.42 us.
     - poweron bench of `make poweron` at slow_cold and fast_hot,
       recorded in rapier-driver power-on and reference input, section 4.
   * - U8
     - Wake-up was benched only from the DC power-down state.
     - minor
     - The wakeup bench reaches the powered state from power-down, powers
       down without carrier and hands the slow nodes of the bias over to
       the tone run. Power-downs of 0.4 to 0.5 us settle up to 3.3 ns later
       than the DC power-down state at slow_hot and slow_cold, so the bench
       runs the DC case and a 0.5 us power-down in CI and judges the slower
       (the DC case stays, for F2).
     - wakeup bench at every corner, row wakeup; `make wakeup-short`,
       recorded in rapier-driver wake-up after a short power-down.
   * - U10
     - Stale texts: the Touchstone header, QR0 as one emitter, the area
       row's source, the power-down worst corner, the ruggedness rating
       of the earlier bias, and bench times from a loaded machine.
     - minor
     - Each text is mended. The datasheet names tied worst corners
       together and gives the area row's source as the netlist. The bench
       times come from an idle machine.
     - tests/test_datasheet.py (tied corners, netlist source); README,
       datasheet and doc/bench_times.rst.
   * - U11
     - The datasheet did not state the IREF accuracy that the rows need,
       the reference's state in power-down or the IP without reference.
     - minor
     - The datasheet gives S21 and the supply current at 180, 200 and
       220 uA, that the reference keeps flowing in power-down unless the
       host stops it, and that without reference the IP draws 2.0 mA at
       fast_hot.
     - sparam and bias benches with `--at iref=180u,200u,220u`; reference
       bench of `make poweron`.
   * - U12
     - The bias bench counted the gate current of the ref3 bypass
       (24.5 uA at fast_hot) as replica current.
     - minor
     - The bypass's gate current is taken out of the replica current and
       printed apart.
     - bias bench (replica3_ma, ref3_cap_ua).

12 Review of the verified held mirror
=====================================

One fresh reader checked the changes of section 11 with runs on copies
(configuration without rshunt, schematic bias, extracted core). The loop
bench's double injection agreed within 7.5e-6 with an independent cut at
the same point (a 1 MH coil with each side driven in turn through 1 F) at
tt, fast_cold and slow_hot. The clamp changed neither the IREF pin's
impedance from 0.1 to 10 MHz (under 0.01 %) nor any powered figure beyond
its 2.68 nA leak at fast_hot, and PD driven up the ramp with VCC kept stage
3 at its final current. The table below lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - After 0.1 or 0.3 us of power-down the wakeup bench's hand-over held
       194 and 68 nodes, both ends of the input and driver coils among
       them, and the operating point drove up to 17 kA through the coils
       before the run stopped. The hand-over compared node voltages only.
     - minor
     - The bench refuses a hand-over that would hold a node outside the
       bias and names pd_direct, which runs the whole cycle in one tone
       run. The hand-over serves from 0.5 us of power-down on.
     - tests/test_wakeup.py (a node outside the bias fails); the direct
       runs of `make wakeup-short` from 0.1 to 0.5 us.
   * - V2
     - A 1 us power-down settled in 0.4036786 us at slow_hot, later than
       the 2 us case that CI then ran (0.4027980 us).
     - minor
     - A sweep from 0.1 to 10 us found the slowest case near 0.4 us
       (0.4048604 us at slow_hot). CI runs the DC case and 0.5 us, which
       lies 0.07 ns below it, and judges the slower.
     - `make wakeup-short`, recorded in rapier-driver wake-up after a
       short power-down, section 2; wakeup bench in CI.
   * - V3
     - Part way up a VCC ramp neither the clamp nor the diode's footer
       conducts, and the IREF pin rose to the host's rail (1.204 V from a
       1.32 V rail at slow_cold), which the datasheet's rating did not say.
     - minor
     - The datasheet puts the pin at most 1 mV above the host's rail for 1
       or 10 us ramps and higher for faster ones. With those ramps the gates
       see at most the highest supply, so the circuit is kept.
     - poweron bench of `make poweron`, with a 1.32 V host rail at
       slow_cold.
   * - V4
     - The README gave the powered operating point's error as below
       1e-5 % while slow_cold reads 2.8e-5 %, and no row held it, so a
       change that parted the operating point from the woken state would
       pass.
     - minor
     - The README gives 2.8e-5 %, and a row of the project's own,
       powered_state, holds the magnitude at 0.01 % or less.
     - loop bench, row powered_state.
   * - V5
     - The README defined both replica columns as the mirror output less
       its bypass current, while the bench takes QR3's emitter current and
       QR2's collector currents.
     - minor
     - The README defines each column as the bench computes it.
     - README section 4.

13 Ripple at every rate
=======================

The review of the changed plan (W4) and two findings of section 11 concern
the ripple figure and its cause. The table below gives the cover, with the
figures of rapier-driver supply ripple AM, section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U2
     - The pending list blamed the slow-rate ripple on the loop's DC gain,
       while a longer push added 2.5 dB of DC gain and changed neither the
       1 MHz loop gain nor the DC sensitivity.
     - serious
     - A step run splits the path. 2 ns after a 30 mV edge at slow_cold
       the ref3 mirror is +2.427063 %, of which +2.309847 % is the
       outputs' drain conductance at 0.140 V of Vsd and +0.4597889 % the
       V_SG that the gate line misses. The loop pulls it back over about
       100 ns and stage 3 peaks at +1.655403 % after 30 ns. A capacitor
       from VCC to the held node feeds the edge forward through QR0,
       Qsense and the push, and brings the stage-3 peak to +0.8289964 %.
       The 1 MHz figure falls from 0.1894153 to 0.09556934 dB at
       slow_cold.
     - `make supply-step` (slow_cold, tt, fast_cold at 1.08 V) and
       doc/supply_step.png; `make ripple-slow` at the five corners; the
       ripple bench in CI at every corner.
   * - U7
     - The ripple bench's window held the envelope's settling after the
       carrier started, and the loop's response to the 15 mV step of the
       supply's mean that the rising first edge made. slow_cold read
       0.1372311 dB, where the ripple alone reads 0.1066549 dB.
     - minor
     - The ripple starts from VDD with a half step, and each cycle's
       amplitude is taken against a run with the same drive on a steady
       supply. The bench prints the earlier figure beside the new one
       (am_rising_db) for this release.
     - tests/test_envelope.py (a known AM on a settling envelope is
       recovered against the steady run, and overstated without it);
       tests/test_ripple.py (the ripple starts at VDD); ripple bench.
   * - W4
     - A capacitive divider from VCC onto the gate line cannot cancel the
       outputs' drain conductance, which needs the gate line to rise by
       more than the edge.
     - serious
     - The feed-forward goes through the held node, whose charge the push
       doubles into the gate line, so the gate line overshoots the edge
       (the gm share becomes -0.2682372 % at slow_cold). 10 pF overcorrected
       tt and fast_hot, and 6.5 pF left the 1 MHz figure above 0.1 dB, so
       7.5 pF is kept (design failures section 36).
     - `make supply-step`; ripple bench in CI and `make ripple-slow` at the
       five corners; loop bench (phase margin 78.36 to 80.07 degrees with
       the held node's new pole).

