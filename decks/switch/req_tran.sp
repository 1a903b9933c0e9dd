* sg13_lv Req by transient: a {load} F load discharged from VDD = {vdd} V through W/L {label}, gate stepped to VDD
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
.option reltol=1e-6

* load charged to VDD, gate stepped at {step_at} s; the pMOS discharges from -VDD
cn dn 0 {load}
vgn gn 0 pwl(0 0 {step_at} 0 {step_end} {vdd})
xmn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng=1
cp dp 0 {load}
vgp gp 0 pwl(0 0 {step_at} 0 {step_end} -{vdd})
xmp dp gp 0 0 sg13_lv_pmos w={width} l={length} ng=1
.ic v(dn)={vdd} v(dp)=-{vdd}

.control
set num_threads=1
set numdgt=12
tran {step} {stop}
meas tran t50_nmos trig v(gn) val={half} rise=1 targ v(dn) val={half} fall=1
meas tran t50_pmos trig v(gp) val=-{half} fall=1 targ v(dp) val=-{half} rise=1
quit
.endc
.end
