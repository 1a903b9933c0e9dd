* sg13_lv gate charge over a {swing} V gate ramp: Cgg at VGS = VDD at two lengths, and Cgd with the channel off
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* nMOS, channel on, long and short; drain, source and body at ground
vgn1 gn1 0 pwl(0 {on_low} {ramp} {on_high})
xmn1 0 gn1 0 0 sg13_lv_nmos w={width} l={long} ng=1
vgn2 gn2 0 pwl(0 {on_low} {ramp} {on_high})
xmn2 0 gn2 0 0 sg13_lv_nmos w={width} l={short} ng=1

* nMOS, channel off, minimum length; the drain source carries the gate-drain charge
vgn3 gn3 0 pwl(0 {off_low} {ramp} {off_high})
vdn3 dn3 0 0
xmn3 dn3 gn3 0 0 sg13_lv_nmos w={width} l={minimum} ng=1

* pMOS, the same, driven negative
vgp1 gp1 0 pwl(0 {pmos_on_low} {ramp} {pmos_on_high})
xmp1 0 gp1 0 0 sg13_lv_pmos w={width} l={long} ng=1
vgp2 gp2 0 pwl(0 {pmos_on_low} {ramp} {pmos_on_high})
xmp2 0 gp2 0 0 sg13_lv_pmos w={width} l={short} ng=1
vgp3 gp3 0 pwl(0 {pmos_off_low} {ramp} {pmos_off_high})
vdp3 dp3 0 0
xmp3 dp3 gp3 0 0 sg13_lv_pmos w={width} l={minimum} ng=1

.control
set num_threads=1
set numdgt=12
tran {step} {stop}

* charge over the ramp and the settling after it
meas tran q_nmos_long integ i(vgn1) from=0 to={stop}
meas tran q_nmos_short integ i(vgn2) from=0 to={stop}
meas tran q_nmos_drain integ i(vdn3) from=0 to={stop}
meas tran q_pmos_long integ i(vgp1) from=0 to={stop}
meas tran q_pmos_short integ i(vgp2) from=0 to={stop}
meas tran q_pmos_drain integ i(vdp3) from=0 to={stop}
quit
.endc
.end
