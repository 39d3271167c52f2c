* npn13G2 single emitter, collector current against Vbe
* ------------------------------------------------------------------------------
* npn13g2_dc.cir    Vbe sweep for the bias point search
* ------------------------------------------------------------------------------

.include models.inc

vbe   b    0  dc 0.8
vc09  c09  0  dc 0.9
vc12  c12  0  dc 1.2

xq09  c09  b  0  0  npn13G2 Nx=1
xq12  c12  b  0  0  npn13G2 Nx=1

.control
dc vbe 0.55 1.15 0.5m
write npn13g2_dc.raw i(vc09) i(vc12)
.endc

.end
