* {cell} {related} to {output} ({side}): delay and output slew of both edges at each slew and load
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}
.temp {temp}
.option method=gear reltol={reltol}
.param ramp=100p tsecond=2n

* supplies and side inputs
vdd vdd 0 {vdd}
vss vss 0 0
{side_sources}

* related input: a straight ramp out and back, whose 20 to 80% time is the slew
vin {related} 0 pwl(0 {start} {tfirst} {start} '{tfirst}+ramp' {finish} 'tsecond' {finish} 'tsecond+ramp' {start})

xdut {ports} {cell}
cload {output} 0 1f

.control
* ngspice starts a second OpenMP thread of its own unless told; on a full machine its wait
* doubles the core-seconds of a run
set num_threads=1
compose ramps values {ramps}
compose seconds values {seconds}
compose stops values {stops}
compose steps values {steps}
compose loads values {loads}
let k = 0
while k < {count}
  let value = ramps[k]
  alterparam ramp = $&value
  let value = seconds[k]
  alterparam tsecond = $&value
  reset
  alter cload = loads[k]
  let tstop = stops[k]
  let tmax = steps[k]
  let tcheck = seconds[k] - 1p
  let tend = stops[k] - 1p
  tran $&tmax $&tstop 0 $&tmax
  meas tran delay1 trig v({related}) val={vin_first} {in_first}=1 targ v({output}) val={vout_first} {out_first}=1
  meas tran delay2 trig v({related}) val={vin_second} {in_second}=1 targ v({output}) val={vout_second} {out_second}=1
  meas tran slew1 trig v({output}) val={slew_first_from} {out_first}=1 targ v({output}) val={slew_first_to} {out_first}=1
  meas tran slew2 trig v({output}) val={slew_second_from} {out_second}=1 targ v({output}) val={slew_second_to} {out_second}=1
  meas tran settled find v({output}) at=$&tcheck
  meas tran returned find v({output}) at=$&tend
  meas tran charge1 integ i(vin) from=0 to=$&tcheck
  meas tran charge2 integ i(vin) from=$&tcheck to=$&tend
  echo "delay_first_$&k = $&delay1"
  echo "delay_second_$&k = $&delay2"
  echo "slew_first_$&k = $&slew1"
  echo "slew_second_$&k = $&slew2"
  echo "settled_$&k = $&settled"
  echo "returned_$&k = $&returned"
  echo "charge_first_$&k = $&charge1"
  echo "charge_second_$&k = $&charge2"
  destroy all
  let k = k + 1
end
quit
.endc
.end
