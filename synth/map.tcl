# imtau test design mapping

set liberty $::env(IMTAU_LIB)
set design_dir $::env(IMTAU_DESIGN_DIR)
set netlist $::env(IMTAU_NETLIST)
set stat_file $::env(IMTAU_STAT)

# read library and RTL
puts "map: reading Liberty and RTL"
yosys read_liberty -lib $liberty
yosys read_verilog $design_dir/imtau_test.v
yosys hierarchy -check -top imtau_test

# Flatten ahead of synth so that no $scopeinfo cells are left behind, because
# they are not library cells and would trip the check below.
yosys proc
yosys flatten -noscopeinfo

# synthesize and map
puts "map: synthesizing and mapping with ABC"
yosys synth -top imtau_test
yosys abc -liberty $liberty
yosys opt_clean -purge

# check the mapped netlist
puts "map: checking for cells outside the library"
yosys select -assert-none {t:$*}
yosys select -assert-none t:* =A:blackbox %C %d
yosys select -assert-count 1 t:sg13g2_buf_8 n:*carry4_driver %i

# write results
puts "map: writing $netlist"
yosys tee -q -o $stat_file stat -liberty $liberty
yosys write_verilog -noattr $netlist
yosys log "map.tcl done"
