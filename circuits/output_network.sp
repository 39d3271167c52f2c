* ------------------------------------------------------------------------------
* output_network.sp    collector chokes, output match and supply decap
* ------------------------------------------------------------------------------

.include coil.sp

.subckt output_network c2 c3 rfout vcc gnd

* ------------------------------------------------------------------------------
* Collector feeds
* ------------------------------------------------------------------------------
xchoke2 feed c2   coil l=10n                                    ; driver feed, 980 ohm parallel loss at 2.45 GHz
xrfeed  vcc  feed gnd rsil w=4u l=3.6u                          ; 8.5 ohm, damps the choke below the band
xchoke3 vcc  c3   coil l=4n                                     ; 30 mA drops 18 mV in 0.6 ohm

* ------------------------------------------------------------------------------
* Low-pass match, 50 ohm to about 38 ohm at the collector
* ------------------------------------------------------------------------------
* The collector sees 38 ohm, nearly real with the 0.6 pF of the fingers. At
* 23 ohm stage 3 ran out of current with 0.35 V of collector swing unused, so
* the higher load raises both the stage-3 gain and P1dB, and the driver swings
* 2 dB less at chain P1dB.
xlout   c3   mo   coil l=1n                                     ; keeps the load real with the least coil loss
xcsh    mo   gnd  cap_cmim w=16u l=16u                          ; 0.39 pF
* 10 pF DC block in two halves, within the kit's largest MIM (MIM.g)
xcout1  mo   rfout cap_cmim w=58u l=58u
xcout2  mo   rfout cap_cmim w=58u l=58u

* ------------------------------------------------------------------------------
* Supply decap
* ------------------------------------------------------------------------------
* 101 pF in 75 um squares
xdecap1  vcc  gnd  cap_cmim w=75u l=75u
xdecap2  vcc  gnd  cap_cmim w=75u l=75u
xdecap3  vcc  gnd  cap_cmim w=75u l=75u
xdecap4  vcc  gnd  cap_cmim w=75u l=75u
xdecap5  vcc  gnd  cap_cmim w=75u l=75u
xdecap6  vcc  gnd  cap_cmim w=75u l=75u
xdecap7  vcc  gnd  cap_cmim w=75u l=75u
xdecap8  vcc  gnd  cap_cmim w=75u l=75u
xdecap9  vcc  gnd  cap_cmim w=75u l=75u
xdecap10 vcc  gnd  cap_cmim w=75u l=75u
xdecap11 vcc  gnd  cap_cmim w=75u l=75u
xdecap12 vcc  gnd  cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_mo   mo   gnd  40f
cw_out  rfout gnd 60f
.ends output_network
