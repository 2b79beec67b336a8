# eliminate_dead_logic (floorplan.tcl) keeps one driver per multi-driver net and
# deletes the rest; protect the bus drivers and keepers. Undone in post_floorplan.tcl.
set tb_n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [regexp {^(tb_ebuf_|tb_einv_|tb_buskeep_|sg13g2_ebufn_|sg13g2_einvn_|sg13g2_sighold)} [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr tb_n
  }
}
puts "tally-bus: dont_touch on $tb_n bus driver/keeper instances"
