# Lift the floorplan-only dont_touch (placement's resizer fails with RSZ-3006 otherwise).
set tb_n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    incr tb_n
  }
}
puts "tally-bus: dont_touch lifted from $tb_n instances"
