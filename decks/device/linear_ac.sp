* {model} W/L {label}: gm by AC and ID by operating point against VGS at VDS = {vds} V, body biased in steps
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* device with source at ground; a pMOS takes negative gate and drain voltages and a positive body
vd d 0 {vds}
vg g 0 dc 0 ac 1
vb b 0 0
xm d g 0 b {model} w={width} l={length} ng=1

.control
set num_threads=1
set numdgt=12
let gate_points = {gate_points}
let body_points = {body_points}
let vgs = vector(gate_points * body_points)
let vsb = vector(gate_points * body_points)
let id = vector(gate_points * body_points)
let gm = vector(gate_points * body_points)

* operating point, then the small-signal drain current of a 1 V gate source
let j = 0
while j < body_points
  let body = {body_step} * j
  alter vb dc = $&body
  let k = 0
  while k < gate_points
    let gate = {gate_step} * k
    alter vg dc = $&gate
    let at = j * gate_points + k
    op
    let vgs[at] = abs(v(g))
    let vsb[at] = abs(v(b))
    let id[at] = abs(i(vd))
    ac lin 1 {frequency} {frequency}
    let gm[at] = abs(real(i(vd)))
    let k = k + 1
  end
  let j = j + 1
end

* print every point
let k = 0
while k < length(id)
  print vgs[$&k] vsb[$&k] id[$&k] gm[$&k]
  let k = k + 1
end
quit
.endc
.end
