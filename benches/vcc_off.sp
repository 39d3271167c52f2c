* vcc_off    IREF pin with the supply off and the host reference on
* ------------------------------------------------------------------------------
* vcc_off.sp    IREF pin with the supply at 0 V
* ------------------------------------------------------------------------------

.include benches/harness.inc

vsup    sup   0     0
vpd     pdsrc 0     0
rsrc    rfin  0     50
rload   rfout 0     50

* The host current is switched onto the unpowered IP at t = 0. With the pin
* held only by leakage the operating point failed at slow_cold from a
* 1.32 V host rail, so the run starts from zero and the pin charges up. The
* drift over the last 2 us shows that it has settled.
.control
tran 10n 10u 0 10n uic

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
set numdgt=10
meas tran pin_early find v(iref) at=8u
let last = length(time) - 1
let iref_off_v = v(iref)[last]
let iref_off_ua = -1e6 * i(viref)[last]
let iref_off_drift_mv = 1e3 * (iref_off_v - pin_early)

print iref_off_v
print iref_off_ua
print iref_off_drift_mv
.endc
.end
