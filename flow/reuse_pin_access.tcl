# detailed route reuses the access points that pin access stored in the
# database during global route (DETAILED_ROUTE_ARGS has -no_pin_access), so
# pin access runs once, not twice. A connected signal pin with no stored
# access point (a cell resized or added after it) makes it run again here.
set missing 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if { [$iterm getNet] != "NULL" && ([$iterm isInputSignal] || [$iterm isOutputSignal])
         && [llength [$iterm getPrefAccessPoints]] == 0 } {
      incr missing
    }
  }
}
if { $missing > 0 } {
  puts "reuse_pin_access: $missing connected pins have no stored access point, so pin access runs again"
  set ::env(DETAILED_ROUTE_ARGS) [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
} else {
  puts "reuse_pin_access: every connected pin has a stored access point"
}

# antenna repair after the first detailed route adds diode cells that have
# no access points, so every later detailed route runs pin access again
rename detailed_route reuse_pin_access_detailed_route
set reuse_pin_access_calls 0
proc detailed_route { args } {
  if { [incr ::reuse_pin_access_calls] > 1 } {
    set args [lsearch -all -inline -not -exact $args -no_pin_access]
  }
  uplevel 1 [list reuse_pin_access_detailed_route {*}$args]
}
