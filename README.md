# rapier-driver

rapier-driver is a 2.45 GHz transmit driver amplifier in IHP SG13G2. It is the
last on-chip RF stage of an 802.11b/g transmitter and drives an external
front-end module from a 50 ohm output. Two npn13G2 common-emitter stages do the
amplifying: a degenerated class-A driver (stage 2) and a 64-finger output stage
(stage 3), joined by a low-pass L-section with a Q = 6 series coil. Both stages
are biased from one 200 uA host reference through a held PMOS mirror into
diode-connected replicas that sit beside the stages they bias, and base current
reaches each stage through resistors rather than chokes. The IP runs from a
1.08 to 1.32 V rail that it shares with the baseband logic. The output stage
with its replica is the drawn core. A Verilog-A envelope model for OpenVAF,
fitted at each corner to the transistors, carries the gain, compression and
AM-PM into system simulation, and the datasheet is `doc/datasheet.rst`.

## 1 Block diagram

```
 VCC --0.5 ohm pkg--+---------------+-------------------------+--------------+
                    | feed + choke  |                         | choke 3      | decap
 RFIN -- match -- driver ----- interstage ------- output_stage +-- match -- Cout -- RFOUT
        2.09 pF,  stage 2      Csh, coil, Cblk    stage 3, 64 fingers (drawn core)
        4.68 nH   + QR2 (6)                       + QR3 (8), base loading
                     ^ ref2 (750 pF)                 ^ ref3 (1.1 nF)
 IREF ------ bias: NMOS input, held PMOS mirror, 360 pF gate bypass, header
 PD   ------ power-down: header off, gate line lifted, replica bases grounded
```

## 2 Pins

The IP has six pins.

| Pin   | Direction | Function |
|-------|-----------|----------|
| RFIN  | input     | RF input, matched to 50 ohm (S11 of -17.4 dB or better), AC-coupled inside |
| RFOUT | output    | RF output into 50 ohm, AC-coupled inside |
| VCC   | supply    | 1.08 to 1.32 V, reached through 0.5 ohm of package |
| GND   | ground    | common emitter ground |
| IREF  | input     | 200 uA sourced by the host, constant over temperature, also in power-down; up to 10 pF to ground |
| PD    | input     | power-down, CMOS level, high turns the IP off; 22.8 pF at tt while low |

IREF is a diode-connected NMOS to ground. The table below gives its voltage
over the corners from the bias bench, so that a host source can be checked
for compliance. A row of the project's own (iref_compliance) holds the rail
at least 0.2 V above the pin, the compliance of a plain PMOS source.

@IREF_TABLE@

The pin does not follow VCC, so the host capacitance needs no charge on a
rail step and does not reach the gate line of the mirror. Every bench
carries 10 pF on the pin. The reference must keep flowing in power-down,
where it flows through the NMOS diode to ground. It is not part of the
supply current.

## 3 Results

The table below gives the figures of `signoff run signoff/rapier.toml` at
the typical corner and as the worst of the corners that each row is judged
at. The Source column says where each figure comes from: "extracted core"
means the whole IP in ngspice with the output stage simulated from its
extracted layout and the other blocks from their schematics with estimated
wire loads, and "model" means the Verilog-A envelope model fitted at the same
corner to a power sweep of the extracted core. The run ends in SIGNOFF PASS,
and so does the core's own configuration, `signoff run
signoff/output_stage.toml`, with the whole-circuit gain on the extracted core
(core_gain). Extraction finds 454.6 fF of wiring capacitance in the core. A
row held at 85 C or at 1.08 V names that condition, and a row of mismatch
samples has no figure without mismatch.

| Row | Limit | tt | Worst | Worst at | Source |
|-----|-------|----|-------|----------|--------|
| Gain at 2.45 GHz, transient (function) | at least 17 dB | 26.81176 dB | 23.22675 dB | slow_hot | extracted core |
| Small-signal S21 at 2.45 GHz | at least 17 dB | 26.80375 dB | 23.25222 dB | slow_hot | extracted core |
| Stability, lowest mu from 1 MHz to 30 GHz | at least 1 | 1.000000513 | 1.000000416 | fast_cold | extracted core |
| Output P1dB | at least 7 dBm | 10.17518 dBm | 8.962679 dBm | slow_hot | extracted core |
| PAE at P1dB | at least 12 % | 19.29987 % | 17.07136 % | slow_hot | extracted core |
| AM-PM, 20 dB back-off to P1dB | at most 3 deg | 0.9701092 deg | 1.4641 deg | slow_hot | extracted core |
| Output AM under supply ripple, 6 dB below P1dB | at most 0.2 dB | 0.07291991 dB | 0.1150248 dB | slow_cold | extracted core |
| Wake-up from the DC power-down state to within 0.2 dB | at most 1 us | 0.4790273 us | 0.5092024 us | slow_hot | extracted core |
| Quiescent power | at most 65 mW (tt) | 51.86906 mW | | | extracted core |
| Mirror ratio error, 10 fixed-seed samples at tt | at most 10 % | | 3.852921 % | tt sample 2 | extracted core |
| Model P1dB against transistors | at most 0.5 dB | 0.1171714 dB | 0.1979305 dB | fast_cold | model against extracted core |
| Peak collector voltage at P1dB (reported) | none | 2.122094 V | 2.34345 V | fast_cold | extracted core |
| EVM, 64-QAM OFDM 6 dB below P1dB (stretch) | at most 4.4 % | 3.120833 % | 3.167073 % | fast_cold | model |
| Power-down current at 85 C (stretch, not met) | at most 1 uA | 0.9159139 uA | 3.288396 uA | fast_cold, fast_hot | extracted core |
| Input match S11 (project row) | at most -10 dB | -18.4439 dB | -17.41267 dB | slow_hot | extracted core |
| Output AM under ripple, fast_cold at 1.08 V (project row) | at most 0.2 dB | | 0.1563237 dB | fast_cold, 1.08 V | extracted core |
| Model P1dB (project row) | at least 7 dBm | 10.05801 dBm | 8.865102 dBm | slow_hot | model |
| IREF pin above ground (project row) | at least 0.2 V | 0.7600076 V | 0.5727026 V | slow_cold | extracted core |

The datasheet, `doc/datasheet.rst`, gives the same rows with the figures of
each corner, the fitted model parameters, S-parameter and ruggedness figures
and the main curves. The model's P1dB lies 0.098 to 0.198 dB below the
transistors'. The EVM at 6 dB below P1dB is 3.119 to 3.167 %, and the output
spectrum keeps 6.526 dB or more below the 802.11g transmit mask at every
corner.

The lowest mu in the band where the IP has gain, 0.5 to 10 GHz, is printed
beside mu_min: 1.079709 at tt and 1.075157 at fast_cold, both at 0.5 GHz.
The compression bench also prints the peaks of stage 3. At P1dB the
collector reaches 2.122 V at tt and 2.343 V at fast_cold, and the
collector-base voltage 1.322 V and 1.506 V. At 3 dB above P1dB, the peaks of
an OFDM record 6 dB below P1dB, Vcb reaches 1.823 V at fast_hot. Over the
whole sweep, which ends 10 to 15 dB above the input P1dB, Vcb reaches
2.589 V at fast_cold. Under a 3:1 load at the eight phases of the ruggedness run, 0 to 315 degrees in 45 degree steps at fast_cold and fast_hot, 3 dB above P1dB, Vcb reaches 2.660 V and Vce 3.487 V at fast_cold and 45 degrees (`make ruggedness`), and the 3:1 rating holds for those phases alone, because edited copies read 2.681 V at 40 degrees and no run finishes at 35 degrees (open row ruggedness_phase_grid in signoff/pending). The driver's own 1 dB compression
lies 7.790 dB above its level at chain P1dB at tt and 6.837 dB at
slow_cold.

The S-parameters at 2.45 GHz are given below, with the core extracted. The
output is matched for power, not for S22. `make` writes the S-parameters of
each corner as Touchstone files under `build/touchstone`.

| Corner    | S21 | S11 | S22 |
|-----------|-----|-----|-----|
| tt        | 26.80 dB | -18.44 dB | -2.41 dB |
| slow_hot  | 23.25 dB | -17.41 dB | -1.93 dB |
| slow_cold | 25.98 dB | -18.81 dB | -1.95 dB |
| fast_cold | 29.19 dB | -19.60 dB | -2.68 dB |
| fast_hot  | 26.00 dB | -19.35 dB | -2.81 dB |

Items still open, with their reasons, are listed in `signoff/pending`. The
datasheet is `doc/datasheet.rst`. The design review and its cover are in
`doc/design_review.rst`, the failures met so far in
`doc/design_failures.rst`, the ruggedness run in `doc/ruggedness.rst`, the
long mismatch run in `doc/mismatch.rst`, the crossings in
`doc/crossings.rst`, and the CPU time of each bench in
`doc/bench_times.rst`.

## 4 Bias

The host sources IREF into an NMOS diode, and an NMOS copy of 3.9 times
IREF sinks from the gate line of the PMOS mirror. The mirror's reference
device sits on the header node like the outputs and drains into QR0, a
one-emitter copy of the replicas, so its source-drain voltage follows the
outputs' with the supply. An npn copy of its current is pushed into the gate
line at twice its value, which closes the loop, so the reference carries
about 0.4 mA and the outputs feed ref2 (2.4 mA, QR2 of 6 emitters) and ref3
(3.8 mA, QR3 of 8 emitters). The gate line is the loop's only
high-impedance node, with a PMOS bypass of about 360 pF to VCC as its
dominant pole. The ref nodes are bypassed by NMOS capacitors in inversion
(750 pF and 1.1 nF), which are grounded in power-down. In power-down an
inverter lifts the gate line to VCC and the header cuts the mirror sources.
On wake-up a start-up device pulls the gate line down until the held node
rises.

The table below gives the replica currents from the bias bench of the
sign-off run against 12 and 19 times the 200 uA reference, with the PMOS
source-drain voltage of the ref3 output.

@REPLICA_TABLE@

The loop figures come from the loop bench, which breaks the loop at the gate
of the reference device with a series source in a copy of the netlist. It
also starts the IP from the DC power-down state and times the ref3 mirror
current to within 0.1 dB of its powered-on value.

@LOOP_TABLE@

The DC supply sensitivity of the gain is given below, from the supply bench
(S21 at 2.45 GHz at vdd + 15 mV less S21 at vdd - 15 mV, with the stage-3
collector current and both mirror outputs).

@SUPPLY_TABLE@

The output AM under a 30 mV square ripple, 6 dB below P1dB, is given below
at 20 MHz from the sign-off run and at 1 MHz from `make ripple-slow`, at the
two corners with the least margin.

@RIPPLE_TABLE@

With the MIM banks of the earlier bias and 2 pF on IREF the 20 MHz figures
were 0.1150248 dB at slow_cold and 0.1563237 dB at fast_cold on 1.08 V, and
0.1377486 dB at slow_cold with 10 pF. The slow_cold margin of the earlier
bias is not reached (design failures section 27, signoff/pending).

## 5 Core layout

The drawn core is the output stage with its replica QR3. A gdstk script
(`layout/output_stage.py`) places the kit's npn13G2 cell in 8 rows of 11: a
dummy at each end, QR3's emitter in the centre column, and four fingers on
each side, with the ballast, replica and base resistors in a strip under each
row. The collector and ground spines are sized for 36 mA at 85 C by the
kit's current-density rules. The core measures 110.0 um by 128.1 um
(14091 um^2). It has no DRC error, matches its schematic in signoff's LVS and
in the kit's KLayout LVS, and its extraction adds 454.6 fF of wiring
capacitance, most of it on c3, b3 and ref3 and the rest on the resistor
bodies. The MIM capacitors of the IP take 1.412 mm^2, of which
the bias bypasses take 1.333 mm^2, all in squares of 75 um or less as the
kit's rule MIM.g asks. The coils are lumped models outside the core.

![output_stage layout](doc/output_stage_layout.png)

## 6 Building and testing

Two commands serve a fresh machine:

```
make          # project venv, sizing report, core layout, model, Touchstone views, function bench at tt
make test     # pytest, the compiled model, the kit's KLayout LVS, then signoff run on every configuration
```

From a fresh clone with an empty HOME, `make` took 38.5 s and `make test`
10 min 0 s on the 8-core development machine, venv included, while another
run kept two of the cores busy. `make` also writes the Touchstone views and
compiles the model.

Outside CI, `make datasheet` reruns the sign-off and rewrites the tables and
plots of the datasheet under `doc/datasheet`, `make ruggedness` runs the
3:1 VSWR run at fast_cold and fast_hot (about 12 min on two cores),
`make mismatch` runs 100 fixed-seed samples of the bias bench at tt and
fast_hot, `make crossings` runs the shortest bench of each block at the
crossings of the specification ranges, `make bench BENCH=compression
CORNER=slow_hot` runs one bench at one corner, and `make tables` regenerates
the sizing tables under `sizing/tables` from ngspice. `.ci/run` installs the
system packages it needs and calls `make test`.

The project needs these tools on the machine:

| Tool | Use |
|------|-----|
| ngspice 45 with the IHP SG13G2 kit under PDK_ROOT | every bench |
| OpenVAF | compiles the Verilog-A envelope model |
| KLayout 0.30 | the kit's LVS deck |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 | measurement code, sizing, layout, model fit and tests, with the packages pinned in requirements.txt |

## 7 Layout of the repository

| Folder | Contents |
|--------|----------|
| circuits/ | one hand-written SPICE subcircuit a block, the coil model and the top level |
| benches/ | ngspice testbenches, their post scripts, the command benches, the crossing corners and the ruggedness run |
| layout/ | the gdstk script of the core, its CDL writer and its picture |
| model/ | the Verilog-A envelope model |
| rapier/ | measurement code: raw files, phasors, compression, envelopes, S-parameters, sizing, model fit, OFDM and EVM, datasheet tables |
| sizing/ | sizing decks and the generated gm/IC and fT tables |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, with their own inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet with its generated tables and plots, design review, design failures, ruggedness, mismatch, crossings, bench times and the layout picture |
