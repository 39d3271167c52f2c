* wakeup    gain settling after power-down, -45 dBm tone
.include benches/harness.inc

.param fc=2.45e9
.param pin_dbm=-45
.param emf={2*sqrt(2*50*10**((pin_dbm-30)/10))}

vsup    sup   0     {vdd}
vrf     src   0     sin(0 {emf} {fc})
rsrc    src   rfin  50
rload   rfout 0     50

* on for the reference gain, off from 60 ns to 260 ns, then awake to 1.36 us
vpd     pdsrc 0     pwl(0 0 60n 0 61n {vdd} 260n {vdd} 261n 0)

* A 30 ps step and reltol of 1e-3 read the absolute gain 0.2 dB low, but the
* settling is judged against a reference taken earlier in the same run, and
* the run then fits its 3 minute budget.
.option method=trap reltol=1e-3

.control
save v(src) v(rfout)
tran 30p 1.36u 0 30p
write wakeup.raw v(src) v(rfout)
.endc
.end
