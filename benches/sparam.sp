* sparam    small-signal S-parameters from 1 MHz to 30 GHz
.include benches/harness.inc

vsup    sup   0     {vdd}
vpd     pdsrc 0     0
vport1  rfin  0     dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0     dc 0 ac 0 portnum 2 z0 50

.control
sp dec 100 1e6 30e9
write sparam.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
