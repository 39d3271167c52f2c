* sg13_lv_pmos, drain current family for four channel lengths
* ------------------------------------------------------------------------------
* pmos_lv_dc.cir    V_SG and |Vds| sweep of sg13_lv_pmos
* ------------------------------------------------------------------------------

.include models.inc

* Geometry
* Two fingers of 5 um with the drain shared in the middle. Junction areas and
* perimeters follow the kit's even-finger layout and are passed explicitly.
.param width   = 10u
.param fingers = 2
.param z1      = 0.34u
.param z2      = 0.38u
.param finger  = {width/fingers}
.param as_val  = {finger*2*z1}
.param ad_val  = {finger*z2/2*fingers}
.param ps_val  = {2*(finger*2+2*z1)}
.param pd_val  = {(finger+z2)*fingers}

* Bias
vdd  vdd  0    dc 1.2
vsg  vdd  g    dc 0
vsd  vdd  d    dc 0

* Devices, each with its own drain ammeter
vd1  d1   d    dc 0
vd2  d2   d    dc 0
vd3  d3   d    dc 0
vd4  d4   d    dc 0
xm1  d1   g    vdd  vdd  sg13_lv_pmos w={width} l=0.5u ng={fingers} as={as_val} ad={ad_val} ps={ps_val} pd={pd_val}
xm2  d2   g    vdd  vdd  sg13_lv_pmos w={width} l=1u   ng={fingers} as={as_val} ad={ad_val} ps={ps_val} pd={pd_val}
xm3  d3   g    vdd  vdd  sg13_lv_pmos w={width} l=2u   ng={fingers} as={as_val} ad={ad_val} ps={ps_val} pd={pd_val}
xm4  d4   g    vdd  vdd  sg13_lv_pmos w={width} l=4u   ng={fingers} as={as_val} ad={ad_val} ps={ps_val} pd={pd_val}

.control
save v(vdd) v(g) i(vd1) i(vd2) i(vd3) i(vd4)
+ @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[cgg]
+ @n.xm2.nsg13_lv_pmos[gm] @n.xm2.nsg13_lv_pmos[gds] @n.xm2.nsg13_lv_pmos[cgg]
+ @n.xm3.nsg13_lv_pmos[gm] @n.xm3.nsg13_lv_pmos[gds] @n.xm3.nsg13_lv_pmos[cgg]
+ @n.xm4.nsg13_lv_pmos[gm] @n.xm4.nsg13_lv_pmos[gds] @n.xm4.nsg13_lv_pmos[cgg]
dc vsd 0 1.2 5m vsg 0 1.2 5m
write pmos_lv_dc.raw v(vdd) v(g) i(vd1) i(vd2) i(vd3) i(vd4)
+ @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[cgg]
+ @n.xm2.nsg13_lv_pmos[gm] @n.xm2.nsg13_lv_pmos[gds] @n.xm2.nsg13_lv_pmos[cgg]
+ @n.xm3.nsg13_lv_pmos[gm] @n.xm3.nsg13_lv_pmos[gds] @n.xm3.nsg13_lv_pmos[cgg]
+ @n.xm4.nsg13_lv_pmos[gm] @n.xm4.nsg13_lv_pmos[gds] @n.xm4.nsg13_lv_pmos[cgg]
.endc

.end
