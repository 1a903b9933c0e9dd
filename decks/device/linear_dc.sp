* {model} W/L {label}: drain current against VGS at VDS = {vds} V, body biased in steps
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* device with source at ground; a pMOS takes negative gate and drain voltages and a positive body
vd d 0 {vds}
vg g 0 0
vb b 0 0
xm d g 0 b {model} w={width} l={length} ng=1

.control
* ngspice starts a second OpenMP thread of its own unless told; on a full machine its wait
* doubles the core-seconds of a run
set num_threads=1
set numdgt=12
dc vg 0 {gate_stop} {gate_step} vb 0 {body_stop} {body_step}

* print every point of the sweep
let vgs = abs(v(g))
let vsb = abs(v(b))
let id = abs(i(vd))
let k = 0
while k < length(id)
  print vgs[$&k] vsb[$&k] id[$&k]
  let k = k + 1
end
quit
.endc
.end
