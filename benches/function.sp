* function    whole-circuit gain at 2.45 GHz, -45 dBm tone
* ------------------------------------------------------------------------------
* function.sp    whole-circuit gain at 2.45 GHz
* ------------------------------------------------------------------------------

.include benches/harness.inc

.param fc=2.45e9
.param pin_dbm=-45
.param emf={2*sqrt(2*50*10**((pin_dbm-30)/10))}

vsup    sup   0     {vdd}
vrf     src   0     sin(0 {emf} {fc})
vpd     pdsrc 0     0
rsrc    src   rfin  50
rload   rfout 0     50

* Trapezoidal steps keep the carrier phase to 0.05 degree at 10 ps, where gear
* needs 5 ps for the same AM-PM.
.option method=trap

.control
save v(src) v(rfout) i(vsup)
tran 10p 40n 0 10p
write function.raw v(src) v(rfout) i(vsup)
.endc
.end
