* ------------------------------------------------------------------------------
* harness.inc    source, load, reference and package around the IP
* ------------------------------------------------------------------------------
* Each deck adds its own supply source vsup (node sup), power-down source vpd
* (node pdsrc) and RF ports on rfin and rfout.

.include circuits/rapier_driver.sp
.param ciref=10p
.param iref=200u
.param vhost={vdd}

* ------------------------------------------------------------------------------
* Package and host pins
* ------------------------------------------------------------------------------
* The host source holds its current exactly while the pin lies 0.2 V or more
* below the host rail, the compliance of a plain PMOS source, and falls
* smoothly to zero as the pin reaches the rail.
.func hostfall(headroom) {min(max(headroom / 0.2, 0), 1) ** 2 * (3 - 2 * min(max(headroom / 0.2, 0), 1))}

rpkg    sup   vcc   0.5
viref   iref  host  0                      ; IREF pin current
biref   0     host  i = {iref} * hostfall({vhost} - v(host))
rhost   host  0     1meg
chost   host  0     {ciref}                ; largest host capacitance the pin allows
rpd     pdsrc pd    1k

xdut    rfin rfout vcc 0 iref pd rapier_driver
