# self-timed delays: no resizing, buffer removal or replacement
proc thrumel_keep_delays {keep} {
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match sg13g2_dlygate4sd* [[$inst getMaster] getName]]} {
      $inst setDoNotTouch $keep
    }
  }
}
thrumel_keep_delays 1
