* reference    bias currents against the host reference, down to none
* ------------------------------------------------------------------------------
* reference.sp    supply, stage-3 and start-up currents against IREF
* ------------------------------------------------------------------------------

.include benches/harness.inc

vsup    sup   0     {vdd}
vpd     pdsrc 0     pwl(0 {vdd} 20n {vdd} 21n 0)
rsrc    rfin  0     50
rload   rfout 0     50

* The IP wakes from power-down at 20 ns, as in the bias bench, so that with no
* reference it reaches the state that the start-up device leaves, not an
* operating point that no wake-up leads to. Without the reference the
* currents still rose by a third in the last microsecond of a 5 us run, so
* the run is 60 us long and the drift over its last 10 us shows the end.
.control
set numdgt=10
save i(vsup) i(viref) v(iref) i(l.xdut.xnet.xchoke3.lwind) @r.xdut.xnet.xchoke3.rloss[i]
+ @n.xdut.xbias.xmstart.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
tran 10n 60u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
meas tran collector3_early find i(l.xdut.xnet.xchoke3.lwind) at=50u
let last = length(time) - 1
let collector3 = i(l.xdut.xnet.xchoke3.lwind)[last] + @r.xdut.xnet.xchoke3.rloss[i][last]
let supply_ma = -1e3 * i(vsup)[last]
let collector3_ma = 1e3 * collector3
let collector3_drift_pct = 100 * (i(l.xdut.xnet.xchoke3.lwind)[last] / collector3_early - 1)
let startup_ua = 1e6 * abs(@n.xdut.xbias.xmstart.nsg13_lv_pmos[ids][last])
let mirror3_ma = 1e3 * abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids][last])
let iref_pin_ua = -1e6 * i(viref)[last]
let iref_pin_v = v(iref)[last]

print supply_ma
print collector3_ma
print collector3_drift_pct
print startup_ua
print mirror3_ma
print iref_pin_ua
print iref_pin_v
.endc
.end
