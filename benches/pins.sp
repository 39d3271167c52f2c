* pins    PD pin input capacitance in both states
* ------------------------------------------------------------------------------
* pins.sp    PD pin capacitance for the datasheet
* ------------------------------------------------------------------------------

.include benches/harness.inc
.param pdhigh=0

vsup    sup   0     {vdd}
vpd     pdsrc 0     dc {pdhigh * vdd} ac 1
rsrc    rfin  0     50
rload   rfout 0     50

* The pin impedance is the source's V/I less the harness's 1 kOhm PD resistor.
.control
set numdgt=10
ac lin 1 1meg 1meg
let zon = 1 / (-i(vpd)) - 1000
let pd_cin_on_pf = -1e12 / (2 * pi * 1e6 * imag(zon))
print pd_cin_on_pf
alterparam pdhigh=1
reset
ac lin 1 1meg 1meg
let zoff = 1 / (-i(vpd)) - 1000
let pd_cin_off_pf = -1e12 / (2 * pi * 1e6 * imag(zoff))
print pd_cin_off_pf
.endc
.end
