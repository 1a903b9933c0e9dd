* sg13_lv gate capacitance: Cgg in strong inversion at three lengths, and Cgd with the channel off
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* nMOS, channel on, long, short and minimum
vgn1 gn1 0 dc {vdd} ac 1
xmn1 0 gn1 0 0 sg13_lv_nmos w={width} l={long}
vgn2 gn2 0 dc {vdd} ac 1
xmn2 0 gn2 0 0 sg13_lv_nmos w={width} l={short}
vgn4 gn4 0 dc {vdd} ac 1
xmn4 0 gn4 0 0 sg13_lv_nmos w={width} l={minimum}

* nMOS, channel off, minimum length; drain current gives Cgd
vgn3 gn3 0 dc 0 ac 1
vdn3 dn3 0 0
xmn3 dn3 gn3 0 0 sg13_lv_nmos w={width} l={minimum}

* pMOS, channel on, long, short and minimum
vgp1 gp1 0 dc -{vdd} ac 1
xmp1 0 gp1 0 0 sg13_lv_pmos w={width} l={long}
vgp2 gp2 0 dc -{vdd} ac 1
xmp2 0 gp2 0 0 sg13_lv_pmos w={width} l={short}
vgp4 gp4 0 dc -{vdd} ac 1
xmp4 0 gp4 0 0 sg13_lv_pmos w={width} l={minimum}

* pMOS, channel off, minimum length
vgp3 gp3 0 dc 0 ac 1
vdp3 dp3 0 0
xmp3 dp3 gp3 0 0 sg13_lv_pmos w={width} l={minimum}

.control
* ngspice starts a second OpenMP thread of its own unless told; on a full machine its wait
* doubles the core-seconds of a run
set num_threads=1
ac lin 1 {frequency} {frequency}
let omega = 2 * pi * {frequency}
let cgg_nl = abs(imag(i(vgn1))) / omega
let cgg_ns = abs(imag(i(vgn2))) / omega
let cgd_n = abs(imag(i(vdn3))) / omega
let cgg_nm = abs(imag(i(vgn4))) / omega
let cgg_pl = abs(imag(i(vgp1))) / omega
let cgg_ps = abs(imag(i(vgp2))) / omega
let cgd_p = abs(imag(i(vdp3))) / omega
let cgg_pm = abs(imag(i(vgp4))) / omega
echo "cgg_nmos_long = $&cgg_nl"
echo "cgg_nmos_short = $&cgg_ns"
echo "cgd_nmos_off = $&cgd_n"
echo "cgg_nmos_minimum = $&cgg_nm"
echo "cgg_pmos_long = $&cgg_pl"
echo "cgg_pmos_short = $&cgg_ps"
echo "cgd_pmos_off = $&cgd_p"
echo "cgg_pmos_minimum = $&cgg_pm"
quit
.endc
.end
