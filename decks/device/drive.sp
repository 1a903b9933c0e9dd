* sg13_lv drain currents at VGS = VDD, VDS = VDD and VDD/2, for the two-point Req
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6 abstol=1e-15

* nMOS with source and bulk at ground
vdn dn 0 {vdd}
vgn gn 0 {vdd}
xmn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng=1

* pMOS with source and bulk at ground, driven negative
vdp dp 0 -{vdd}
vgp gp 0 -{vdd}
xmp dp gp 0 0 sg13_lv_pmos w={width} l={length} ng=1

.control
* ngspice starts a second OpenMP thread of its own unless told; on a full machine its wait
* doubles the core-seconds of a run
set num_threads=1
op
let idn = abs(i(vdn))
let idp = abs(i(vdp))
echo "id_nmos_full = $&idn"
echo "id_pmos_full = $&idp"
alter vdn dc = {half}
alter vdp dc = -{half}
op
let idn = abs(i(vdn))
let idp = abs(i(vdp))
echo "id_nmos_half = $&idn"
echo "id_pmos_half = $&idp"
quit
.endc
.end
