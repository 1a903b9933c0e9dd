* {cell} output node: charge into the drains of its two transistors over a {swing} V ramp, both channels off
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* netlist geometry; each gate tied to its source, the terminals split so each charge is read apart
vy y 0 pwl(0 0 {ramp} {swing})
vgn gn 0 0
vbn bn 0 0
xn y gn 0 bn sg13_lv_nmos {nmos_geometry}
vgp gp 0 {vdd}
vbp bp 0 {vdd}
vsp sp 0 {vdd}
xp y gp sp bp sg13_lv_pmos {pmos_geometry}

.control
set num_threads=1
set numdgt=12
tran {step} {ramp}
meas tran q_node integ i(vy) from=0 to={ramp}
meas tran q_gate_nmos integ i(vgn) from=0 to={ramp}
meas tran q_bulk_nmos integ i(vbn) from=0 to={ramp}
meas tran q_gate_pmos integ i(vgp) from=0 to={ramp}
meas tran q_bulk_pmos integ i(vbp) from=0 to={ramp}
quit
.endc
.end
