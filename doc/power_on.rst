.. ------------------------------------------------------------------------------
.. power_on.rst    power-on, IREF pin with VCC off, reference accuracy
.. ------------------------------------------------------------------------------

==========================================
rapier-driver power-on and reference input
==========================================

1 Design
========

The host sources IREF into xmna, an NMOS diode whose footer xmnasw has its
gate on VCC, so that it matches the footer of the 3.9 x sink. With VCC at
0 V that footer is off. A host whose reference comes up before VCC would then
drive the pin to its own rail, across the thin gates of xmna and xmnb.

The pin therefore has a clamp to ground for the time that VCC is off. The
NMOS xmclamp (2.6 um / 0.13 um) takes the host current, and its gate follows
the pin through xmclsw, a 0.15 um PMOS with its gate on VCC and its n-well on
the pin. Once VCC is up, xmclsw is off and the rhigh resistor xrclamp
(200 um) holds the clamp's gate at ground. The switch is the only new gate on
VCC. A 10 um PMOS clamp with its gate on VCC was tried first and added 88 pA
of gate tunnelling to the power-down current at fast_hot and 85 C. With VCC
up, xmclamp leaks 2.7 nA of the reference at fast_hot, which lowers the
quiescent power there by 0.8 uW.

Below about 0.9 V of supply the held-mirror loop cannot hold the gate line.
The sink pulls it towards ground, xmp0 goes into triode, Qsense saturates and
the outputs are fully on. A supply that ramps up with PD low therefore drives
stage 3 well above its final current. PD must be held high until VCC is
within its range, and released after that. The IP then starts from the
power-down state, and the stage-3 current rises to its final value without
overshoot.

2 Method
========

The testbench harness models the host as a current source with the
compliance of a plain PMOS source. It gives exactly iref while the pin lies
0.2 V or more below the host rail vhost and falls smoothly to zero as the
pin reaches that rail. iref defaults to 200 uA and vhost to the corner's
supply, and both can be set with --at. The harness keeps 1 Mohm and 10 pF
on the pin.

Three benches of `benches/poweron.toml` serve this record, outside CI:

- vcc_off holds VCC at 0 V and PD low, switches the host current onto the
  pin at t = 0 and runs 10 us. It gives the pin voltage and current at the
  end, where the pin drifts by less than 0.04 mV over the last 2 us.
- poweron ramps VCC from 0 V to vdd in 1 us and in 10 us, with IREF present
  from t = 0. PD is either low throughout, or held at the host rail until
  1 us after the ramp and then released with a 1 ns edge. Each case is a
  transient with a 2 ns step that runs 6 us past the end of the ramp or the
  release.
- reference wakes the IP from power-down at 20 ns and runs 60 us. It gives
  the supply, stage-3 collector and start-up device currents at the end.

The stage-3 collector current is the current of choke 3, as in the bias
bench. The poweron bench takes its value at the end of the run as final. The
settling time is the last time at which the current is 1 % away from its
final value, counted from the end of the ramp or from the PD release, so a
negative time means that the current was within 1 % before the ramp ended.
A measure that finds no crossing stops the run with an error.

Every figure below comes from the schematic bias with the extracted core:
the output stage is simulated from its extracted layout and the other blocks
from their schematics, in ngspice through `signoff sim` with `--samples 0`.

3 Reference accuracy
====================

The table below gives S21 at 2.45 GHz and the supply current at tt against
the reference, from `signoff sim signoff/rapier.toml sparam bias --corner tt
--samples 0 -j 6 --at iref=180u,200u,220u`.

========= ============ ==============
IREF      S21          Supply current
========= ============ ==============
180 uA    26.35190 dB  41.74283 mA
200 uA    27.05058 dB  46.17266 mA
220 uA    27.64982 dB  50.59717 mA
========= ============ ==============

S21 moves by 0.70 dB for 10 % less reference and by 0.60 dB for 10 % more,
and the supply current by 9.6 %.

4 Power-on
==========

The table below gives the four supply ramps at slow_cold and fast_hot, from
`make poweron`, which runs `signoff sim benches/poweron.toml poweron --corner
slow_cold,fast_hot --samples 0 -j 2` among the runs of sections 5 and 6. The peak is that of the stage-3
collector current over its final value.

========= ====== ======== ============ ============ ============ ==============
Corner    Ramp   PD       Stage-3 peak Peak supply  Final supply Settling (1 %)
========= ====== ======== ============ ============ ============ ==============
slow_cold 1 us   low      2.311002     104.5721 mA  44.89012 mA  0.310458 us
slow_cold 10 us  low      1.485995     67.47702 mA  44.89012 mA  -0.217245 us
slow_cold 1 us   released 1.000000     44.89012 mA  44.89012 mA  0.415485 us
slow_cold 10 us  released 1.000000     44.89012 mA  44.89012 mA  0.415580 us
fast_hot  1 us   low      2.633909     124.7925 mA  47.25157 mA  0.062623 us
fast_hot  10 us  low      1.358104     65.06888 mA  47.25157 mA  -0.599330 us
fast_hot  1 us   released 1.000000     47.25157 mA  47.25157 mA  0.410002 us
fast_hot  10 us  released 1.000000     47.25157 mA  47.25157 mA  0.409880 us
========= ====== ======== ============ ============ ============ ==============

With PD released after the ramp, neither the stage-3 current nor the supply
current rises above its final value, and the current settles within 0.42 us
of the release. With PD low, a 1 us ramp drives stage 3 to 2.63 times its
final current at fast_hot, and the supply current to 124.8 mA.

While VCC ramps, the IREF pin rises above its level with VCC off. Part way
up the ramp the clamp's switch is already off while the diode's footer is
not yet on, so the pin climbs until the host source runs out of
compliance. The table below gives the highest pin voltage of each
ramp, from the same runs and from `signoff sim benches/poweron.toml poweron
--corner slow_cold --samples 0 --at vhost=1.32` (a host rail above the
supply), both run by `make poweron`.

========= ========== ====== ============ ============
Corner    Host rail  Ramp   PD low       PD released
========= ========== ====== ============ ============
slow_cold 1.08 V     1 us   1.080853 V   1.080757 V
slow_cold 1.08 V     10 us  1.053097 V   1.057719 V
slow_cold 1.32 V     1 us   1.179212 V   1.208505 V
slow_cold 1.32 V     10 us  1.198898 V   1.204991 V
fast_hot  1.32 V     1 us   0.8266672 V  0.8901741 V
fast_hot  1.32 V     10 us  0.8636071 V  0.8702808 V
========= ========== ====== ============ ============

With these ramps the pin rises at most 1 mV above the host's rail
(1.080853 V from a 1.08 V rail), and the thin gates of xmna, xmnb and the
clamp see no more than the highest supply of the specification. A faster
ramp lifts the pin further above the host's rail, as a 0.1 us ramp does.

5 IREF pin with VCC off
=======================

The table below gives the IREF pin with VCC at 0 V and the host's 200 uA
and 220 uA applied from a rail of 1.32 V and of 1.2 V, from `signoff sim
benches/poweron.toml vcc_off --corner slow_cold,slow_hot,fast_cold,fast_hot
--samples 0 -j 8 --at vhost=1.32,1.2 --at iref=200u,220u`, run by `make
poweron`. The clamp holds the pin well below either rail, so the pin and its
current are the same from both rails, and the 0.7 to 0.85 uA that the pin
lacks flows in the 1 Mohm of the harness.

========= ============== ============== ==============
Corner    Pin at 200 uA  Pin current    Pin at 220 uA
========= ============== ============== ==============
slow_cold 0.8331899 V    199.1668 uA    0.8473605 V
slow_hot  0.8130649 V    199.1868 uA    0.8292223 V
fast_cold 0.7229213 V    199.2771 uA    0.7365622 V
fast_hot  0.6949873 V    199.3049 uA    0.7102970 V
========= ============== ============== ==============

6 Reference absent
==================

The table below gives the IP at fast_hot with no reference (iref = 0), after
a wake-up from power-down, from `signoff sim benches/poweron.toml reference
--corner fast_hot --samples 0 --at iref=0`, run by `make poweron`. The collector current drifts by
less than 0.0001 % over the last 10 us of the run.

================================= ===========
Figure                            Value
================================= ===========
Supply current                    2.004993 mA
Stage-3 collector current         1.304361 mA
Start-up device current (xmstart) 33.09912 uA
================================= ===========

Without the reference the sink is off, but the start-up device keeps
conducting, so the IP does not turn off completely. The bias bench ends 3 us
after its wake-up, before these currents have settled (0.4063 mA of supply
at its end), and is not used for them.
