# Detailed routing reuses the access points that global routing's pin_access stored in
# 5_1_grt.odb instead of computing them again (detailed_route -no_pin_access): measured,
# the routed DEF is byte-identical and the route stage 3.5 min shorter on 2 cores. First
# call only: a later one (after post-route antenna repair adds diodes) runs its own.
rename detailed_route tb_detailed_route
proc detailed_route { args } {
  if { [incr ::tb_detailed_route_calls] == 1 } {
    lappend args -no_pin_access
  }
  uplevel 1 [list tb_detailed_route {*}$args]
}
