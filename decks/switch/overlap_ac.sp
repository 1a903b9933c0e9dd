* sg13_lv gate capacitance by AC over a drain sweep from 0 to {vdd} V away from the gate, W/L {label}, both channels off
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6
.param bias=0

* each drain carries the small signal and lies bias volts from its gate, the pMOS drain below VDD
vdn dn 0 dc 'bias' ac 1
vgn gn 0 0
xmn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng=1
vdp dp 0 dc '{vdd}-bias' ac 1
vgp gp 0 {vdd}
vsp sp 0 {vdd}
xmp dp gp sp sp sg13_lv_pmos w={width} l={length} ng=1

.control
set num_threads=1
set numdgt=12
let points = {points}
let vdg = vector(points)
let cn = vector(points)
let cp = vector(points)

* capacitance from the imaginary part of each gate current
let k = 0
while k < points
  let level = {bias_step} * k
  alterparam bias = $&level
  reset
  ac lin 1 {frequency} {frequency}
  let vdg[k] = level
  let cn[k] = abs(imag(i(vgn))) / (2 * pi * {frequency})
  let cp[k] = abs(imag(i(vgp))) / (2 * pi * {frequency})
  let k = k + 1
end
let k = 0
while k < points
  print vdg[$&k] cn[$&k] cp[$&k]
  let k = k + 1
end
quit
.endc
.end
