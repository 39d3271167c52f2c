# rapier-driver

rapier-driver is a 2.45 GHz transmit driver amplifier in IHP SG13G2. It is the
last on-chip RF stage of an 802.11b/g transmitter and drives an external
front-end module from a 50 ohm output. Two npn13G2 common-emitter stages do the
amplifying: a degenerated class-A driver (stage 2) and a 64-finger output stage
(stage 3), joined by a low-pass L-section with a Q = 6 series coil. Both stages
are biased from one 200 uA host reference through a PMOS mirror into
diode-connected replicas that sit beside the stages they bias, and base current
reaches each stage through resistors rather than chokes. The IP runs from a
1.08 to 1.32 V rail that it shares with the baseband logic.

## 1 Block diagram

```
 VCC --0.5 ohm pkg--+---------------+-------------------------+--------------+
                    | feed + choke  |                         | choke 3      | decap
 RFIN -- pad -- driver ------- interstage ------- output_stage +-- match -- Cout -- RFOUT
               stage 2        Csh, coil, Cblk    stage 3, 64 fingers
               + QR2 (3)                         + QR3 (4), base loading
                  ^ ref2 (200 pF)                   ^ ref3 (300 pF)
 IREF ------ bias: PMOS mirror, 250 pF gate bypass to VCC, source header
 PD   ------ power-down: header off, replica bases grounded
```

## 2 Pins

The IP has six pins.

| Pin   | Direction | Function |
|-------|-----------|----------|
| RFIN  | input     | RF input, 50 ohm, AC-coupled inside |
| RFOUT | output    | RF output into 50 ohm, AC-coupled inside |
| VCC   | supply    | 1.08 to 1.32 V, reached through 0.5 ohm of package |
| GND   | ground    | common emitter ground |
| IREF  | input     | 200 uA sunk by the host, about 0.4 V below VCC; at most 1 pF to ground |
| PD    | input     | power-down, CMOS level, high turns the IP off |

The host capacitance on IREF is limited because each rail step shares charge
between it and the mirror gate bypass. The ripple bench at the typical corner
read 0.18, 0.30 and 0.43 dB of output AM with 1, 5 and 10 pF on the first
circuit.

## 3 Results

The table below gives the figures of `signoff run signoff/rapier.toml`, as
run by `.ci/run` on a clean clone, at the typical corner and as the worst of
the five corners of the specification. Every figure comes from the schematic
with estimated wire loads, because no block is drawn yet.

| Row | Limit | tt | Worst | Worst at |
|-----|-------|----|-------|----------|
| Gain at 2.45 GHz, transient (function) | at least 17 dB | 23.68 dB | 20.33 dB | slow_hot |
| Small-signal S21 at 2.45 GHz | at least 17 dB | 23.69 dB | 20.37 dB | slow_hot |
| Stability, lowest mu from 1 MHz to 30 GHz | at least 1 | 1.0000006 | 1.0000005 | fast_cold |
| Output P1dB | at least 7 dBm | 10.55 dBm | 8.97 dBm | slow_hot |
| PAE at P1dB | at least 12 % | 20.8 % | 17.2 % | slow_hot |
| AM-PM, 20 dB back-off to P1dB | at most 3 deg | 1.98 deg | 2.62 deg | slow_hot |
| Output AM under supply ripple, 6 dB below P1dB | at most 0.2 dB | 0.124 dB | 0.182 dB | slow_cold |
| Wake-up to within 0.2 dB | at most 1 us | 0.234 us | 0.248 us | slow_hot |
| Quiescent power | at most 65 mW (tt) | 48.5 mW | | |
| Mirror ratio error, 10 fixed-seed samples | at most 10 % | 8.0 % | | tt sample 5 |
| Model P1dB against transistors | at most 0.5 dB | not built | | |
| Peak collector voltage at P1dB (reported) | none | 1.87 V | 2.16 V | fast_hot |
| EVM, 64-QAM OFDM on the model (stretch) | at most 4.4 % | not built | | |
| Power-down current at 85 C (stretch) | at most 1 uA | 0.22 uA | 1.14 uA | fast_cold, fast_hot |

The compression bench also prints the figures that the design review asked
for at tt: the peak collector voltage over the whole sweep is 2.86 V (3.68 V
at fast_cold), and the driver reaches its own 1 dB compression 6.1 dB above
its level at chain P1dB (4.6 dB at slow_hot). The bias bench gives the
stage-3 ratio error at tt alone as 0.58 %, and at tt each mirror PMOS keeps
0.32 V of source-drain voltage.

Items still open, with their reasons, are listed in `signoff/pending`. The
design review and its cover are in `doc/design_review.rst`, the failures met
so far in `doc/design_failures.rst`, and the CPU time of each bench in
`doc/bench_times.rst`.

## 4 Building and testing

Two commands serve a fresh machine:

```
make          # builds every view and runs the whole-circuit function bench at tt
make test     # pytest, then signoff run on every configuration in signoff/
```

`make bench BENCH=compression CORNER=slow_hot` runs one bench at one corner,
and `make tables` regenerates the sizing tables under `sizing/tables` from
ngspice. `.ci/run` installs the Python packages into a project venv and calls
`make test`.

The project needs these tools on the machine:

| Tool | Use |
|------|-----|
| ngspice 45 with the IHP SG13G2 kit under PDK_ROOT | every bench |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest | measurement code, sizing and tests (requirements.txt) |

## 5 Layout of the repository

| Folder | Contents |
|--------|----------|
| circuits/ | one hand-written SPICE subcircuit a block, the coil model and the top level |
| benches/ | ngspice testbenches, their post scripts and the ripple command bench |
| rapier/ | measurement code: raw files, phasors, compression, envelopes, S-parameters, sizing |
| sizing/ | sizing decks and the generated gm/IC and fT tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with their own inputs in tests/cases |
| doc/ | design review, design failures and bench times |
