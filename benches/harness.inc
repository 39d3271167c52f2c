* ------------------------------------------------------------------------------
* harness.inc    source, load, reference and package around the IP
* ------------------------------------------------------------------------------
* Each deck adds its own supply source vsup (node sup), power-down source vpd
* (node pdsrc) and RF ports on rfin and rfout.

.include circuits/rapier_driver.sp
.param ciref=10p

* ------------------------------------------------------------------------------
* Package and host pins
* ------------------------------------------------------------------------------
rpkg    sup   vcc   0.5
viref   iref  host  0                      ; IREF pin current
iref    0     host  200u
rhost   host  0     1meg
chost   host  0     {ciref}                ; largest host capacitance the pin allows
rpd     pdsrc pd    1k

xdut    rfin rfout vcc 0 iref pd rapier_driver
