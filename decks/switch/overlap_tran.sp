* sg13_lv gate charge over a slow drain ramp from 0 to {vdd} V, W/L {label}, both channels off
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* the ramp is the output and drives both drains, while each gate, source and body sit at the device's off rail
vy y 0 pwl(0 0 {ramp} {vdd})
vgn gn 0 0
xmn y gn 0 0 sg13_lv_nmos w={width} l={length} ng=1
vgp gp 0 {vdd}
vsp sp 0 {vdd}
xmp y gp sp sp sg13_lv_pmos w={width} l={length} ng=1

.control
set num_threads=1
set numdgt=12
tran {step} {ramp}

* the rise takes the whole ramp and the fall the half where the output lies between VDD/2 and VDD
meas tran q_rise_nmos integ i(vgn) from=0 to={ramp}
meas tran q_fall_nmos integ i(vgn) from={half_time} to={ramp}
meas tran q_rise_pmos integ i(vgp) from=0 to={ramp}
meas tran q_fall_pmos integ i(vgp) from={half_time} to={ramp}
quit
.endc
.end
