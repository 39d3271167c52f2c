* ------------------------------------------------------------------------------
* driver.sp    stage 2, degenerated common emitter and replica QR2
* ------------------------------------------------------------------------------

.include coil.sp

.subckt driver in out ref2 gnd

* ------------------------------------------------------------------------------
* Input pad and match
* ------------------------------------------------------------------------------
* The base resistor from the bypassed ref2 node is the shunt arm of the input
* pad. The coil beside it tunes out the base capacitance, and the series
* capacitor then brings the pad and the base to 50 ohm.
xcin    in      pad     cap_cmim w=37.3u l=37.3u               ; 2.09 pF series arm
xrpad   pad     base    gnd rsil w=2u l=2.5u                   ; 13 ohm series pad
xrbias  ref2    base    gnd rppd w=2.16u l=0.5u                ; 92 ohm shunt to AC ground
xlin    base    ref2    coil l=4.68n                           ; shunt arm to AC ground

* ------------------------------------------------------------------------------
* Stage 2, 20 emitters at 0.4 mA
* ------------------------------------------------------------------------------
* Every finger has its own degeneration so that the 10 % area mismatch of
* each instance is relieved by the 25 mV drop.
xq1     out base e1  gnd npn13G2 Nx=1
xq2     out base e2  gnd npn13G2 Nx=1
xq3     out base e3  gnd npn13G2 Nx=1
xq4     out base e4  gnd npn13G2 Nx=1
xq5     out base e5  gnd npn13G2 Nx=1
xq6     out base e6  gnd npn13G2 Nx=1
xq7     out base e7  gnd npn13G2 Nx=1
xq8     out base e8  gnd npn13G2 Nx=1
xq9     out base e9  gnd npn13G2 Nx=1
xq10    out base e10 gnd npn13G2 Nx=1
xq11    out base e11 gnd npn13G2 Nx=1
xq12    out base e12 gnd npn13G2 Nx=1
xq13    out base e13 gnd npn13G2 Nx=1
xq14    out base e14 gnd npn13G2 Nx=1
xq15    out base e15 gnd npn13G2 Nx=1
xq16    out base e16 gnd npn13G2 Nx=1
xq17    out base e17 gnd npn13G2 Nx=1
xq18    out base e18 gnd npn13G2 Nx=1
xq19    out base e19 gnd npn13G2 Nx=1
xq20    out base e20 gnd npn13G2 Nx=1

* 62.5 ohm drops 25 mV at 0.4 mA
xre1    e1  gnd gnd rsil w=0.5u l=3.24u
xre2    e2  gnd gnd rsil w=0.5u l=3.24u
xre3    e3  gnd gnd rsil w=0.5u l=3.24u
xre4    e4  gnd gnd rsil w=0.5u l=3.24u
xre5    e5  gnd gnd rsil w=0.5u l=3.24u
xre6    e6  gnd gnd rsil w=0.5u l=3.24u
xre7    e7  gnd gnd rsil w=0.5u l=3.24u
xre8    e8  gnd gnd rsil w=0.5u l=3.24u
xre9    e9  gnd gnd rsil w=0.5u l=3.24u
xre10   e10 gnd gnd rsil w=0.5u l=3.24u
xre11   e11 gnd gnd rsil w=0.5u l=3.24u
xre12   e12 gnd gnd rsil w=0.5u l=3.24u
xre13   e13 gnd gnd rsil w=0.5u l=3.24u
xre14   e14 gnd gnd rsil w=0.5u l=3.24u
xre15   e15 gnd gnd rsil w=0.5u l=3.24u
xre16   e16 gnd gnd rsil w=0.5u l=3.24u
xre17   e17 gnd gnd rsil w=0.5u l=3.24u
xre18   e18 gnd gnd rsil w=0.5u l=3.24u
xre19   e19 gnd gnd rsil w=0.5u l=3.24u
xre20   e20 gnd gnd rsil w=0.5u l=3.24u

* ------------------------------------------------------------------------------
* Replica QR2, 6 emitters beside the stage
* ------------------------------------------------------------------------------
xqr1    ref2 ref2 er1 gnd npn13G2 Nx=1
xqr2    ref2 ref2 er2 gnd npn13G2 Nx=1
xqr3    ref2 ref2 er3 gnd npn13G2 Nx=1
xqr4    ref2 ref2 er4 gnd npn13G2 Nx=1
xqr5    ref2 ref2 er5 gnd npn13G2 Nx=1
xqr6    ref2 ref2 er6 gnd npn13G2 Nx=1
* The replica degeneration is trimmed from 62.5 ohm to 59 ohm, which centres
* the ratio between tt and fast_hot.
xrr1    er1 gnd gnd rsil w=0.5u l=3.05u
xrr2    er2 gnd gnd rsil w=0.5u l=3.05u
xrr3    er3 gnd gnd rsil w=0.5u l=3.05u
xrr4    er4 gnd gnd rsil w=0.5u l=3.05u
xrr5    er5 gnd gnd rsil w=0.5u l=3.05u
xrr6    er6 gnd gnd rsil w=0.5u l=3.05u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_base base gnd 30f
cw_out  out  gnd 40f
.ends driver
