* ------------------------------------------------------------------------------
* harness.inc    source, load, reference and package around the IP
* ------------------------------------------------------------------------------
* Each deck adds its own supply source vsup (node sup), RF source vrf (node
* src) and power-down source vpd (node pdsrc).

.include circuits/rapier_driver.sp
.param ciref=1p

* ------------------------------------------------------------------------------
* Package, RF ports and host pins
* ------------------------------------------------------------------------------
rpkg    sup   vcc   0.5
rsrc    src   rfin  50
rload   rfout 0     50
iref    iref  0     200u
rhost   iref  0     1meg
chost   iref  0     {ciref}                ; largest host capacitance the pin allows
rpd     pdsrc pd    1k

xdut    rfin rfout vcc 0 iref pd rapier_driver
