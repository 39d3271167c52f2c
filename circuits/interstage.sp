* ------------------------------------------------------------------------------
* interstage.sp    low-pass L-section from stage 2 to stage 3
* ------------------------------------------------------------------------------

.include coil.sp

.subckt interstage in out gnd
xcsh    in   gnd  cap_cmim w=41u l=41u                          ; 2.6 pF shunt at the driver collector
xlser   in   mid  coil l=3.9n                                    ; series arm, also cancels the DC block
xcblk   mid  out  cap_cmim w=36u l=36u                          ; 2 pF DC block, small to keep ripple out of the base

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_mid  mid  gnd  30f
.ends interstage
