* sg13_lv drain current at VDS = {low} V and {high} V, |VGS| = {vgs} V, for the Early voltage by a chord
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* nMOS, W/L {short_label} and {long_label}
vgn gn 0 {vgs}
vdn1 dn1 0 {low}
xmn1 dn1 gn 0 0 sg13_lv_nmos w={short_width} l={short_length} ng=1
vdn2 dn2 0 {low}
xmn2 dn2 gn 0 0 sg13_lv_nmos w={long_width} l={long_length} ng=1

* pMOS, the same geometries, driven negative
vgp gp 0 -{vgs}
vdp1 dp1 0 -{low}
xmp1 dp1 gp 0 0 sg13_lv_pmos w={short_width} l={short_length} ng=1
vdp2 dp2 0 -{low}
xmp2 dp2 gp 0 0 sg13_lv_pmos w={long_width} l={long_length} ng=1

.control
set num_threads=1
set numdgt=12
op
let id_nmos_short_low = abs(i(vdn1))
let id_nmos_long_low = abs(i(vdn2))
let id_pmos_short_low = abs(i(vdp1))
let id_pmos_long_low = abs(i(vdp2))
print id_nmos_short_low id_nmos_long_low id_pmos_short_low id_pmos_long_low

* second operating point at the upper drain voltage
alter vdn1 dc = {high}
alter vdn2 dc = {high}
alter vdp1 dc = -{high}
alter vdp2 dc = -{high}
op
let id_nmos_short_high = abs(i(vdn1))
let id_nmos_long_high = abs(i(vdn2))
let id_pmos_short_high = abs(i(vdp1))
let id_pmos_long_high = abs(i(vdp2))
print id_nmos_short_high id_nmos_long_high id_pmos_short_high id_pmos_long_high
quit
.endc
.end
