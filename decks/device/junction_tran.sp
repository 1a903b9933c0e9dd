* {model} drain junctions of four shapes and the gate-edge shape at twice the length: body charge over a slow drain ramp to {reverse_stop} V reverse
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* the ramp starts {half_window} V forward and ends {half_window} V past the sweep, so every window lies on it;
* each source is tied to its drain and each gate held at the body, so VDS and VGB stay at zero
vd1 d1 0 pwl(0 {ramp_start} {ramp} {ramp_end})
vb1 b1 0 0
x1 d1 0 d1 b1 {model} w={width1} l={length} ng=1 ad={area1} pd={perimeter1} as={area1} ps={perimeter1}
vd2 d2 0 pwl(0 {ramp_start} {ramp} {ramp_end})
vb2 b2 0 0
x2 d2 0 d2 b2 {model} w={width2} l={length} ng=1 ad={area2} pd={perimeter2} as={area2} ps={perimeter2}
vd3 d3 0 pwl(0 {ramp_start} {ramp} {ramp_end})
vb3 b3 0 0
x3 d3 0 d3 b3 {model} w={width3} l={length} ng=1 ad={area3} pd={perimeter3} as={area3} ps={perimeter3}
vd4 d4 0 pwl(0 {ramp_start} {ramp} {ramp_end})
vb4 b4 0 0
x4 d4 0 d4 b4 {model} w={width4} l={length} ng=1 ad={area4} pd={perimeter4} as={area4} ps={perimeter4}
vd5 d5 0 pwl(0 {ramp_start} {ramp} {ramp_end})
vb5 b5 0 0
x5 d5 0 d5 b5 {model} w={width3} l={long_length} ng=1 ad={area3} pd={perimeter3} as={area3} ps={perimeter3}

.control
set num_threads=1
set numdgt=12
tran {step} {ramp}
let points = {points}
let vr = vector(points)
let c1 = vector(points)
let c2 = vector(points)
let c3 = vector(points)
let c4 = vector(points)
let c5 = vector(points)

* body charge gained while the drain crosses each sweep voltage, over the window's width
let rate = ({reverse_stop} + 2 * {half_window}) / {ramp}
let k = 0
while k < points
  let bias = {reverse_step} * k
  let from_time = bias / rate
  let to_time = (bias + 2 * {half_window}) / rate
  meas tran q1 integ i(vb1) from=$&from_time to=$&to_time
  meas tran q2 integ i(vb2) from=$&from_time to=$&to_time
  meas tran q3 integ i(vb3) from=$&from_time to=$&to_time
  meas tran q4 integ i(vb4) from=$&from_time to=$&to_time
  meas tran q5 integ i(vb5) from=$&from_time to=$&to_time
  let vr[k] = bias
  let c1[k] = abs(q1) / (2 * {half_window})
  let c2[k] = abs(q2) / (2 * {half_window})
  let c3[k] = abs(q3) / (2 * {half_window})
  let c4[k] = abs(q4) / (2 * {half_window})
  let c5[k] = abs(q5) / (2 * {half_window})
  let k = k + 1
end
let k = 0
while k < points
  print vr[$&k] c1[$&k] c2[$&k] c3[$&k] c4[$&k] c5[$&k]
  let k = k + 1
end
quit
.endc
.end
