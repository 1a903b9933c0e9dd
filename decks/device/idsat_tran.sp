* sg13_lv saturation current W/L {label}: time for a {load} F load to fall by {drop} V from VDD = {vdd} V
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* load charged to VDD, gate held at VDD; the pMOS discharges from -VDD
cn dn 0 {load}
vgn gn 0 {vdd}
xmn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng=1
cp dp 0 {load}
vgp gp 0 -{vdd}
xmp dp gp 0 0 sg13_lv_pmos w={width} l={length} ng=1
.ic v(dn)={vdd} v(dp)=-{vdd}

.control
set num_threads=1
set numdgt=12
tran {step} {stop} uic
meas tran t_nmos when v(dn)={level} fall=1
meas tran t_pmos when v(dp)=-{level} rise=1
quit
.endc
.end
