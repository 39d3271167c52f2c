* powerdown    supply current in power-down, IREF pin current removed
.include benches/harness.inc

vsup    sup   0     {vdd}
vpd     pdsrc 0     {vdd}
rsrc    rfin  0     50
rload   rfout 0     50

.control
save i(vsup) i(viref)
tran 10n 2u
set numdgt=10
let last = length(time) - 1
let supply = -i(vsup)[last]
let pin = i(viref)[last]
let idd_ua = 1e6 * (supply - pin)
let iref_pin_ua = 1e6 * pin
print idd_ua
print iref_pin_ua
.endc
.end
