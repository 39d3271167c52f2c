* compression    stepped-amplitude transient, -55 to 0 dBm in 1 dB steps
* ------------------------------------------------------------------------------
* compression.sp    stepped-amplitude transient for P1dB, PAE and AM-PM
* ------------------------------------------------------------------------------

.include benches/harness.inc

.param fc=2.45e9
.param first_dbm=-55 steps=56 step_time=4n lead=2n


vsup    sup   0     {vdd}
vpd     pdsrc 0     0
rsrc    src   rfin  50
rload   rfout 0     50

* The level is held for the first 2 ns, then rises 1 dB every step.
brf     src   0     v = 2*sqrt(2*50*pow(10, (first_dbm + max(0, floor((time - lead)/step_time)) - 30)/10)) * sin(2*pi*fc*time)

* Trapezoidal steps keep the carrier phase to 0.05 degree at 10 ps, where gear
* needs 5 ps for the same AM-PM.
.option method=trap

.control
save v(src) v(rfout) v(vcc) i(vsup) v(xdut.c2) v(xdut.c3) v(xdut.b3)
tran 10p 226n 0 10p
write compression.raw v(src) v(rfout) v(vcc) i(vsup) v(xdut.c2) v(xdut.c3)
+ v(xdut.b3)
.endc
.end
