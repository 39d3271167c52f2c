* sparam    small-signal S-parameters from 1 MHz to 30 GHz
* ------------------------------------------------------------------------------
* sparam.sp    small-signal S-parameters from 1 MHz to 30 GHz
* ------------------------------------------------------------------------------

.include benches/harness.inc

vsup    sup   0     {vdd}
vpd     pdsrc 0     0
vport1  rfin  0     dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0     dc 0 ac 0 portnum 2 z0 50

.control
sp dec 100 1e6 30e9
write sparam.raw s_1_1 s_1_2 s_2_1 s_2_2

* A decade sweep from 1 MHz ends at 29.5 GHz, so 30 GHz runs as a plot of
* its own in the same file.
sp lin 1 30e9 30e9
set appendwrite
write sparam.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
