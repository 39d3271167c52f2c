* supply_step    mirror and stage-3 currents after a 30 mV supply step
* ------------------------------------------------------------------------------
* supply_step.sp    mirror and stage-3 currents after a 30 mV supply step
* ------------------------------------------------------------------------------
* The step splits the ripple's path to the stages: at the step the gate line
* follows VCC through its bypass, the outputs' V_SG holds and their Vsd rises,
* so the mirror currents move by their output conductance; the loop then
* pulls them back at its crossover. Each figure is a change from the value
* just before the step.

.include benches/harness.inc
.param sstep=30m
.param tstep=20n

vsup    sup   0     pwl(0 {vdd} {tstep} {vdd} {tstep + 1n} {vdd + sstep})
vpd     pdsrc 0     0
rsrc    rfin  0     50
rload   rfout 0     50

.control
set numdgt=10
save v(vcc) v(xdut.xbias.head) v(xdut.xbias.gate) v(xdut.ref3)
+ @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp0.nsg13_lv_pmos[ids]
+ i(l.xdut.xnet.xchoke3.lwind) @r.xdut.xnet.xchoke3.rloss[i]
+ i(l.xdut.xnet.xlout.lwind) @r.xdut.xnet.xlout.rloss[i]
op
let gm3 = @n.xdut.xbias.xmp3.nsg13_lv_pmos[gm]
let gds3 = @n.xdut.xbias.xmp3.nsg13_lv_pmos[gds]
let ids3 = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids])
let vsd3 = v(xdut.xbias.head) - v(xdut.ref3)
let vsg3 = v(xdut.xbias.head) - v(xdut.xbias.gate)
tran 50p 620n 0 50p

* ------------------------------------------------------------------------------
* Changes from the last point before the step
* ------------------------------------------------------------------------------
* The choke's current less that into the series coil of the match is the
* core's collector current: on a step the DC block passes about 0.6 mA into
* the load, 2 % of the stage's current, which the choke alone would count.
let choke3 = i(l.xdut.xnet.xchoke3.lwind) + @r.xdut.xnet.xchoke3.rloss[i]
let collector3 = choke3 - i(l.xdut.xnet.xlout.lwind) - @r.xdut.xnet.xlout.rloss[i]
let mirror3 = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids])
let mirror0 = abs(@n.xdut.xbias.xmp0.nsg13_lv_pmos[ids])
let before = 0
let k = 0
while time[k] < 19.9n
  let before = k
  let k = k + 1
end
let mirror3_pct = 100 * (mirror3 / mirror3[before] - 1)
let mirror0_pct = 100 * (mirror0 / mirror0[before] - 1)
let stage3_pct = 100 * (collector3 / collector3[before] - 1)
let dvcc = v(vcc) - v(vcc)[before]
let dvsg3 = (v(xdut.xbias.head) - v(xdut.xbias.gate)) - op1.vsg3
let dvsd3 = (v(xdut.xbias.head) - v(xdut.ref3)) - op1.vsd3
let after = time - 20n
write supply_step.raw after mirror3_pct mirror0_pct stage3_pct dvcc dvsg3 dvsd3

meas tran mirror3_peak_pct max mirror3_pct from=20n to=620n
meas tran mirror3_peak_at max_at mirror3_pct from=20n to=620n
let mirror3_peak_ns = (mirror3_peak_at - 20n) * 1e9
* The collector's junction capacitance passes the edge itself as a spike, so
* the stage's peak is taken from 2 ns after the edge.
meas tran stage3_peak_pct max stage3_pct from=23n to=620n
meas tran stage3_peak_at max_at stage3_pct from=23n to=620n
let stage3_peak_ns = (stage3_peak_at - 20n) * 1e9
meas tran mirror3_2ns_pct find mirror3_pct at=23n
meas tran mirror3_50ns_pct find mirror3_pct at=70n
meas tran mirror3_100ns_pct find mirror3_pct at=120n
meas tran mirror3_600ns_pct find mirror3_pct at=620n
meas tran mirror0_2ns_pct find mirror0_pct at=23n
meas tran stage3_100ns_pct find stage3_pct at=120n
meas tran stage3_600ns_pct find stage3_pct at=620n
meas tran vcc_step find dvcc at=23n
meas tran vsg3_2ns find dvsg3 at=23n
meas tran vsd3_2ns find dvsd3 at=23n

* The split 3 ns after the step's start: output conductance against the
* change of V_SG that the gate line leaves, both in percent of the current
let vcc_step_mv = 1000 * vcc_step
let vsg3_2ns_mv = 1000 * vsg3_2ns
let vsd3_2ns_mv = 1000 * vsd3_2ns
let gds_share_pct = 100 * op1.gds3 * vsd3_2ns_mv / 1000 / op1.ids3
let gm_share_pct = 100 * op1.gm3 * vsg3_2ns_mv / 1000 / op1.ids3
let gds3_ms = 1000 * op1.gds3
let gm3_ms = 1000 * op1.gm3
let vsd3_mv = 1000 * op1.vsd3
print mirror3_peak_pct mirror3_peak_ns mirror3_2ns_pct mirror3_50ns_pct mirror3_100ns_pct mirror3_600ns_pct
print mirror0_2ns_pct stage3_peak_pct stage3_peak_ns stage3_100ns_pct stage3_600ns_pct
print vcc_step_mv vsg3_2ns_mv vsd3_2ns_mv gds_share_pct gm_share_pct gds3_ms gm3_ms vsd3_mv
.endc
.end
