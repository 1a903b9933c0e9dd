* {cell} {related} to {output} ({side}): cell_rise, cell_fall, rise_transition, fall_transition and pin capacitance at each slew and load, {attempt}
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}
.temp {temp}
* ngspice's truncation-error control at its default trtol of 7 takes steps of up to tmax through
* a fast output edge, which moved light-load slews by up to 7% against a 0.5 ps step; at 0.01
* the edges get their own short steps and flat stretches keep tmax
.option method=gear reltol={reltol} trtol={trtol}
.param ramp=100p tsecond=2n

* supplies and side inputs
vdd vdd 0 {vdd}
vss vss 0 0
{side_sources}

* related input: a straight ramp up and back down, whose 20 to 80% time is the slew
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

  * output level just before the next input edge and at the end
  meas tran after_input_rise find v({output}) at=$&tcheck
  meas tran after_input_fall find v({output}) at=$&tend
  echo "after_input_rise_$&k = $&after_input_rise"
  echo "after_input_fall_$&k = $&after_input_fall"

  * The edges are measured only once both windows have settled, because an output that has not
  * crossed its thresholds fails its measures. A point that has not settled runs again in a
  * longer window.
  let settled = abs(after_input_rise - {level_after_rise}) le {settle_band} and abs(after_input_fall - {level_after_fall}) le {settle_band}
  if settled
    * tables of the output edges, named as in Liberty
    meas tran cell_rise trig v({related}) val={vin_for_rise} {input_for_rise}=1 targ v({output}) val={vout_rise} rise=1
    meas tran cell_fall trig v({related}) val={vin_for_fall} {input_for_fall}=1 targ v({output}) val={vout_fall} fall=1
    meas tran rise_transition trig v({output}) val={rise_from} rise=1 targ v({output}) val={rise_to} rise=1
    meas tran fall_transition trig v({output}) val={fall_from} fall=1 targ v({output}) val={fall_to} fall=1

    * related pin capacitance: the charge its source delivers over each input edge, over the swing
    meas tran charge_rise integ i(vin) from=0 to=$&tcheck
    meas tran charge_fall integ i(vin) from=$&tcheck to=$&tend
    let rise_capacitance = -charge_rise / {vdd}
    let fall_capacitance = charge_fall / {vdd}

    echo "cell_rise_$&k = $&cell_rise"
    echo "cell_fall_$&k = $&cell_fall"
    echo "rise_transition_$&k = $&rise_transition"
    echo "fall_transition_$&k = $&fall_transition"
    echo "rise_capacitance_$&k = $&rise_capacitance"
    echo "fall_capacitance_$&k = $&fall_capacitance"
  end
  destroy all
  let k = k + 1
end
quit
.endc
.end
