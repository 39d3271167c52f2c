* ------------------------------------------------------------------------------
* coil.sp    lumped Q = 6 coil model at 2.45 GHz
* ------------------------------------------------------------------------------
* Lumped stand-in for the spiral coils, which are drawn outside the core. The
* series resistance carries the DC loss of the winding (0.15 ohm per nH). The
* parallel resistance then brings Q to exactly 6 at 2.45 GHz:
*   1/Rp = (w*L/6 - Rs) / (Rs^2 + (w*L)^2)

.subckt coil a b
.param l=1n
.param q=6 fq=2.45e9
.param rs={0.15e9*l}
.param wl={2*3.14159265358979*fq*l}
.param rp={(rs*rs + wl*wl)/(wl/q - rs)}

lwind a mid {l}
rwind mid b {rs}
rloss a b {rp}
.ends coil
