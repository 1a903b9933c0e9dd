# imtau SPEF read check

# largest relative difference allowed between OpenSTA and the description
set limit_percent 0.1

set check_name read_spef
source sta/common.tcl

set liberty [setting IMTAU_LIB build/lib/imtau_tt.lib]
set netlist [setting IMTAU_NETLIST build/synth/imtau_test.v]
set spef [setting IMTAU_SPEF build/wire/imtau_test.spef]
set wires [setting IMTAU_WIRES tests/cases/design/imtau_test.wires]
set top [setting IMTAU_TOP imtau_test]

# Read the description before OpenSTA starts, so a bad line stops the run at
# once instead of after the library.
puts "read_spef: reading $wires"
if {[catch {open $wires r} channel]} {
  give_up "cannot read the wire description $wires"
}
set number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set nets {}
set described [dict create]
set line_number 0
while {[gets $channel line] >= 0} {
  incr line_number
  set fields [regexp -all -inline {\S+} [lindex [split $line "#"] 0]]
  if {[llength $fields] == 0} {
    continue
  }
  set where "$wires:$line_number"
  if {[llength $fields] != 6} {
    close $channel
    give_up "$where: [llength $fields] fields, expected 6 (net from to ohms fF kind)"
  }
  lassign $fields net from to ohms femtofarads kind
  if {![regexp $number $femtofarads]} {
    close $channel
    give_up "$where: capacitance '$femtofarads' is not a number"
  }
  if {$kind ne "lumped" && $kind ne "distributed"} {
    close $channel
    give_up "$where: kind '$kind' is neither lumped nor distributed"
  }
  if {![dict exists $described $net]} {
    lappend nets $net
    dict set described $net 0.0
  }
  dict set described $net [expr {[dict get $described $net] + double($femtofarads)}]
}
close $channel
if {[llength $nets] == 0} {
  give_up "no nets in $wires"
}
puts "read_spef: [llength $nets] nets described"

# load the design and its parasitics
puts "read_spef: reading $liberty"
read_liberty $liberty
puts "read_spef: reading $netlist (top $top)"
read_verilog $netlist
link_design $top
puts "read_spef: reading $spef"
read_spef $spef
set scene [sta::cmd_scene]

# compare every described net
puts [format "read_spef: %-26s %12s %15s %11s" net "OpenSTA fF" "description fF" difference]
set over {}
set missing {}
set worst_percent -1.0
set worst_net ""
foreach net $nets {
  set expected [dict get $described $net]
  set found [sta::find_net $net]
  if {$found eq "NULL"} {
    lappend missing $net
    puts [format "read_spef: %-26s %12s %15.4f %11s" $net "-" $expected "-"]
    continue
  }

  # OpenSTA gives farads
  set femtofarads [expr {[$found wire_capacitance $scene max] * 1e15}]
  if {$expected > 0.0} {
    set percent [expr {abs($femtofarads - $expected) / $expected * 100.0}]
  } elseif {$femtofarads == 0.0} {
    set percent 0.0
  } else {
    set percent Inf
  }
  puts [format "read_spef: %-26s %12.4f %15.4f %10.4f%%" $net $femtofarads $expected $percent]
  if {$percent > $worst_percent} {
    set worst_percent $percent
    set worst_net $net
  }
  if {$percent > $limit_percent} {
    lappend over [format "read_spef: net %s: OpenSTA %.4f fF, description %.4f fF, %.4f%%" \
                    $net $femtofarads $expected $percent]
  }
}

# list the nets that failed
foreach line $over {
  puts $line
}
foreach net $missing {
  puts "read_spef: net $net of $wires is not in the netlist"
}
set compared [expr {[llength $nets] - [llength $missing]}]
if {$compared > 0} {
  puts [format "read_spef: %d nets compared, worst difference %.4f%% on %s (limit %g%%)" \
          $compared $worst_percent $worst_net $limit_percent]
}

# OpenSTA prints the driver counts instead of returning them, so the report is
# captured and parsed. A count that cannot be found stays -1 and fails.
with_output_to_variable annotation { report_parasitic_annotation }
set unannotated -1
set partial -1
foreach line [split [string trim $annotation] "\n"] {
  puts "read_spef: $line"
  regexp {^Found ([0-9]+) unannotated drivers} $line -> unannotated
  regexp {^Found ([0-9]+) partially unannotated drivers} $line -> partial
}

# judge the comparison
set failures {}
if {[llength $over] > 0} {
  lappend failures "[llength $over] of [llength $nets] nets differ by more than $limit_percent%"
}
if {[llength $missing] > 0} {
  lappend failures "[llength $missing] of [llength $nets] nets are not in the netlist"
}
if {$unannotated != 0 || $partial != 0} {
  lappend failures "$unannotated unannotated and $partial partially unannotated drivers"
}
if {[llength $failures] > 0} {
  give_up [join $failures ", "]
}
puts "read_spef done: $compared nets within $limit_percent%"
