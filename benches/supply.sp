* supply    S21 and stage currents against the supply, 30 mV apart
* ------------------------------------------------------------------------------
* supply.sp    DC supply sensitivity of the gain and the bias
* ------------------------------------------------------------------------------

.include benches/harness.inc

.param step=15m

vsup    sup0  0     {vdd}
vstep   sup   sup0  0
vpd     pdsrc 0     0
vport1  rfin  0     dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0     dc 0 ac 0 portnum 2 z0 50

.control
set numdgt=10

* ------------------------------------------------------------------------------
* Supply 15 mV high
* ------------------------------------------------------------------------------
alter vstep dc = 15m
op
let collector3 = i(l.xdut.xnet.xchoke3.lwind) + @r.xdut.xnet.xchoke3.rloss[i]
let mirror3 = @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
let mirror2 = @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
sp lin 1 2.45e9 2.45e9
let s21 = db(s_2_1)

* ------------------------------------------------------------------------------
* Supply 15 mV low
* ------------------------------------------------------------------------------
alter vstep dc = -15m
op
let collector3 = i(l.xdut.xnet.xchoke3.lwind) + @r.xdut.xnet.xchoke3.rloss[i]
let mirror3 = @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
let mirror2 = @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
sp lin 1 2.45e9 2.45e9
let s21 = db(s_2_1)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let s21_step_db = real(sp1.s21 - sp2.s21)
let s21_sensitivity_db = abs(s21_step_db)
let stage3_step_pct = 100 * (op1.collector3 / op2.collector3 - 1)
let mirror3_step_pct = 100 * (op1.mirror3 / op2.mirror3 - 1)
let mirror2_step_pct = 100 * (op1.mirror2 / op2.mirror2 - 1)
let s21_high_db = real(sp1.s21)
print s21_sensitivity_db
print s21_step_db
print stage3_step_pct
print mirror3_step_pct
print mirror2_step_pct
print s21_high_db
.endc
.end
