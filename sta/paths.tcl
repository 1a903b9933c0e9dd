# imtau path reports on the SDF

# paths kept per group and edge
set path_limit 5

set check_name paths
source sta/common.tcl

proc fail {message} {
  puts "paths: failed: $message"
  lappend ::failures $message
}

# OpenSTA's with_output_to_variable runs its body in a frame of its own and
# drops any error, so reports are captured here instead. Captured warnings are
# printed again without the prefix so that paths.sh counts them.
proc capture {command} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $command} result]
  set text [sta::redirect_string_end]
  foreach line [split $text "\n"] {
    if {[regexp {^(Warning|Error)} $line]} {
      puts $line
    }
  }
  if {$status != 0} {
    give_up "[lindex $command 0] failed: $result"
  }
  return $text
}

proc write_text {file text} {
  set channel [open $file w]
  puts -nonewline $channel $text
  close $channel
}

# OpenSTA's SDF reader keeps the escape before a divider or bus bracket and
# drops it before any other character, so names are unescaped the same way.
proc network_name {name} {
  regsub -all {\\([^/\[\]\\])} $name {\1} name
  return $name
}

# find the cell block that holds a position
proc cell_at {starts position} {
  set found -1
  foreach start $starts {
    if {$start > $position} {
      break
    }
    incr found
  }
  return $found
}

# take the max value of a delay group
proc max_value {group} {
  set fields [split $group :]
  if {[llength $fields] == 1} {
    set value [string trim [lindex $fields 0]]
  } elseif {[llength $fields] == 3} {
    set value [string trim [lindex $fields 2]]
  } else {
    return ""
  }
  if {![string is double -strict $value]} {
    return ""
  }
  set decimals 0
  if {[regexp {\.([0-9]+)} $value -> digits]} {
    set decimals [string length $digits]
  }
  return [list $value $decimals]
}

# read rise and fall from the delay groups
proc rise_fall {delays} {
  set groups {}
  foreach {whole group} [regexp -all -inline {\(([^()]*)\)} $delays] {
    lappend groups $group
  }
  if {[llength $groups] == 0} {
    return ""
  }
  if {[llength $groups] == 1} {
    lappend groups [lindex $groups 0]
  }
  set rise [max_value [lindex $groups 0]]
  set fall [max_value [lindex $groups 1]]
  if {$rise eq "" || $fall eq ""} {
    return ""
  }
  return [list $rise $fall]
}

# turn an SDF condition into OpenSTA literals (B, !B)
proc condition_literals {condition} {
  set literals {}
  foreach term [split [string map {&& \x01 & \x01} $condition] \x01] {
    set term [string trim [string map {( "" ) ""} $term]]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'[bB]([01])$} $term -> port value]} {
      lappend literals [expr {$value ? $port : "!$port"}]
    } elseif {[regexp {^([!~]?)\s*([A-Za-z_][A-Za-z0-9_]*)$} $term -> negation port]} {
      lappend literals [expr {$negation eq "" ? $port : "!$port"}]
    } else {
      return ""
    }
  }
  return [lsort $literals]
}

# list edges in report_dcalc order
proc edges_between {from_pin to_pin} {
  set found {}
  foreach from_vertex [$from_pin vertices] {
    foreach to_vertex [$to_pin vertices] {
      set iterator [$from_vertex out_edge_iterator]
      while {[$iterator has_next]} {
        set edge [$iterator next]
        if {[$edge to] == $to_vertex} {
          lappend found $edge
        }
      }
      $iterator finish
    }
  }
  return $found
}

proc find_pin_or_fail {name what} {
  set pin [sta::find_pin $name]
  if {$pin eq "NULL"} {
    fail "$what: OpenSTA has no pin or port $name"
  }
  return $pin
}

# compare one arc in ns
proc compare_arc {label sdf_value decimals scale_ns reported_text} {
  global user_ns
  set expected [expr {$sdf_value * $scale_ns}]
  set reported [expr {$reported_text * $user_ns}]

  # The limit is half the last written digit. A value written to more
  # decimals than the 6 that the report shows is held to the report's rounding.
  set limit [expr {max(0.5 * pow(10, -$decimals) * $scale_ns, 0.5e-6 * $user_ns)}]
  set difference [expr {abs($reported - $expected)}]
  set verdict [expr {$difference <= $limit ? "agrees" : "differs"}]
  puts [format "paths:   %-16s SDF %.6f ns  OpenSTA %.6f ns  limit %.7f ns  %s" \
          $label $expected $reported $limit $verdict]
  return [expr {$difference <= $limit}]
}

set liberty [setting IMTAU_LIB build/lib/imtau_tt.lib]
set netlist [setting IMTAU_NETLIST build/synth/imtau_test.v]
set sdf [setting IMTAU_SDF build/sdf/tt/imtau_test.sdf]
set sdc [setting IMTAU_SDC build/sdf/imtau_test.sdc]
set top [setting IMTAU_TOP imtau_test]
set corner [setting IMTAU_CORNER tt]
set out_dir [setting IMTAU_PATHS_DIR build/sta/paths_$corner]
set groups [setting IMTAU_GROUPS {adder adder_* mux mux_*}]
set failures {}

# check the output groups
if {[catch {llength $groups} group_fields] || $group_fields == 0 || $group_fields % 2 != 0} {
  give_up "IMTAU_GROUPS must hold pairs of group name and port pattern, not '$groups'"
}
foreach {group pattern} $groups {
  if {![regexp {^[A-Za-z0-9_]+$} $group]} {
    give_up "group name '$group' must be letters, digits and underscores"
  }
}

# check the constraints
puts "paths: reading $sdc"
if {[catch {open $sdc r} channel]} {
  give_up "cannot read the constraints $sdc"
}
set transition ""
set load ""
set line_number 0
while {[gets $channel line] >= 0} {
  incr line_number
  set text [string trim $line]
  if {$text eq "" || [string index $text 0] eq "#"} {
    continue
  }
  set where "$sdc:$line_number"
  if {[regexp {^set_input_transition\s+(\S+)\s+\[all_inputs\]$} $text -> value]
      && [string is double -strict $value] && $transition eq ""} {
    set transition $value
  } elseif {[regexp {^set_load\s+(\S+)\s+\[all_outputs\]$} $text -> value]
            && [string is double -strict $value] && $load eq ""} {
    set load $value
  } else {
    close $channel
    give_up "$where: unexpected line '$text'"
  }
}
close $channel
if {$transition eq "" || $load eq ""} {
  give_up "$sdc must set both the input transition and the output load"
}
puts "paths: input transition $transition, output load $load"

# read the SDF text
puts "paths: reading $sdf"
if {[catch {open $sdf r} channel]} {
  give_up "cannot read the SDF $sdf"
}
set sdf_text [read $channel]
close $channel
set unit_ns {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6}
if {![regexp {\(TIMESCALE\s+([0-9.]+)\s*(s|ms|us|ns|ps|fs)\s*\)} $sdf_text -> scale_number scale_unit]
    || ![string is double -strict $scale_number]} {
  give_up "no readable TIMESCALE in $sdf"
}
set scale_ns [expr {$scale_number * [dict get $unit_ns $scale_unit]}]
puts "paths: SDF timescale $scale_number$scale_unit"

# list the cell blocks
set cell_starts {}
foreach range [regexp -all -indices -inline {\(CELL\s} $sdf_text] {
  lappend cell_starts [lindex $range 0]
}
set cell_instances {}
foreach start $cell_starts end [concat [lrange $cell_starts 1 end] [string length $sdf_text]] {
  set block [string range $sdf_text $start [expr {$end - 1}]]
  if {[regexp {\(INSTANCE([^()]*)\)} $block -> instance]} {
    lappend cell_instances [string trim $instance]
  } else {
    lappend cell_instances ""
  }
}

# load the design
puts "paths: reading $liberty"
read_liberty $liberty
puts "paths: reading $netlist (top $top)"
read_verilog $netlist
link_design $top
read_sdc $sdc
read_sdf $sdf
set scene [sta::cmd_scene]
set user_ns [expr {[sta::unit_scale time] * 1e9}]

# count the annotated arcs
set annotation [capture {report_annotated_delay}]
set rows [dict create]
set total ""
set line_number 0
foreach line [split $annotation "\n"] {
  incr line_number
  if {[string trim $line] ne ""} {
    puts "paths: $line"
  }
  if {[string trim $line] eq "" || [regexp {^\s*-+\s*$} $line]
      || [regexp {^\s*Not\s*$} $line] || [regexp {^Delay type\s+Total\s+Annotated\s+Annotated\s*$} $line]} {
    continue
  }
  if {[regexp {^(\S.*\S)\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)\s*$} $line -> name all annotated missing]} {
    dict set rows $name [list $all $annotated $missing]
  } elseif {[regexp {^\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)\s*$} $line -> all annotated missing]} {
    set total [list $all $annotated $missing]
  } else {
    fail "report_annotated_delay line $line_number cannot be read: '$line'"
  }
}

# judge the counts
foreach name {"cell arcs" "internal net arcs" "net arcs from primary inputs" "net arcs to primary outputs"} {
  if {![dict exists $rows $name]} {
    fail "report_annotated_delay has no row for $name"
  }
}
if {$total eq ""} {
  fail "report_annotated_delay has no total"
} else {
  dict set rows total $total
}
set sums {0 0 0}
dict for {name counts} $rows {
  lassign $counts all annotated missing
  if {$annotated + $missing != $all} {
    fail "$name: $annotated annotated and $missing not annotated do not add up to $all"
  }
  if {$name ne "total"} {
    if {$missing != 0} {
      fail "$name: $missing of $all not annotated"
    }
    set sums [lmap sum $sums count $counts {expr {$sum + $count}}]
  }
}
if {$total ne "" && $sums ne $total} {
  fail "the rows add up to [join $sums /], the total is [join $total /]"
}
if {[dict exists $rows "cell arcs"] && [lindex [dict get $rows "cell arcs"] 1] == 0} {
  fail "no cell arc is annotated"
}
if {$total ne "" && [lindex $total 2] != 0} {
  set unannotated [capture {report_annotated_delay -report_unannotated -max_lines 20}]
  set listing [string first "Unannotated Arcs" $unannotated]
  foreach line [split [string range $unannotated $listing end] "\n"] {
    if {$listing >= 0 && [string trim $line] ne ""} {
      puts "paths: $line"
    }
  }
}

# read back the first conditional IOPATH
set cond_at [regexp -inline -indices {\(COND\s} $sdf_text]
if {$cond_at eq ""} {
  fail "$sdf has no COND IOPATH"
} else {
  set cond_start [lindex $cond_at 0 0]
  set iopath_at [regexp -inline -indices -start $cond_start {\(IOPATH\s} $sdf_text]
  set iopath_pattern {\A\(IOPATH\s+(\((posedge|negedge)\s+([^()\s]+)\s*\)|[^()\s]+)\s+([^()\s]+)\s*((?:\([^()]*\)\s*)+)\)}
  set cell [cell_at $cell_starts $cond_start]
  if {$iopath_at eq "" || $cell < 0
      || ![regexp -start [lindex $iopath_at 0 0] $iopath_pattern $sdf_text \
             -> from_spec from_edge edge_port to_port delays]} {
    fail "the first COND IOPATH of $sdf cannot be read"
  } else {
    set condition [string trim [string range $sdf_text [expr {$cond_start + 5}] [expr {[lindex $iopath_at 0 0] - 1}]]]
    set instance [network_name [lindex $cell_instances $cell]]
    set from_port [expr {$from_edge eq "" ? $from_spec : $edge_port}]
    set values [rise_fall $delays]
    set literals [condition_literals $condition]
    set label "$instance $from_spec -> $to_port under $condition"
    puts "paths: read-back of $label"
    if {$values eq ""} {
      fail "the delays of $label cannot be read"
    } elseif {$literals eq ""} {
      fail "the condition of $label cannot be read"
    } else {
      set from_pin [find_pin_or_fail "$instance/$from_port" "COND IOPATH"]
      set to_pin [find_pin_or_fail "$instance/$to_port" "COND IOPATH"]
      if {$from_pin ne "NULL" && $to_pin ne "NULL"} {
        set cell_edges {}
        foreach edge [edges_between $from_pin $to_pin] {
          if {[$edge role] ne "wire"} {
            lappend cell_edges $edge
          }
        }
        # report_dcalc prints no condition, so the arc set is picked by its
        # Liberty when and found at the same place in the report.
        set chosen -1
        set index 0
        foreach edge $cell_edges {
          if {[lsort [split [$edge cond] "*&"]] eq $literals} {
            set chosen $index
          }
          incr index
        }
        set report [capture {report_dcalc -from $from_pin -to $to_pin -digits 6}]

        # split the report into its arc sets
        set blocks {}
        foreach line [split $report "\n"] {
          if {[string match "Library: *" $line]} {
            lappend blocks ""
          }
          if {[llength $blocks] > 0} {
            lset blocks end "[lindex $blocks end]$line\n"
          }
        }
        if {$chosen < 0} {
          fail "no arc set of $instance $from_port -> $to_port has the condition [join $literals *]"
        } elseif {[llength $blocks] != [llength $cell_edges]} {
          fail "report_dcalc shows [llength $blocks] arc sets of $instance $from_port -> $to_port, OpenSTA has [llength $cell_edges]"
        } else {
          set compared 0
          set agreed 0
          set arc ""
          foreach line [split [lindex $blocks $chosen] "\n"] {
            if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> - arc_from - arc_to]} {
              set arc $line
              continue
            }
            if {$arc eq "" || ![regexp {^Annotated value = (\S+)$} $line -> reported]} {
              continue
            }
            set wanted [expr {$from_edge eq "posedge" ? "^" : $from_edge eq "negedge" ? "v" : $arc_from}]
            if {$arc_from eq $wanted} {
              lassign [lindex $values [expr {$arc_to eq "^" ? 0 : 1}]] value decimals
              incr compared
              incr agreed [compare_arc $arc $value $decimals $scale_ns $reported]
            }
            set arc ""
          }
          if {$compared == 0} {
            fail "report_dcalc shows no annotated value for $label"
          } elseif {$agreed != $compared} {
            fail "OpenSTA's annotated delay differs from the SDF on [expr {$compared - $agreed}] of $compared arcs of $label"
          }
        }
      }
    }
  }
}

# read back the first INTERCONNECT
set wire_at [regexp -inline -indices {\(INTERCONNECT\s} $sdf_text]
set wire_pattern {\A\(INTERCONNECT\s+([^()\s]+)\s+([^()\s]+)\s*((?:\([^()]*\)\s*)+)\)}
if {$wire_at eq ""} {
  fail "$sdf has no INTERCONNECT"
} elseif {![regexp -start [lindex $wire_at 0 0] $wire_pattern $sdf_text -> driver sink delays]
          || [set values [rise_fall $delays]] eq ""} {
  fail "the first INTERCONNECT of $sdf cannot be read"
} else {
  set cell [cell_at $cell_starts [lindex $wire_at 0 0]]
  set prefix [network_name [lindex $cell_instances $cell]]
  if {$prefix ne ""} {
    set prefix "$prefix/"
  }
  set driver_name $prefix[network_name $driver]
  set sink_name $prefix[network_name $sink]
  puts "paths: read-back of INTERCONNECT $driver_name -> $sink_name"
  set driver_pin [find_pin_or_fail $driver_name INTERCONNECT]
  set sink_pin [find_pin_or_fail $sink_name INTERCONNECT]
  if {$driver_pin ne "NULL" && $sink_pin ne "NULL"} {

    # Wire edges are left out of report_dcalc, so their values are read the way it reads cell arcs.
    set compared 0
    set agreed 0
    foreach edge [edges_between $driver_pin $sink_pin] {
      if {[$edge role] ne "wire"} {
        continue
      }
      foreach arc [$edge timing_arcs] {
        set arc_to [$arc to_edge]
        set label "[$arc from_edge] -> $arc_to"
        incr compared
        if {![$edge delay_annotated $arc $scene max]} {
          puts "paths:   $label not annotated"
          continue
        }
        set reported [sta::format_time [$edge arc_delay $arc $scene max] 6]
        lassign [lindex $values [expr {$arc_to eq "^" ? 0 : 1}]] value decimals
        incr agreed [compare_arc $label $value $decimals $scale_ns $reported]
      }
    }
    if {$compared == 0} {
      fail "OpenSTA has no wire from $driver_name to $sink_name"
    } elseif {$agreed != $compared} {
      fail "OpenSTA's annotated delay differs from the SDF on [expr {$compared - $agreed}] of $compared arcs of the wire $driver_name -> $sink_name"
    }
  }
}

# report the paths of each group
file mkdir $out_dir
foreach {group pattern} $groups {
  foreach edge {rise fall} {
    foreach suffix {json txt edges} {
      file delete [file join $out_dir ${group}_$edge.$suffix]
    }
  }
}
puts [format "paths: %-8s %-5s %5s %10s  %s" group edge paths "worst ps" "startpoint -> endpoint"]
set total_paths 0
foreach {group pattern} $groups {

  # A pattern such as adder_* also matches inputs, so only outputs are kept.
  set ports [get_ports -quiet -filter "direction == output" $pattern]
  if {[llength $ports] == 0} {
    fail "group $group: no output port matches $pattern"
    continue
  }
  foreach edge {rise fall} {
    set stem [file join $out_dir ${group}_$edge]
    set json [capture {report_checks -unconstrained -${edge}_to $ports -group_path_count $path_limit \
                         -endpoint_path_count $path_limit -unique_paths_to_endpoint -format json}]
    write_text $stem.json $json
    set text [capture {report_checks -unconstrained -${edge}_to $ports -group_path_count $path_limit \
                         -endpoint_path_count $path_limit -unique_paths_to_endpoint \
                         -format full -fields {slew cap input_pin} -digits 4}]
    write_text $stem.txt $text

    # read the text report
    set starts {}
    set ends {}
    set arrivals {}
    set points {}
    set last_edges {}
    set state outside
    set line_number 0
    foreach line [split $text "\n"] {
      incr line_number
      if {[regexp {^Startpoint: (\S+)} $line -> name]} {
        lappend starts $name
        lappend last_edges ""
        set state head
      } elseif {[regexp {^Endpoint: (\S+)} $line -> name] && $state eq "head"} {
        lappend ends $name
      } elseif {[string trim $line] eq "" || [regexp {^(Path Group|Path Type): } $line]
                || [regexp {Description$} $line] || $line eq "No paths found."
                || $line eq "(Path is unconstrained)"} {
        continue
      } elseif {[regexp {^-+$} $line]} {
        set state [expr {$state eq "head" ? "points" : "outside"}]
      } elseif {$state eq "points" && [regexp {^[-0-9. ]+[\^v] input external delay$} $line]} {
        continue
      } elseif {$state eq "points" && [regexp {^\s*(?:-?[0-9.]+\s+)*([\^v])\s+(\S+)\s+\([^()]*\)$} $line -> sign pin]} {
        lappend points "[llength $starts] $pin [expr {$sign eq "^" ? "rise" : "fall"}]"
        lset last_edges end $sign
      } elseif {$state eq "points" && [regexp {^\s*(-?[0-9.]+)\s+data arrival time$} $line -> arrival]} {
        lappend arrivals $arrival
      } else {
        fail "$stem.txt line $line_number cannot be read: '$line'"
      }
    }
    write_text $stem.edges [join [concat $points {{}}] "\n"]

    # check the report against the JSON
    set count [llength $starts]
    set json_starts {}
    foreach {whole name} [regexp -all -inline {"startpoint": "([^"]*)"} $json] {
      lappend json_starts $name
    }
    set json_ends {}
    foreach {whole name} [regexp -all -inline {"endpoint": "([^"]*)"} $json] {
      lappend json_ends $name
    }
    set where "group $group $edge"
    if {[string first "\{\"checks\": \[" [string trim $json]] != 0} {
      fail "$where: $stem.json does not hold a list of checks"
    }
    if {[llength $json_starts] != $count} {
      fail "$where: the JSON has [llength $json_starts] paths, the text $count"
    } elseif {$json_starts ne $starts || $json_ends ne $ends} {
      fail "$where: the JSON and the text name other startpoints or endpoints"
    }
    if {[llength $ends] != $count || [llength $arrivals] != $count} {
      fail "$where: $count startpoints, [llength $ends] endpoints and [llength $arrivals] arrivals"
      continue
    }
    if {$count < 1 || $count > $path_limit} {
      fail "$where: $count paths, expected 1 to $path_limit"
      continue
    }
    set sign [expr {$edge eq "rise" ? "^" : "v"}]
    if {[lsearch -exact -not $last_edges $sign] >= 0} {
      fail "$where: a path does not end on a $edge"
    }

    # summarise the worst path
    set worst 0
    for {set i 1} {$i < $count} {incr i} {
      if {[lindex $arrivals $i] > [lindex $arrivals $worst]} {
        set worst $i
      }
    }
    puts [format "paths: %-8s %-5s %5d %10.1f  %s -> %s" $group $edge $count \
            [expr {[lindex $arrivals $worst] * $user_ns * 1000.0}] [lindex $starts $worst] [lindex $ends $worst]]
    incr total_paths $count
  }
}

# judge the run
if {[llength $failures] > 0} {
  give_up "[llength $failures] checks failed, the first: [lindex $failures 0]"
}
puts "paths done: $total_paths paths in [expr {[llength $groups] / 2}] groups"
