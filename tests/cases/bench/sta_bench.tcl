# OpenSTA benchmark run

set check_name sta_bench
source sta/common.tcl

# print the wall time of the step that just ended
set step_start [clock milliseconds]
proc step_done {name} {
  set now [clock milliseconds]
  puts [format "sta_bench: %s took %.2f s" $name [expr {($now - $::step_start) / 1000.0}]]
  set ::step_start $now
}

set liberty [setting IMTAU_LIB build/lib/imtau_tt.lib]
set netlist [setting IMTAU_NETLIST build/bench/imtau_bench.v]
set spef [setting IMTAU_SPEF build/wire/imtau_bench.spef]
set top [setting IMTAU_TOP imtau_bench]
set sdc [setting IMTAU_SDC ""]

# load the design and its parasitics
puts "sta_bench: reading $liberty"
read_liberty $liberty
step_done read_liberty
puts "sta_bench: reading $netlist (top $top)"
read_verilog $netlist
link_design $top
puts "sta_bench: [sta::network_leaf_instance_count] instances"
step_done "read_verilog and link_design"
puts "sta_bench: reading $spef"
read_spef $spef
step_done read_spef

# set the boundary
if {$sdc ne ""} {
  puts "sta_bench: reading $sdc"
  read_sdc $sdc
} else {
  puts "sta_bench: input transition 0.04 ns, output load 0.005 pF"
  set_input_transition 0.04 [all_inputs]
  set_load 0.005 [all_outputs]
}

# OpenSTA prints the driver counts instead of returning them, so the report is
# captured and parsed. A count that cannot be found stays -1 and fails.
with_output_to_variable annotation { report_parasitic_annotation }
set unannotated -1
set partial -1
foreach line [split [string trim $annotation] "\n"] {
  puts "sta_bench: $line"
  regexp {^Found ([0-9]+) unannotated drivers} $line -> unannotated
  regexp {^Found ([0-9]+) partially unannotated drivers} $line -> partial
}
if {$unannotated != 0 || $partial != 0} {
  give_up "$unannotated unannotated and $partial partially unannotated drivers"
}
step_done "boundary and annotation check"

# An unconstrained report needs the arrival at every pin, so it runs the
# delay calculation over the whole design.
report_checks -unconstrained
step_done "report_checks -unconstrained"
set ends [find_timing_paths -unconstrained]
if {[llength $ends] == 0} {
  give_up "no path found"
}
set worst [lindex $ends 0]
puts [format "sta_bench done: worst arrival %.4f ns at %s" \
        [expr {[$worst data_arrival_time] * 1e9}] [get_full_name [$worst pin]]]
