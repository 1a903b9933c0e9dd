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
compose slews values {slews}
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

    echo "cell_rise_$&k = $&cell_rise"
    echo "cell_fall_$&k = $&cell_fall"
    echo "rise_transition_$&k = $&rise_transition"
    echo "fall_transition_$&k = $&fall_transition"

    * charge windows: from the start of each input ramp to the later of its end and the output's
    * last slew threshold, plus {charge_slews} of the larger of the input and output slews
    meas tran rise_output_last when v({output})={last_after_rise} {output_after_rise}=1
    meas tran fall_output_last when v({output})={last_after_fall} {output_after_fall}=1
    let slew = slews[k]
    let rise_next = seconds[k]
    let fall_next = stops[k]
    let rise_ramp_start = {tfirst}
    let rise_ramp_end = {tfirst} + ramps[k]
    let fall_ramp_start = seconds[k]
    let fall_ramp_end = seconds[k] + ramps[k]
    let rise_output_slew = {transition_after_rise}
    let fall_output_slew = {transition_after_fall}
    let rise_later = (rise_ramp_end ge rise_output_last) * rise_ramp_end + (rise_ramp_end lt rise_output_last) * rise_output_last
    let fall_later = (fall_ramp_end ge fall_output_last) * fall_ramp_end + (fall_ramp_end lt fall_output_last) * fall_output_last
    let rise_wider = (slew ge rise_output_slew) * slew + (slew lt rise_output_slew) * rise_output_slew
    let fall_wider = (slew ge fall_output_slew) * slew + (slew lt fall_output_slew) * fall_output_slew
    let rise_charge_from = rise_ramp_start
    let rise_charge_to = rise_later + {charge_slews} * rise_wider
    let fall_charge_from = fall_ramp_start
    let fall_charge_to = fall_later + {charge_slews} * fall_wider

    * limits and the times that set them, for the bench to check
    echo "rise_ramp_start_$&k = $&rise_ramp_start"
    echo "rise_ramp_end_$&k = $&rise_ramp_end"
    echo "rise_output_last_$&k = $&rise_output_last"
    echo "rise_output_slew_$&k = $&rise_output_slew"
    echo "rise_charge_from_$&k = $&rise_charge_from"
    echo "rise_charge_to_$&k = $&rise_charge_to"
    echo "fall_ramp_start_$&k = $&fall_ramp_start"
    echo "fall_ramp_end_$&k = $&fall_ramp_end"
    echo "fall_output_last_$&k = $&fall_output_last"
    echo "fall_output_slew_$&k = $&fall_output_slew"
    echo "fall_charge_from_$&k = $&fall_charge_from"
    echo "fall_charge_to_$&k = $&fall_charge_to"

    * Related pin capacitance: the charge that its source delivers over each window, over the
    * swing. A window that passes the next input edge (the end of the run for the falling edge)
    * is not integrated, so its capacitance is missing and a capacitance point runs again.
    if rise_charge_to le rise_next
      meas tran rise_charge integ i(vin) from=$&rise_charge_from to=$&rise_charge_to
      let rise_capacitance = -rise_charge / {vdd}
      echo "rise_capacitance_$&k = $&rise_capacitance"
    end
    if fall_charge_to le fall_next
      meas tran fall_charge integ i(vin) from=$&fall_charge_from to=$&fall_charge_to
      let fall_capacitance = fall_charge / {vdd}
      echo "fall_capacitance_$&k = $&fall_capacitance"
    end
  end
  destroy all
  let k = k + 1
end
quit
.endc
.end
