* sg13_lv output slope at VGS = VDS = VDD = {vdd} V, W/L {label}, for the lambda of the 3/4 Req
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* drain source carries the small signal; gate held
vdn dn 0 dc {vdd} ac 1
vgn gn 0 {vdd}
xmn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng=1
vdp dp 0 dc -{vdd} ac 1
vgp gp 0 -{vdd}
xmp dp gp 0 0 sg13_lv_pmos w={width} l={length} ng=1

.control
set num_threads=1
set numdgt=12
ac lin 1 {frequency} {frequency}
let gds_nmos = abs(real(i(vdn)))
let gds_pmos = abs(real(i(vdp)))
print gds_nmos gds_pmos
quit
.endc
.end
