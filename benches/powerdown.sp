* powerdown    steady supply current in power-down
* ------------------------------------------------------------------------------
* powerdown.sp    supply current in power-down
* ------------------------------------------------------------------------------

.include benches/harness.inc

vsup    sup   0     {vdd}
vpd     pdsrc 0     {vdd}
rsrc    rfin  0     50
rload   rfout 0     50

* The host sources IREF into the pin, so none of it is drawn from vsup.

* PD is high from the start, so the run begins at the DC power-down point.
* Entered from the powered state instead, the header node falls through
* leakage and needs about 100 us to come within 1 mV of that point at tt and
* 27 C, 50 us at 85 C. The 100 us run and the drift over its last 20 us show
* the steady state. At tt and 27 C the falling header added 5.9 nA to the
* supply current at 0.26 mV/us, so 1 mV of drift in 20 us would add about
* 1.2 nA to idd_ua.
.control
save i(vsup) i(viref) v(xdut.xbias.head)
tran 1u 100u 0 1u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
set numdgt=10
meas tran head_early find v(xdut.xbias.head) at=80u
let last = length(time) - 1
let supply = -i(vsup)[last]
let pin = i(viref)[last]
let idd_ua = 1e6 * supply
let iref_pin_ua = -1e6 * pin
let head_v = v(xdut.xbias.head)[last]
let head_drift_mv = 1e3 * (head_v - head_early)

print idd_ua
print iref_pin_ua
print head_v
print head_drift_mv
.endc
.end
