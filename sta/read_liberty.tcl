# imtau Liberty read check

if {[info exists ::env(IMTAU_LIB)] && $::env(IMTAU_LIB) ne ""} {
  set liberty $::env(IMTAU_LIB)
} else {
  set liberty build/lib/imtau_tt.lib
}

# read the library
puts "read_liberty: reading $liberty"
read_liberty $liberty
foreach library [get_libs *] {
  puts "read_liberty: library [get_name $library]"
}

# list the cells
set cells [get_lib_cells -quiet */*]
foreach cell $cells {
  set pins {}
  foreach pin [get_lib_pins -quiet [get_full_name $cell]/*] {
    set function [$pin function]
    if {$function eq ""} {
      lappend pins [get_name $pin]
    } else {
      lappend pins "[get_name $pin]=$function"
    }
  }
  # get_timing_edges returns one list per object, so flatten it before counting
  set edges [llength [concat {*}[get_timing_edges -of_objects $cell]]]
  puts [format "read_liberty: %-16s area %8.4f  timing edges %2d  pins %s" \
          [get_name $cell] [get_property $cell area] $edges [join $pins " "]]
}

# refuse an empty library
if {[llength $cells] == 0} {
  puts "read_liberty: no cells in $liberty"
  exit 1
}
puts "read_liberty done: [llength $cells] cells"
