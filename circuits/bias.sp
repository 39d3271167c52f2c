* ------------------------------------------------------------------------------
* bias.sp    reference mirror, bypasses and power-down switches
* ------------------------------------------------------------------------------

.subckt bias vcc gnd iref pd ref2 ref3

* ------------------------------------------------------------------------------
* PMOS mirror, 0.2 mA into 2.4 mA and 3.8 mA
* ------------------------------------------------------------------------------
* All three devices share L and a 10 um finger, so the ratio is set by the
* finger count alone (40 : 480 : 760). A W/L of 800 for each 0.2 mA puts them
* at an inversion coefficient of 1.2 (206 nA a square at tt), where the
* saturation voltage of about 0.09 V fits the headroom at slow_cold.
xmp0    iref iref head0 vcc sg13_lv_pmos w=400u  l=0.5u ng=40  ad=120p  as=120p  pd=824u   ps=824u
xmp2    ref2 iref head  vcc sg13_lv_pmos w=4800u l=0.5u ng=480 ad=1440p as=1440p pd=9888u  ps=9888u
xmp3    ref3 iref head  vcc sg13_lv_pmos w=7600u l=0.5u ng=760 ad=2280p as=2280p pd=15656u ps=15656u

* ------------------------------------------------------------------------------
* Bypasses
* ------------------------------------------------------------------------------
* Every rail step moves the mirror currents in two ways. At slow_cold the
* output devices keep only 0.13 V of Vsd, so their output conductance passes
* the step on. Their gate-drain capacitance and the host capacitance on IREF
* also hold the gate line back from VCC, so V_SG moves, and this sets the
* fast_cold ripple. The gate bypass to VCC holds V_SG, and the ref bypasses
* filter the rest against the replica's 12 ohm before it reaches the stages.
xcgate  iref vcc  cap_cmim w=707u l=707u                        ; 750 pF
xcref2  ref2 gnd  cap_cmim w=577u l=577u                        ; 500 pF
xcref3  ref3 gnd  cap_cmim w=707u l=707u                        ; 750 pF

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* The header cuts the output sources, so the reference diode and its 750 pF
* bypass stay at V_SG in power-down and wake-up needs no recharge of the gate
* line. IREF is the host's current in either state. 4.56 mm of width drops
* about 4 mV at slow_cold.
xmph    head pd   vcc  vcc sg13_lv_pmos w=4560u l=0.13u ng=228 ad=1368p as=1368p pd=9211u ps=9211u

* always-on copy of the header at 1/28.5 of the width, so that the reference
* diode loses the same drop and the ratio holds over corners
xmph0   head0 gnd vcc  vcc sg13_lv_pmos w=160u  l=0.13u ng=8   ad=48p  as=48p  pd=328u  ps=328u

* ground the replica bases
xmn2    ref2 pd   gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3p as=3p pd=14u ps=14u
xmn3    ref3 pd   gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3p as=3p pd=14u ps=14u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_iref iref gnd 300f
cw_head head gnd 200f
cw_ref2 ref2 gnd 100f
cw_ref3 ref3 gnd 100f
.ends bias
