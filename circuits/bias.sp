* ------------------------------------------------------------------------------
* bias.sp    reference input, held mirror, bypasses and power-down
* ------------------------------------------------------------------------------

.subckt bias vcc gnd iref pd ref2 ref3

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------
xmna    iref  iref  nfoot gnd  sg13_lv_nmos w=160u  l=8u   ng=16  ad=48p   as=48p   pd=324u   ps=324u
xmnasw  nfoot vcc   gnd   gnd  sg13_lv_nmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u
xmnb    gate  iref  sfoot gnd  sg13_lv_nmos w=620u  l=8u   ng=62  ad=186p  as=186p  pd=1252u  ps=1252u
xmnbsw  sfoot pdb   gnd   gnd  sg13_lv_nmos w=40u   l=0.13u ng=8  ad=12p   as=12p   pd=56u    ps=56u
xmstart gate  held  kick  vcc  sg13_lv_pmos w=20u   l=1u   ng=2   ad=6p    as=6p    pd=28u    ps=28u
xmstsw  kick  pdb   gnd   gnd  sg13_lv_nmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u

* ------------------------------------------------------------------------------
* Held mirror
* ------------------------------------------------------------------------------
xmp0    held  gate  head  vcc  sg13_lv_pmos w=800u  l=0.5u ng=80  ad=240p  as=240p  pd=1648u  ps=1648u
xqr0    held  held  eheld gnd  npn13G2 Nx=1
xre0    eheld gnd   gnd   rsil w=1u l=9.3u
xqsense sense held  esense gnd npn13G2 Nx=1
xres    esense gnd  gnd   rsil w=1u l=9.3u
xmsense sense sense vcc   vcc  sg13_lv_pmos w=800u  l=0.5u ng=80  ad=240p  as=240p  pd=1648u  ps=1648u
xmpush  gate  sense vcc   vcc  sg13_lv_pmos w=1600u l=0.5u ng=160 ad=480p  as=480p  pd=3296u  ps=3296u

xmp2    ref2  gate  head  vcc  sg13_lv_pmos w=4800u l=0.5u ng=480 ad=1440p as=1440p pd=9888u  ps=9888u
xmp3    ref3  gate  head  vcc  sg13_lv_pmos w=7600u l=0.5u ng=760 ad=2280p as=2280p pd=15656u ps=15656u

* ------------------------------------------------------------------------------
* Bypasses
* ------------------------------------------------------------------------------
xcgate  vcc   gate  vcc   vcc  sg13_lv_pmos w=4000u l=10u  ng=400 ad=1200p as=1200p pd=8240u  ps=8240u
xcref2  gnd   ref2  gnd   gnd  sg13_lv_nmos w=4200u l=10u  ng=420 ad=1260p as=1260p pd=8652u  ps=8652u
xcref3  gnd   ref3  gnd   gnd  sg13_lv_nmos w=6300u l=10u  ng=630 ad=1890p as=1890p pd=12978u ps=12978u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xinvp   pdb   pd    vcc   vcc  sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.6p  as=0.6p  pd=4.6u   ps=4.6u
xinvn   pdb   pd    gnd   gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.3p  as=0.3p  pd=2.6u   ps=2.6u
xmlift  gate  pdb   vcc   vcc  sg13_lv_pmos w=10u   l=0.13u ng=2  ad=3p    as=3p    pd=14u    ps=14u
xmph    head  pd    vcc   vcc  sg13_lv_pmos w=7480u l=0.25u ng=748 ad=2244p as=2244p pd=15259u ps=15259u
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
