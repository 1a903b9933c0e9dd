* {model} drain junctions of four shapes and the gate-edge shape at twice the length: bulk current by AC over a reverse sweep to {reverse_stop} V
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6
.param reverse=0

* Each source is tied to its drain and each gate held at the body, so VDS and VGB stay at zero while
* both junctions move; only the body current is measured.
vd1 d1 0 dc '{sign}*reverse' ac 1
vb1 b1 0 0
x1 d1 0 d1 b1 {model} w={width1} l={length} ng=1 ad={area1} pd={perimeter1} as={area1} ps={perimeter1}
vd2 d2 0 dc '{sign}*reverse' ac 1
vb2 b2 0 0
x2 d2 0 d2 b2 {model} w={width2} l={length} ng=1 ad={area2} pd={perimeter2} as={area2} ps={perimeter2}
vd3 d3 0 dc '{sign}*reverse' ac 1
vb3 b3 0 0
x3 d3 0 d3 b3 {model} w={width3} l={length} ng=1 ad={area3} pd={perimeter3} as={area3} ps={perimeter3}
vd4 d4 0 dc '{sign}*reverse' ac 1
vb4 b4 0 0
x4 d4 0 d4 b4 {model} w={width4} l={length} ng=1 ad={area4} pd={perimeter4} as={area4} ps={perimeter4}
vd5 d5 0 dc '{sign}*reverse' ac 1
vb5 b5 0 0
x5 d5 0 d5 b5 {model} w={width3} l={long_length} ng=1 ad={area3} pd={perimeter3} as={area3} ps={perimeter3}

.control
set num_threads=1
set numdgt=12
let points = {points}
let vr = vector(points)
let c1 = vector(points)
let c2 = vector(points)
let c3 = vector(points)
let c4 = vector(points)
let c5 = vector(points)

* capacitance from the imaginary part of each body current
let k = 0
while k < points
  let bias = {reverse_step} * k
  alterparam reverse = $&bias
  reset
  ac lin 1 {frequency} {frequency}
  let vr[k] = bias
  let c1[k] = abs(imag(i(vb1))) / (2 * pi * {frequency})
  let c2[k] = abs(imag(i(vb2))) / (2 * pi * {frequency})
  let c3[k] = abs(imag(i(vb3))) / (2 * pi * {frequency})
  let c4[k] = abs(imag(i(vb4))) / (2 * pi * {frequency})
  let c5[k] = abs(imag(i(vb5))) / (2 * pi * {frequency})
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
