* attenuator s-parameter case, made by: sh tests/cases/make_cases.sh
* ------------------------------------------------------------------------------
* attenuator.cir    matched 6 dB pi attenuator for S-parameter reading
* ------------------------------------------------------------------------------

* 50 ohm pi section for a voltage ratio of 2, so S21 = 0.5 and S11 = 0
V1   p1  0    DC 0  AC 1  portnum 1  z0 50
V2   p2  0    DC 0  AC 0  portnum 2  z0 50
RA   p1  0    150
RB   p1  p2   37.5
RC   p2  0    150

.control
set num_threads=1
sp lin 3 1G 3G
set filetype=binary
write attenuator_sp.rawfile
.endc

.end
