* bias    quiescent currents, mirror ratios, replica headroom and IREF compliance
* ------------------------------------------------------------------------------
* bias.sp    quiescent currents, mirror ratios and IREF compliance
* ------------------------------------------------------------------------------

.include benches/harness.inc

vsup    sup   0     {vdd}
vpd     pdsrc 0     pwl(0 {vdd} 20n {vdd} 21n 0)
rsrc    rfin  0     50
rload   rfout 0     50

* The drawn core has no device names to probe, so the stage-3 currents come
* from its ports. This copy of one base resistor gives the rsil value of the
* corner, from which the base current follows.
vsense  sense 0     0.1
xrsense sense 0     0 rsil w=1u l=6.5u

* The run starts at the DC power-down point and wakes at 20 ns, as the chip
* does. The powered operating point of the held loop fails to converge for
* some mismatch samples, while every sample wakes from power-down.
.control
save v(sup) v(vcc) v(xdut.ref2) v(xdut.ref3) v(iref) v(xdut.xbias.head) v(xdut.xbias.gate) i(vsup)
+ i(viref) @n.xdut.xbias.xmna.nsg13_lv_nmos[ids] @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xcgate.nsg13_lv_pmos[ige] @n.xdut.xbias.xcref2.nsg13_lv_nmos[ige] @n.xdut.xbias.xcref3.nsg13_lv_nmos[ige]
+ v(xdut.b3) v(xdut.c3) i(vsense) i(l.xdut.xnet.xchoke3.lwind) @r.xdut.xnet.xchoke3.rloss[i]
tran 10n 3u

* ------------------------------------------------------------------------------
* Stage 3 and QR3 at the end of the run
* ------------------------------------------------------------------------------
* Emitter currents: the stage takes its collector current through choke 3
* and its base current through the eight base resistors, and QR3 takes the
* rest of the ref3 mirror output less the gate current of the ref3 bypass.
let last = length(time) - 1
let base3 = 8 * (v(xdut.ref3)[last] - v(xdut.b3)[last]) * (-i(vsense)[last]) / 0.1
let collector3 = i(l.xdut.xnet.xchoke3.lwind)[last] + @r.xdut.xnet.xchoke3.rloss[i][last]
let stage3 = collector3 + base3
let ref3_cap = @n.xdut.xbias.xcref3.nsg13_lv_nmos[ige][last]
let replica3 = @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids][last] - base3 - ref3_cap

* ------------------------------------------------------------------------------
* Driver collector currents
* ------------------------------------------------------------------------------
let stage2 = 0
let k = 1
while k <= 20
  set n = "$&k"
  let stage2 = stage2 + @q.xdut.xdrv.xq{$n}.qnpn13g2[ic]
  let k = k + 1
end
let replica2 = 0
let k = 1
while k <= 6
  set n = "$&k"
  let replica2 = replica2 + @q.xdut.xdrv.xqr{$n}.qnpn13g2[ic]
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* echo with $& rounds to six digits whatever numdgt says, so the figures go
* out through print.
set numdgt=10
let supply = -i(vsup)[last]
let power_mw = 1e3 * supply * v(sup)[last]
let ratio3_error_pct = 100 * abs((stage3 / replica3) / (64 / 8) - 1)
let ratio2_error_pct = 100 * abs((stage2 / replica2) / (20 / 6) - 1)
let ratio_error_pct = max(ratio3_error_pct, ratio2_error_pct)
let stage3_ma = 1e3 * stage3
let stage2_ma = 1e3 * stage2
let replica3_ma = 1e3 * replica3
let replica2_ma = 1e3 * replica2
let base3_ua = 1e6 * base3
let supply_ma = 1e3 * supply
let ref3_v = v(xdut.ref3)[last]
let ref2_v = v(xdut.ref2)[last]
let pmos3_vsd_v = v(xdut.xbias.head)[last] - v(xdut.ref3)[last]
let pmos2_vsd_v = v(xdut.xbias.head)[last] - v(xdut.ref2)[last]
let mirror_vsg_v = v(xdut.xbias.head)[last] - v(xdut.xbias.gate)[last]
let header_drop_mv = 1e3 * (v(vcc)[last] - v(xdut.xbias.head)[last])
let iref_pin_v = v(iref)[last]
let iref_headroom_v = v(sup)[last] - v(iref)[last]
let gate_cap_ua = 1e6 * abs(@n.xdut.xbias.xcgate.nsg13_lv_pmos[ige][last])
let ref2_cap_ua = 1e6 * @n.xdut.xbias.xcref2.nsg13_lv_nmos[ige][last]
let ref3_cap_ua = 1e6 * ref3_cap
let iref_pin_ua = -1e6 * i(viref)[last]
let iref_device_ua = 1e6 * @n.xdut.xbias.xmna.nsg13_lv_nmos[ids][last]

print power_mw
print ratio_error_pct
print ratio3_error_pct
print ratio2_error_pct
print supply_ma
print stage3_ma
print replica3_ma
print base3_ua
print stage2_ma
print replica2_ma
print ref3_v
print ref2_v
print pmos3_vsd_v
print pmos2_vsd_v
print mirror_vsg_v
print header_drop_mv
print iref_pin_v
print iref_headroom_v
print gate_cap_ua
print ref2_cap_ua
print ref3_cap_ua
print iref_pin_ua
print iref_device_ua
.endc
.end
