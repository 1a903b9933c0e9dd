# Settings and stops of the sta/ checks

# an environment setting, or its fallback when unset or empty
proc setting {name fallback} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $fallback
}

# stop the run with a line that names the check
proc give_up {message} {
  puts "$::check_name: $message"
  exit 1
}
