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
* Each bank is built from 75 um squares, the largest MIM that the kit's rule
* MIM.g allows in one device (8.45 pF each).
* gate line to VCC, 752 pF
xcgate1  iref vcc  cap_cmim w=75u l=75u
xcgate2  iref vcc  cap_cmim w=75u l=75u
xcgate3  iref vcc  cap_cmim w=75u l=75u
xcgate4  iref vcc  cap_cmim w=75u l=75u
xcgate5  iref vcc  cap_cmim w=75u l=75u
xcgate6  iref vcc  cap_cmim w=75u l=75u
xcgate7  iref vcc  cap_cmim w=75u l=75u
xcgate8  iref vcc  cap_cmim w=75u l=75u
xcgate9  iref vcc  cap_cmim w=75u l=75u
xcgate10 iref vcc  cap_cmim w=75u l=75u
xcgate11 iref vcc  cap_cmim w=75u l=75u
xcgate12 iref vcc  cap_cmim w=75u l=75u
xcgate13 iref vcc  cap_cmim w=75u l=75u
xcgate14 iref vcc  cap_cmim w=75u l=75u
xcgate15 iref vcc  cap_cmim w=75u l=75u
xcgate16 iref vcc  cap_cmim w=75u l=75u
xcgate17 iref vcc  cap_cmim w=75u l=75u
xcgate18 iref vcc  cap_cmim w=75u l=75u
xcgate19 iref vcc  cap_cmim w=75u l=75u
xcgate20 iref vcc  cap_cmim w=75u l=75u
xcgate21 iref vcc  cap_cmim w=75u l=75u
xcgate22 iref vcc  cap_cmim w=75u l=75u
xcgate23 iref vcc  cap_cmim w=75u l=75u
xcgate24 iref vcc  cap_cmim w=75u l=75u
xcgate25 iref vcc  cap_cmim w=75u l=75u
xcgate26 iref vcc  cap_cmim w=75u l=75u
xcgate27 iref vcc  cap_cmim w=75u l=75u
xcgate28 iref vcc  cap_cmim w=75u l=75u
xcgate29 iref vcc  cap_cmim w=75u l=75u
xcgate30 iref vcc  cap_cmim w=75u l=75u
xcgate31 iref vcc  cap_cmim w=75u l=75u
xcgate32 iref vcc  cap_cmim w=75u l=75u
xcgate33 iref vcc  cap_cmim w=75u l=75u
xcgate34 iref vcc  cap_cmim w=75u l=75u
xcgate35 iref vcc  cap_cmim w=75u l=75u
xcgate36 iref vcc  cap_cmim w=75u l=75u
xcgate37 iref vcc  cap_cmim w=75u l=75u
xcgate38 iref vcc  cap_cmim w=75u l=75u
xcgate39 iref vcc  cap_cmim w=75u l=75u
xcgate40 iref vcc  cap_cmim w=75u l=75u
xcgate41 iref vcc  cap_cmim w=75u l=75u
xcgate42 iref vcc  cap_cmim w=75u l=75u
xcgate43 iref vcc  cap_cmim w=75u l=75u
xcgate44 iref vcc  cap_cmim w=75u l=75u
xcgate45 iref vcc  cap_cmim w=75u l=75u
xcgate46 iref vcc  cap_cmim w=75u l=75u
xcgate47 iref vcc  cap_cmim w=75u l=75u
xcgate48 iref vcc  cap_cmim w=75u l=75u
xcgate49 iref vcc  cap_cmim w=75u l=75u
xcgate50 iref vcc  cap_cmim w=75u l=75u
xcgate51 iref vcc  cap_cmim w=75u l=75u
xcgate52 iref vcc  cap_cmim w=75u l=75u
xcgate53 iref vcc  cap_cmim w=75u l=75u
xcgate54 iref vcc  cap_cmim w=75u l=75u
xcgate55 iref vcc  cap_cmim w=75u l=75u
xcgate56 iref vcc  cap_cmim w=75u l=75u
xcgate57 iref vcc  cap_cmim w=75u l=75u
xcgate58 iref vcc  cap_cmim w=75u l=75u
xcgate59 iref vcc  cap_cmim w=75u l=75u
xcgate60 iref vcc  cap_cmim w=75u l=75u
xcgate61 iref vcc  cap_cmim w=75u l=75u
xcgate62 iref vcc  cap_cmim w=75u l=75u
xcgate63 iref vcc  cap_cmim w=75u l=75u
xcgate64 iref vcc  cap_cmim w=75u l=75u
xcgate65 iref vcc  cap_cmim w=75u l=75u
xcgate66 iref vcc  cap_cmim w=75u l=75u
xcgate67 iref vcc  cap_cmim w=75u l=75u
xcgate68 iref vcc  cap_cmim w=75u l=75u
xcgate69 iref vcc  cap_cmim w=75u l=75u
xcgate70 iref vcc  cap_cmim w=75u l=75u
xcgate71 iref vcc  cap_cmim w=75u l=75u
xcgate72 iref vcc  cap_cmim w=75u l=75u
xcgate73 iref vcc  cap_cmim w=75u l=75u
xcgate74 iref vcc  cap_cmim w=75u l=75u
xcgate75 iref vcc  cap_cmim w=75u l=75u
xcgate76 iref vcc  cap_cmim w=75u l=75u
xcgate77 iref vcc  cap_cmim w=75u l=75u
xcgate78 iref vcc  cap_cmim w=75u l=75u
xcgate79 iref vcc  cap_cmim w=75u l=75u
xcgate80 iref vcc  cap_cmim w=75u l=75u
xcgate81 iref vcc  cap_cmim w=75u l=75u
xcgate82 iref vcc  cap_cmim w=75u l=75u
xcgate83 iref vcc  cap_cmim w=75u l=75u
xcgate84 iref vcc  cap_cmim w=75u l=75u
xcgate85 iref vcc  cap_cmim w=75u l=75u
xcgate86 iref vcc  cap_cmim w=75u l=75u
xcgate87 iref vcc  cap_cmim w=75u l=75u
xcgate88 iref vcc  cap_cmim w=75u l=75u
xcgate89 iref vcc  cap_cmim w=75u l=75u

* ref2, 499 pF
xcref21  ref2 gnd  cap_cmim w=75u l=75u
xcref22  ref2 gnd  cap_cmim w=75u l=75u
xcref23  ref2 gnd  cap_cmim w=75u l=75u
xcref24  ref2 gnd  cap_cmim w=75u l=75u
xcref25  ref2 gnd  cap_cmim w=75u l=75u
xcref26  ref2 gnd  cap_cmim w=75u l=75u
xcref27  ref2 gnd  cap_cmim w=75u l=75u
xcref28  ref2 gnd  cap_cmim w=75u l=75u
xcref29  ref2 gnd  cap_cmim w=75u l=75u
xcref210 ref2 gnd  cap_cmim w=75u l=75u
xcref211 ref2 gnd  cap_cmim w=75u l=75u
xcref212 ref2 gnd  cap_cmim w=75u l=75u
xcref213 ref2 gnd  cap_cmim w=75u l=75u
xcref214 ref2 gnd  cap_cmim w=75u l=75u
xcref215 ref2 gnd  cap_cmim w=75u l=75u
xcref216 ref2 gnd  cap_cmim w=75u l=75u
xcref217 ref2 gnd  cap_cmim w=75u l=75u
xcref218 ref2 gnd  cap_cmim w=75u l=75u
xcref219 ref2 gnd  cap_cmim w=75u l=75u
xcref220 ref2 gnd  cap_cmim w=75u l=75u
xcref221 ref2 gnd  cap_cmim w=75u l=75u
xcref222 ref2 gnd  cap_cmim w=75u l=75u
xcref223 ref2 gnd  cap_cmim w=75u l=75u
xcref224 ref2 gnd  cap_cmim w=75u l=75u
xcref225 ref2 gnd  cap_cmim w=75u l=75u
xcref226 ref2 gnd  cap_cmim w=75u l=75u
xcref227 ref2 gnd  cap_cmim w=75u l=75u
xcref228 ref2 gnd  cap_cmim w=75u l=75u
xcref229 ref2 gnd  cap_cmim w=75u l=75u
xcref230 ref2 gnd  cap_cmim w=75u l=75u
xcref231 ref2 gnd  cap_cmim w=75u l=75u
xcref232 ref2 gnd  cap_cmim w=75u l=75u
xcref233 ref2 gnd  cap_cmim w=75u l=75u
xcref234 ref2 gnd  cap_cmim w=75u l=75u
xcref235 ref2 gnd  cap_cmim w=75u l=75u
xcref236 ref2 gnd  cap_cmim w=75u l=75u
xcref237 ref2 gnd  cap_cmim w=75u l=75u
xcref238 ref2 gnd  cap_cmim w=75u l=75u
xcref239 ref2 gnd  cap_cmim w=75u l=75u
xcref240 ref2 gnd  cap_cmim w=75u l=75u
xcref241 ref2 gnd  cap_cmim w=75u l=75u
xcref242 ref2 gnd  cap_cmim w=75u l=75u
xcref243 ref2 gnd  cap_cmim w=75u l=75u
xcref244 ref2 gnd  cap_cmim w=75u l=75u
xcref245 ref2 gnd  cap_cmim w=75u l=75u
xcref246 ref2 gnd  cap_cmim w=75u l=75u
xcref247 ref2 gnd  cap_cmim w=75u l=75u
xcref248 ref2 gnd  cap_cmim w=75u l=75u
xcref249 ref2 gnd  cap_cmim w=75u l=75u
xcref250 ref2 gnd  cap_cmim w=75u l=75u
xcref251 ref2 gnd  cap_cmim w=75u l=75u
xcref252 ref2 gnd  cap_cmim w=75u l=75u
xcref253 ref2 gnd  cap_cmim w=75u l=75u
xcref254 ref2 gnd  cap_cmim w=75u l=75u
xcref255 ref2 gnd  cap_cmim w=75u l=75u
xcref256 ref2 gnd  cap_cmim w=75u l=75u
xcref257 ref2 gnd  cap_cmim w=75u l=75u
xcref258 ref2 gnd  cap_cmim w=75u l=75u
xcref259 ref2 gnd  cap_cmim w=75u l=75u

* ref3, 752 pF
xcref31  ref3 gnd  cap_cmim w=75u l=75u
xcref32  ref3 gnd  cap_cmim w=75u l=75u
xcref33  ref3 gnd  cap_cmim w=75u l=75u
xcref34  ref3 gnd  cap_cmim w=75u l=75u
xcref35  ref3 gnd  cap_cmim w=75u l=75u
xcref36  ref3 gnd  cap_cmim w=75u l=75u
xcref37  ref3 gnd  cap_cmim w=75u l=75u
xcref38  ref3 gnd  cap_cmim w=75u l=75u
xcref39  ref3 gnd  cap_cmim w=75u l=75u
xcref310 ref3 gnd  cap_cmim w=75u l=75u
xcref311 ref3 gnd  cap_cmim w=75u l=75u
xcref312 ref3 gnd  cap_cmim w=75u l=75u
xcref313 ref3 gnd  cap_cmim w=75u l=75u
xcref314 ref3 gnd  cap_cmim w=75u l=75u
xcref315 ref3 gnd  cap_cmim w=75u l=75u
xcref316 ref3 gnd  cap_cmim w=75u l=75u
xcref317 ref3 gnd  cap_cmim w=75u l=75u
xcref318 ref3 gnd  cap_cmim w=75u l=75u
xcref319 ref3 gnd  cap_cmim w=75u l=75u
xcref320 ref3 gnd  cap_cmim w=75u l=75u
xcref321 ref3 gnd  cap_cmim w=75u l=75u
xcref322 ref3 gnd  cap_cmim w=75u l=75u
xcref323 ref3 gnd  cap_cmim w=75u l=75u
xcref324 ref3 gnd  cap_cmim w=75u l=75u
xcref325 ref3 gnd  cap_cmim w=75u l=75u
xcref326 ref3 gnd  cap_cmim w=75u l=75u
xcref327 ref3 gnd  cap_cmim w=75u l=75u
xcref328 ref3 gnd  cap_cmim w=75u l=75u
xcref329 ref3 gnd  cap_cmim w=75u l=75u
xcref330 ref3 gnd  cap_cmim w=75u l=75u
xcref331 ref3 gnd  cap_cmim w=75u l=75u
xcref332 ref3 gnd  cap_cmim w=75u l=75u
xcref333 ref3 gnd  cap_cmim w=75u l=75u
xcref334 ref3 gnd  cap_cmim w=75u l=75u
xcref335 ref3 gnd  cap_cmim w=75u l=75u
xcref336 ref3 gnd  cap_cmim w=75u l=75u
xcref337 ref3 gnd  cap_cmim w=75u l=75u
xcref338 ref3 gnd  cap_cmim w=75u l=75u
xcref339 ref3 gnd  cap_cmim w=75u l=75u
xcref340 ref3 gnd  cap_cmim w=75u l=75u
xcref341 ref3 gnd  cap_cmim w=75u l=75u
xcref342 ref3 gnd  cap_cmim w=75u l=75u
xcref343 ref3 gnd  cap_cmim w=75u l=75u
xcref344 ref3 gnd  cap_cmim w=75u l=75u
xcref345 ref3 gnd  cap_cmim w=75u l=75u
xcref346 ref3 gnd  cap_cmim w=75u l=75u
xcref347 ref3 gnd  cap_cmim w=75u l=75u
xcref348 ref3 gnd  cap_cmim w=75u l=75u
xcref349 ref3 gnd  cap_cmim w=75u l=75u
xcref350 ref3 gnd  cap_cmim w=75u l=75u
xcref351 ref3 gnd  cap_cmim w=75u l=75u
xcref352 ref3 gnd  cap_cmim w=75u l=75u
xcref353 ref3 gnd  cap_cmim w=75u l=75u
xcref354 ref3 gnd  cap_cmim w=75u l=75u
xcref355 ref3 gnd  cap_cmim w=75u l=75u
xcref356 ref3 gnd  cap_cmim w=75u l=75u
xcref357 ref3 gnd  cap_cmim w=75u l=75u
xcref358 ref3 gnd  cap_cmim w=75u l=75u
xcref359 ref3 gnd  cap_cmim w=75u l=75u
xcref360 ref3 gnd  cap_cmim w=75u l=75u
xcref361 ref3 gnd  cap_cmim w=75u l=75u
xcref362 ref3 gnd  cap_cmim w=75u l=75u
xcref363 ref3 gnd  cap_cmim w=75u l=75u
xcref364 ref3 gnd  cap_cmim w=75u l=75u
xcref365 ref3 gnd  cap_cmim w=75u l=75u
xcref366 ref3 gnd  cap_cmim w=75u l=75u
xcref367 ref3 gnd  cap_cmim w=75u l=75u
xcref368 ref3 gnd  cap_cmim w=75u l=75u
xcref369 ref3 gnd  cap_cmim w=75u l=75u
xcref370 ref3 gnd  cap_cmim w=75u l=75u
xcref371 ref3 gnd  cap_cmim w=75u l=75u
xcref372 ref3 gnd  cap_cmim w=75u l=75u
xcref373 ref3 gnd  cap_cmim w=75u l=75u
xcref374 ref3 gnd  cap_cmim w=75u l=75u
xcref375 ref3 gnd  cap_cmim w=75u l=75u
xcref376 ref3 gnd  cap_cmim w=75u l=75u
xcref377 ref3 gnd  cap_cmim w=75u l=75u
xcref378 ref3 gnd  cap_cmim w=75u l=75u
xcref379 ref3 gnd  cap_cmim w=75u l=75u
xcref380 ref3 gnd  cap_cmim w=75u l=75u
xcref381 ref3 gnd  cap_cmim w=75u l=75u
xcref382 ref3 gnd  cap_cmim w=75u l=75u
xcref383 ref3 gnd  cap_cmim w=75u l=75u
xcref384 ref3 gnd  cap_cmim w=75u l=75u
xcref385 ref3 gnd  cap_cmim w=75u l=75u
xcref386 ref3 gnd  cap_cmim w=75u l=75u
xcref387 ref3 gnd  cap_cmim w=75u l=75u
xcref388 ref3 gnd  cap_cmim w=75u l=75u
xcref389 ref3 gnd  cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* The header cuts the output sources, so the reference diode and its 750 pF
* bypass stay at V_SG in power-down and wake-up needs no recharge of the gate
* line. IREF is the host's current in either state.
* The header's off current sets the power-down current at the fast corners.
* At the same on-state drop (about 4 mV at slow_cold) L = 0.25 um leaks half
* as much as the minimum length. A stack of two minimum-length devices at
* twice the width gains only 8 %, because the header holds just 0.3 V when
* off. Fingers stay at 10 um, the widest to which the kit's model is fitted,
* because wider ones read a far lower off current that no data supports.
xmph    head pd   vcc  vcc sg13_lv_pmos w=7480u l=0.25u ng=748 ad=2244p as=2244p pd=15259u ps=15259u

* always-on copy of the header at 1/28.8 of the width, so that the reference
* diode loses the same drop and the ratio holds over corners
xmph0   head0 gnd vcc  vcc sg13_lv_pmos w=260u  l=0.25u ng=26  ad=78p  as=78p  pd=530u  ps=530u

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
