* {net}: {edge} step at {driver} into its RC tree, {sections} sections to a distributed segment, delay and 20 to 80% slew at {sinks} sinks
* ideal step of 1 V, its edge 1 fs long
vstep {driver_node} 0 pwl(0 {from} {start} {from} {end} {to})

* wire segments and sink pin capacitances
{network}

.control
set num_threads=1
set numdgt=12
tran {step} {stop} 0 {step}
{measures}
quit
.endc
.end
