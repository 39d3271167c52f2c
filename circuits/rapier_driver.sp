* ------------------------------------------------------------------------------
* rapier_driver.sp    top level of the 2.45 GHz driver
* ------------------------------------------------------------------------------

.subckt rapier_driver rfin rfout vcc gnd iref pd
xbias   vcc gnd iref pd ref2 ref3     bias
xdrv    rfin c2 ref2 gnd              driver
xmatch  c2 b3 gnd                     interstage
xout    c3 b3 ref3 gnd                output_stage
xnet    c2 c3 rfout vcc gnd           output_network
.ends rapier_driver
