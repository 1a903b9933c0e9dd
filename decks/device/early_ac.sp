* sg13_lv drain current and output conductance by AC at VDS = {vds} V, |VGS| = {vgs} V, for the Early voltage
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* nMOS, W/L {short_label} and {long_label}, drain carries the AC source
vgn gn 0 {vgs}
vdn1 dn1 0 dc {vds} ac 1
xmn1 dn1 gn 0 0 sg13_lv_nmos w={short_width} l={short_length} ng=1
vdn2 dn2 0 dc {vds} ac 1
xmn2 dn2 gn 0 0 sg13_lv_nmos w={long_width} l={long_length} ng=1

* pMOS, the same geometries, driven negative
vgp gp 0 -{vgs}
vdp1 dp1 0 dc -{vds} ac 1
xmp1 dp1 gp 0 0 sg13_lv_pmos w={short_width} l={short_length} ng=1
vdp2 dp2 0 dc -{vds} ac 1
xmp2 dp2 gp 0 0 sg13_lv_pmos w={long_width} l={long_length} ng=1

.control
set num_threads=1
set numdgt=12
op
let id_nmos_short = abs(i(vdn1))
let id_nmos_long = abs(i(vdn2))
let id_pmos_short = abs(i(vdp1))
let id_pmos_long = abs(i(vdp2))
print id_nmos_short id_nmos_long id_pmos_short id_pmos_long

* real part of the drain current per volt of drain signal
ac lin 1 {frequency} {frequency}
let gds_nmos_short = abs(real(i(vdn1)))
let gds_nmos_long = abs(real(i(vdn2)))
let gds_pmos_short = abs(real(i(vdp1)))
let gds_pmos_long = abs(real(i(vdp2)))
print gds_nmos_short gds_nmos_long gds_pmos_short gds_pmos_long
quit
.endc
.end
