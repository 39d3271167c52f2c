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
 IREF ------ bias: NMOS input, held PMOS mirror, 360 pF gate bypass, supply
                   feed-forward, header
 PD   ------ power-down: header off, gate line lifted, replica bases grounded
```

## 2 Pins

The IP has six pins.

| Pin   | Direction | Function |
|-------|-----------|----------|
| RFIN  | input     | RF input, matched to 50 ohm (S11 of -17.38 dB or better), AC-coupled inside |
| RFOUT | output    | RF output into 50 ohm, AC-coupled inside |
| VCC   | supply    | 1.08 to 1.32 V, reached through 0.5 ohm of package |
| GND   | ground    | common emitter ground |
| IREF  | input     | 200 uA within 10 % sourced by the host, constant over temperature; up to 10 pF to ground; may come up before VCC |
| PD    | input     | power-down, CMOS level, high turns the IP off; must be high while VCC rises; 22.8 pF at tt while low |

IREF is a diode-connected NMOS to ground. The table below gives its voltage
over the corners from the bias bench, so that a host source can be checked
for compliance. A row of the project's own (iref_compliance) holds the rail
at least 0.2 V above the pin, the compliance of a plain PMOS source.

| Corner    | IREF pin | Rail less pin |
|-----------|----------|---------------|
| tt        | 0.4261 V | 0.7739 V |
| slow_hot  | 0.4683 V | 0.6117 V |
| slow_cold | 0.4606 V | 0.6194 V |
| fast_cold | 0.3899 V | 0.9301 V |
| fast_hot  | 0.3957 V | 0.9243 V |

The pin does not follow VCC, so the host capacitance needs no charge on a
rail step and does not reach the gate line of the mirror. Every bench
carries 10 pF on the pin, and its host source gives its 200 uA only while
the pin lies 0.2 V or more below the host's rail. The reference keeps
flowing in power-down, through the NMOS diode to ground, unless the host
stops it. It is not part of the supply current, so a host that keeps it
flowing counts it in the standby current. Every bias current follows it: at
tt a reference 10 % low or high moves S21 by -0.6987 dB or +0.5992 dB and
the supply current by -4.430 mA or +4.425 mA (`signoff sim
signoff/rapier.toml sparam bias --corner tt --samples 0 --at
iref=180u,200u,220u`). Without the reference the IP is not off: at
fast_hot the start-up device keeps 2.005 mA of supply flowing.

While VCC is off a small clamp takes the reference to ground, so the host
may bring IREF up first, and the pin then sits at 0.695 to 0.833 V with
200 uA. With a 1 or 10 us VCC ramp it can rise to about the host's rail
(1.209 V at most from a 1.32 V rail at slow_cold), and a faster ramp lifts
it above that rail. PD must be high while VCC rises. With PD low, a 1 us
supply ramp drives stage 3 to 2.634 times its final current at fast_hot
(124.8 mA of supply), because the bias loop cannot hold the mirror below
about 0.9 V. Released after the ramp, the IP settles within 0.42 us without
overshoot. The figures of `make poweron` are in doc/power_on.rst.

## 3 Results

The table below gives the figures of `signoff run signoff/rapier.toml`, as
run by `make datasheet` on the circuit as it is now (the clean-clone run of
`.ci/run` gave the same values to the last digit), at
the typical corner and as the worst of the corners that each row is judged
at. The Source column says where each figure comes from: "extracted core"
means the whole IP in ngspice with the output stage simulated from its
extracted layout and the other blocks from their schematics with estimated
wire loads, and "model" means the Verilog-A envelope model fitted at the same
corner to a power sweep of the extracted core, and "netlist" means counted
from the netlist that the run simulates. The run ends in SIGNOFF PASS,
and so does the core's own configuration, `signoff run
signoff/output_stage.toml`, with the whole-circuit gain on the extracted core
(core_gain). Extraction finds 454.6 fF of wiring capacitance in the core. A
row held at 85 C or at 1.08 V names that condition, and a row of mismatch
samples has no figure without mismatch.

| Row | Limit | tt | Worst | Worst at | Source |
|-----|-------|----|-------|----------|--------|
| Gain at 2.45 GHz, transient (function) | at least 17 dB | 27.05827 dB | 23.50759 dB | slow_hot | extracted core |
| Small-signal S21 at 2.45 GHz | at least 17 dB | 27.05061 dB | 23.53322 dB | slow_hot | extracted core |
| Stability, lowest mu from 1 MHz to 30 GHz | at least 1 | 1.000000515 | 1.000000417 | fast_cold | extracted core |
| Output P1dB | at least 7 dBm | 10.24626 dBm | 9.018187 dBm | slow_hot | extracted core |
| PAE at P1dB | at least 12 % | 18.46912 % | 16.28289 % | slow_hot | extracted core |
| AM-PM, 20 dB back-off to P1dB | at most 3 deg | 1.01438 deg | 1.512615 deg | slow_hot | extracted core |
| Output AM under supply ripple, 6 dB below P1dB | at most 0.2 dB | 0.07420957 dB | 0.07649561 dB | slow_hot | extracted core |
| Wake-up to within 0.2 dB, slower of the DC state and 0.5 us of power-down | at most 1 us | 0.3866985 us | 0.3975056 us | slow_hot | extracted core |
| Quiescent power | at most 65 mW (tt) | 55.407191762 mW |  |  | extracted core |
| Mirror ratio error, 10 fixed-seed samples at tt | at most 10 % |  | 5.8103452032 % | tt sample 2 | extracted core |
| Model P1dB against transistors | at most 0.5 dB | 0.07963185 dB | 0.1555378 dB | fast_hot | model against extracted core |
| Peak collector voltage at P1dB (reported) | none | 2.132433 V | 2.351467 V | fast_cold | extracted core |
| EVM, 64-QAM OFDM 6 dB below P1dB (stretch) | at most 4.4 % | 3.102198 % | 3.155999 % | fast_hot | model |
| Power-down current at 85 C (stretch, not met) | at most 1 uA | 0.55359128392 uA | 1.9146417021 uA | fast_cold and fast_hot, temp=85 | extracted core |
| Input match S11 (project row) | at most -10 dB | -18.35543 dB | -17.38064 dB | slow_hot | extracted core |
| Output AM under ripple, fast_cold at 1.08 V (project row) | at most 0.2 dB |  | 0.06056456 dB | fast_cold vdd=1.08 | extracted core |
| Model P1dB (project row) | at least 7 dBm | 10.16663 dBm | 8.959265 dBm | slow_hot | model |
| Rail less IREF pin voltage (project row) | at least 0.2 V | 0.77393069347 V | 0.61173012851 V | slow_hot | extracted core |
| Powered operating point against the woken state (project row) | at most 0.01 % | 1.976684e-07 % | 6.336912e-07 % | slow_hot | extracted core |
| S21 change over 30 mV of supply (project row) | at most 0.05 dB | 0.028013755678 dB | 0.030017765879 dB | fast_cold | extracted core |
| S21 change over 30 mV, fast_cold at 1.08 V (project row) | at most 0.05 dB |  | 0.037227481249 dB | fast_cold vdd=1.08 | extracted core |
| Held-mirror loop phase margin, 10 pF on IREF (project row) | at least 45 deg | 79.28473 deg | 78.36982 deg | fast_cold | extracted core |
| Held-mirror loop phase margin, nothing on IREF (project row) | at least 45 deg | 79.27472 deg | 78.36136 deg | fast_cold ciref=0 | extracted core |
| Held-mirror start-up from power-down (project row) | at most 1 us | 0.2431597 us | 0.3116759 us | fast_hot | extracted core |
| MIM and MOS gate area of the IP (project row) | at most 0.3 mm^2 | 0.2972947 mm^2 |  |  | netlist |

The datasheet, `doc/datasheet.rst`, gives the same rows with the figures of
each corner, the fitted model parameters, S-parameter and ruggedness figures
and the main curves. The model's P1dB lies 0.048 to 0.156 dB below the
transistors'. The EVM at 6 dB below P1dB is 3.068 to 3.156 %, and the output
spectrum keeps 6.532 dB or more below the 802.11g transmit mask at every
corner.

The lowest mu in the band where the IP has gain, 0.5 to 10 GHz, is printed
beside mu_min: 1.079994 at tt and 1.075416 at fast_cold, both at 0.5 GHz.
The compression bench also prints the peaks of stage 3. At P1dB the
collector reaches 2.132 V at tt and 2.351 V at fast_cold, and the
collector-base voltage 1.329 V and 1.513 V. At 3 dB above P1dB, the peaks of
an OFDM record 6 dB below P1dB, Vcb reaches 1.825 V at fast_hot. Over the
whole sweep, which ends 10 to 15 dB above the input P1dB, Vcb reaches
2.629 V at fast_cold. The driver's own 1 dB compression lies 7.916 dB above
its level at chain P1dB at tt and 7.131 dB at slow_cold.

The ruggedness run (`make ruggedness`, doc/ruggedness.rst) was made with the
earlier bias and has not been repeated. Under a 3:1 load at its eight phases,
0 to 315 degrees in 45 degree steps at fast_cold and fast_hot, 3 dB above
P1dB, Vcb reached 2.660 V and Vce 3.487 V at fast_cold and 45 degrees. The
3:1 rating holds for those phases alone, because edited copies read 2.681 V
at 40 degrees and no run finishes at 35 degrees (open row
ruggedness_phase_grid in signoff/pending).

The S-parameters at 2.45 GHz are given below, with the core extracted. The
output is matched for power, not for S22. `make` writes the S-parameters of
each corner as Touchstone files under `build/touchstone`.

| Corner    | S21 | S11 | S22 |
|-----------|-----|-----|-----|
| tt        | 27.05 dB | -18.36 dB | -2.40 dB |
| slow_hot  | 23.53 dB | -17.38 dB | -1.92 dB |
| slow_cold | 26.57 dB | -18.70 dB | -1.94 dB |
| fast_cold | 29.43 dB | -19.45 dB | -2.67 dB |
| fast_hot  | 26.01 dB | -19.32 dB | -2.80 dB |

Items still open, with their reasons, are listed in `signoff/pending`, which
`.ci/run` prints before its tests. The
datasheet is `doc/datasheet.rst`. The design review and its cover are in
`doc/design_review.rst`, the failures met so far in
`doc/design_failures.rst`, the ruggedness run in `doc/ruggedness.rst`, the
long mismatch run in `doc/mismatch.rst`, the crossings in
`doc/crossings.rst`, power-on and the reference input in
`doc/power_on.rst`, wake-up after a short power-down in
`doc/short_powerdown.rst`, supply ripple at every rate in `doc/ripple.rst`,
and the CPU time of each bench in `doc/bench_times.rst`.

## 4 Bias

The host sources IREF into an NMOS diode, and an NMOS copy of 3.9 times
IREF sinks from the gate line of the PMOS mirror. The mirror's reference
device sits on the header node like the outputs and drains into QR0, a
four-emitter copy of the replicas, so its source-drain voltage follows the
outputs' with the supply. An npn copy of its current is pushed into the gate
line at twice its value, which closes the loop, so the reference carries
about 0.4 mA and the outputs feed ref2 (2.4 mA, QR2 of 6 emitters) and ref3
(3.8 mA, QR3 of 8 emitters). The gate line is the loop's only
high-impedance node, with a PMOS bypass of about 360 pF to VCC as its
dominant pole. A 7.5 pF MIM capacitor from VCC to the held node feeds each
supply edge forward through QR0, Qsense and the push, so that the gate line
rises by more than the edge, as the outputs' drain conductance needs. The ref nodes are bypassed by NMOS capacitors in inversion
(750 pF and 1.1 nF), which are grounded in power-down. In power-down an
inverter lifts the gate line to VCC and the header cuts the mirror sources.
On wake-up a start-up device pulls the gate line down until the held node
rises. While VCC is off, a small NMOS clamp takes the host's reference to
ground, so the host may bring IREF up before VCC.

The bias bench starts at the DC power-down point and wakes at 20 ns, as the
chip does, because the powered operating point of the loop fails to
converge for some mismatch samples. The RF and AC benches run without
mismatch and start at the powered operating point, which the loop bench
shows at every corner to be the state that a wake-up from the DC power-down
state reaches (startup_final_error_pct, 6.4e-7 % at most, held to 0.01 % by
the project's row powered_state).

The table below gives the replica currents from the bias bench of the
sign-off run against 12 and 19 times the 200 uA reference, with the PMOS
source-drain voltage of the ref3 output. The ref3 replica current is QR3's
emitter current, the ref3 mirror output less the stage-3 base current and
the gate current of the ref3 bypass, and the ref2 replica current is the
sum of QR2's collector currents.

| Corner    | ref3 replica | Error | ref2 replica | Error | PMOS Vsd (ref3) |
|-----------|--------------|-------|--------------|-------|-----------------|
| tt        | 3.811 mA | +0.3 % | 2.423 mA | +1.0 % | 0.306 V |
| slow_hot  | 3.700 mA | -2.6 % | 2.372 mA | -1.2 % | 0.217 V |
| slow_cold | 3.739 mA | -1.6 % | 2.388 mA | -0.5 % | 0.140 V |
| fast_cold | 3.915 mA | +3.0 % | 2.480 mA | +3.3 % | 0.401 V |
| fast_hot  | 3.854 mA | +1.4 % | 2.446 mA | +1.9 % | 0.485 V |

The loop figures come from the loop bench. In a copy of the netlist it cuts
the gate line between its drivers (push, sink, bypass, lift and start-up)
and the gates of the reference device and both outputs, the one node that
every path of the loop passes through, and combines a voltage and a current
injection there. The phase of the loop gain at 1 kHz lies within 1 degree
of zero at every corner. The bench also starts the IP from the DC
power-down state and times the ref3 mirror current to within 0.1 dB of its
powered-on value.

| Corner    | Phase margin, 10 pF | Phase margin, 0 pF | Crossover | DC loop gain | Phase at 1 kHz | Gain at 1 MHz | Start-up |
|-----------|------|------|------|------|------|------|------|
| tt        | 79.2847 deg | 79.2747 deg | 3.562 MHz | 32.35 dB | -0.668 deg | 11.03 dB | 0.2432 us |
| slow_hot  | 79.9846 deg | 79.9717 deg | 3.221 MHz | 32.14 dB | -0.722 deg | 10.15 dB | 0.2209 us |
| slow_cold | 79.2595 deg | 79.2318 deg | 3.375 MHz | 31.25 dB | -0.622 deg | 10.55 dB | 0.2999 us |
| fast_cold | 78.3698 deg | 78.3614 deg | 3.789 MHz | 31.99 dB | -0.603 deg | 11.55 dB | 0.2609 us |
| fast_hot  | 80.0735 deg | 80.0705 deg | 3.475 MHz | 32.15 dB | -0.669 deg | 10.82 dB | 0.3117 us |

The DC supply sensitivity of the gain is given below, from the supply bench
(S21 at 2.45 GHz at vdd + 15 mV less S21 at vdd - 15 mV, with the stage-3
collector current and both mirror outputs).

| Corner    | S21 step | Stage-3 current | ref3 mirror | ref2 mirror |
|-----------|----------|-----------------|-------------|-------------|
| tt | +0.0280138 dB | +0.493 % | +0.288 % | +0.270 % |
| slow_hot | +0.0180800 dB | +0.329 % | +0.178 % | +0.117 % |
| slow_cold | +0.0129370 dB | +0.354 % | +0.159 % | -0.046 % |
| fast_cold | +0.0300178 dB | +0.567 % | +0.286 % | +0.277 % |
| fast_hot | +0.0223638 dB | +0.442 % | +0.216 % | +0.211 % |
| fast_cold at 1.08 V | +0.0372275 dB | +0.644 % | +0.382 % | +0.299 % |

The output AM under a 30 mV square ripple, 6 dB below P1dB, is given below
at 20 MHz from the sign-off run and at 1 MHz from `make ripple-slow`. Each
carrier cycle's amplitude is taken against a run with the same drive on a
steady supply, and the ripple starts from VDD, so that neither the
envelope's settling after the carrier starts nor a step of the supply's
mean counts as ripple (doc/ripple.rst).

| Corner | 20 MHz | 1 MHz |
|--------|--------|-------|
| tt | 0.07420957 dB | 0.0562354 dB |
| slow_hot | 0.07649561 dB | 0.08021705 dB |
| slow_cold | 0.05737654 dB | 0.09556934 dB |
| fast_cold | 0.06762159 dB | 0.04247918 dB |
| fast_hot | 0.07487229 dB | 0.04436181 dB |
| fast_cold at 1.08 V | 0.06056456 dB | 0.08711502 dB |

A supply edge moves the mirror outputs at once through their drain
conductance, since the gate line follows VCC through its bypass while their
Vsd takes the whole edge. The loop pulls the current back only over about
100 ns, whatever its DC gain. A 7.5 pF capacitor from VCC to the held node
feeds each edge forward, and after a 30 mV step at slow_cold stage 3 peaks
at +0.8289964 % instead of +1.655403 % (`make supply-step`). Without it the
20 MHz figure read 0.1066549 dB at slow_cold and 0.119316 dB at fast_cold
on 1.08 V, and the 1 MHz figure 0.1894153 dB and 0.1892101 dB. The same
ripple bench as it stood before, rising from its low level, read
0.1372191 dB and 0.1460778 dB at 20 MHz.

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
bodies. The coils are lumped models outside the core and outside the IP's
area.

The capacitors and the bias devices are counted by the area bench from the
netlist that the sign-off run simulates. The table below gives the MIM and
MOS gate area of each block.

| Block | Area |
|-------|------|
| driver | 0.0014 mm^2 |
| interstage | 0.0030 mm^2 |
| output_stage | 0.0000 mm^2 |
| bias | 0.2184 mm^2 |
| output_network | 0.0745 mm^2 |
| whole IP (MIM 0.0839, MOS 0.2134) | 0.2973 mm^2 |

The row capacitor_area holds the total at 0.3 mm^2 or less. The MIM is
the matching network, the DC blocks, the 101 pF supply decoupling and the
bias's 7.5 pF supply feed-forward, all below the kit's largest device (rule
MIM.g).

![output_stage layout](doc/output_stage_layout.png)

## 6 Building and testing

Two commands serve a fresh machine:

```
make          # project venv, sizing report, core layout, model, Touchstone views, function bench at tt
make test     # pytest, the compiled model, the kit's KLayout LVS, then signoff run on every configuration
```

From a fresh clone with an empty HOME, `make pytest` took 20 s with the
venv, `make` 12 s after it and `make test` 7 min 1 s, on the 8-core development machine. `.ci/run`, which
calls `make test`, took 9 min 13 s and 49.4 CPU minutes on a clean clone
with nothing else running, and 22 min 29 s on two cores (doc/bench_times.rst). `make` also writes the
Touchstone views and compiles the model.

signoff uses every core that the process may run on. `make test
SIGNOFF_JOBS=4` passes `-j 4` to each `signoff run`, and `signoff sim` takes
`-j` directly.

Outside CI, `make datasheet` reruns the sign-off and rewrites the tables and
plots of the datasheet under `doc/datasheet`, `make ruggedness` runs the
3:1 VSWR run at fast_cold and fast_hot (about 12 min on two cores),
`make mismatch` runs 100 fixed-seed samples of the bias bench at tt and
fast_hot, `make ripple-slow` runs the ripple bench with a 1 MHz ripple,
`make supply-step` runs a 30 mV supply step without carrier and redraws
`doc/supply_step.png`, `make bench-times` times each spec bench at the five
corners by GNU time (on an idle machine),
`make wakeup-short` runs the wakeup bench from the DC power-down state and
after 0.1 to 10 us of power-down, `make poweron` runs the supply ramps,
the IREF pin with VCC off and the IP without its reference, `make crossings` runs the shortest bench of each block at the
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
| doc/ | datasheet with its generated tables and plots, design review, design failures, ruggedness, mismatch, crossings, power-on, short power-down, bench times and the layout picture |
