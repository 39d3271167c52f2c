* ------------------------------------------------------------------------------
* bias.sp    reference input, held mirror, bypasses and power-down
* ------------------------------------------------------------------------------

.subckt bias vcc gnd iref pd ref2 ref3

* ------------------------------------------------------------------------------
* Reference input, 0.2 mA sourced by the host
* ------------------------------------------------------------------------------
* The pin is an NMOS diode to ground, so the host capacitance sits on a node
* that does not follow VCC and needs no charge on a rail step. The diode and
* the sink stay long (8 um) because the sink's drain follows the gate line
* with the supply. At L = 1 um the sink ran 21 % above its ratio.
xmna    iref  iref  nfoot gnd  sg13_lv_nmos w=160u  l=8u   ng=16  ad=48p   as=48p   pd=324u   ps=324u
xmnasw  nfoot vcc   gnd   gnd  sg13_lv_nmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u     ; matches the sink's footer
xmnb    gate  iref  sfoot gnd  sg13_lv_nmos w=620u  l=8u   ng=62  ad=186p  as=186p  pd=1252u  ps=1252u   ; 3.9 x IREF, trimmed for the replica currents
xmnbsw  sfoot pdb   gnd   gnd  sg13_lv_nmos w=40u   l=0.13u ng=8  ad=12p   as=12p   pd=56u    ps=56u

* pin clamp with VCC off
* The host may source IREF before VCC is up, while the diode's footer is off.
* The clamp then takes the current at 0.7 to 0.85 V, where the pin would
* otherwise rise to the host's rail across the thin gates of xmna and xmnb.
* Its gate follows the pin through a switch that VCC turns off, and the
* resistor then grounds it. The switch is the clamp's only gate on VCC and is
* kept minimal, since gate tunnelling from VCC counts in the power-down current
* (a 10 um PMOS clamp there added 88 pA at fast_hot and 85 C). Its n-well is
* on the pin, because a well on VCC would forward-bias its source.
xmclamp iref  clamp gnd   gnd  sg13_lv_nmos w=2.6u  l=0.13u ng=1  ad=0.8p  as=0.8p  pd=5.8u   ps=5.8u
xmclsw  clamp vcc   iref  iref sg13_lv_pmos w=0.15u l=0.13u ng=1  ad=0.07p as=0.07p pd=1.2u   ps=1.2u
xrclamp clamp gnd   gnd        rhigh w=0.5u l=200u

* start-up: pulls the gate line down while the held node is low
xmstart gate  held  kick  vcc  sg13_lv_pmos w=20u   l=1u   ng=2   ad=6p    as=6p    pd=28u    ps=28u
xmstsw  kick  pdb   gnd   gnd  sg13_lv_nmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u

* ------------------------------------------------------------------------------
* Held mirror, 0.4 mA reference into 2.4 mA and 3.8 mA
* ------------------------------------------------------------------------------
* The reference device sits on the header node like the outputs and drains
* into QR0, a copy of the replicas, so its Vsd follows theirs with the
* supply. Its current is copied by Qsense and pushed into the gate line at
* twice its value against the IREF sink, which closes the loop. The gate
* line is the only high-impedance node and the gate bypass its dominant
* pole. QR0 and Qsense have four emitters each at 0.1 mA, and the 60 um
* rsil of each emitter lifts the held node to ref3 at slow_cold. With one
* emitter each the absolute current spread 5.4 mW of quiescent power (one
* sigma, ten samples at tt), with four 2.0 mW.
xmp0    held  gate  head  vcc  sg13_lv_pmos w=800u  l=0.5u ng=80  ad=240p  as=240p  pd=1648u  ps=1648u
xqr01   held  held  eheld1 gnd npn13G2 Nx=1
xqr02   held  held  eheld2 gnd npn13G2 Nx=1
xqr03   held  held  eheld3 gnd npn13G2 Nx=1
xqr04   held  held  eheld4 gnd npn13G2 Nx=1
xre01   eheld1 gnd gnd  rsil w=0.5u l=60u
xre02   eheld2 gnd gnd  rsil w=0.5u l=60u
xre03   eheld3 gnd gnd  rsil w=0.5u l=60u
xre04   eheld4 gnd gnd  rsil w=0.5u l=60u
xqsense1 sense held esense1 gnd npn13G2 Nx=1
xqsense2 sense held esense2 gnd npn13G2 Nx=1
xqsense3 sense held esense3 gnd npn13G2 Nx=1
xqsense4 sense held esense4 gnd npn13G2 Nx=1
xres1   esense1 gnd gnd rsil w=0.5u l=60u
xres2   esense2 gnd gnd rsil w=0.5u l=60u
xres3   esense3 gnd gnd rsil w=0.5u l=60u
xres4   esense4 gnd gnd rsil w=0.5u l=60u
xmsense sense sense vcc   vcc  sg13_lv_pmos w=800u  l=0.5u ng=80  ad=240p  as=240p  pd=1648u  ps=1648u
xmpush  gate  sense vcc   vcc  sg13_lv_pmos w=1600u l=0.5u ng=160 ad=480p  as=480p  pd=3296u  ps=3296u

* supply feed-forward into the held node
* A supply edge couples charge into held, and QR0, Qsense and the push carry
* twice it into the gate line, which then rises by more than the edge, as
* the outputs' drain conductance needs. The charge needed follows the
* outputs' gds/gm, about 10 pF worth at slow_cold and 5 pF at tt and
* fast_hot, so 7.5 pF splits it. Bottom plates on VCC keep their substrate
* load off held.
xcff1   held  vcc   cap_cmim w=50u l=50u
xcff2   held  vcc   cap_cmim w=50u l=50u

* outputs: 10 um fingers at the reference's density, 480 and 760 of them
xmp2    ref2  gate  head  vcc  sg13_lv_pmos w=4800u l=0.5u ng=480 ad=1440p as=1440p pd=9888u  ps=9888u
xmp3    ref3  gate  head  vcc  sg13_lv_pmos w=7600u l=0.5u ng=760 ad=2280p as=2280p pd=15656u ps=15656u

* ------------------------------------------------------------------------------
* Bypasses
* ------------------------------------------------------------------------------
* MOS capacitors in inversion: the gate line's PMOS at its V_SG of 0.33 to
* 0.49 V gives about 9 fF/um^2, the ref nodes' NMOS at 0.8 to 0.92 V about
* 12 fF/um^2, eight times cap_cmim. The ref nodes are grounded in power-down,
* so no NMOS capacitor is powered there.
xcgate  vcc   gate  vcc   vcc  sg13_lv_pmos w=4000u l=10u  ng=400 ad=1200p as=1200p pd=8240u  ps=8240u   ; about 360 pF
xcref2  gnd   ref2  gnd   gnd  sg13_lv_nmos w=6300u l=10u  ng=630 ad=1890p as=1890p pd=12978u ps=12978u  ; about 750 pF
xcref3  gnd   ref3  gnd   gnd  sg13_lv_nmos w=9450u l=10u  ng=945 ad=2835p as=2835p pd=19422u ps=19422u  ; about 1.1 nF

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xinvp   pdb   pd    vcc   vcc  sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.6p  as=0.6p  pd=4.6u   ps=4.6u
xinvn   pdb   pd    gnd   gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.3p  as=0.3p  pd=2.6u   ps=2.6u

* gate line to VCC, so the outputs and the header are both off
xmlift  gate  pdb   vcc   vcc  sg13_lv_pmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u

* Fingers stay at 10 um, the widest to which the kit's model is fitted.
xmph    head  pd    vcc   vcc  sg13_lv_pmos w=7480u l=0.25u ng=748 ad=2244p as=2244p pd=15259u ps=15259u

* ground the replica bases
xmn2    ref2  pd    gnd   gnd  sg13_lv_nmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u
xmn3    ref3  pd    gnd   gnd  sg13_lv_nmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_iref iref  gnd   100f
cw_gate gate  gnd   300f
cw_head head  gnd   200f
cw_ref2 ref2  gnd   100f
cw_ref3 ref3  gnd   100f
.ends bias
