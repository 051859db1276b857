# Drivers and nets of the reduced-swing clock

proc reduced_swing_drivers {} {
  set drivers {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [string match rcdrv_* [[$inst getMaster] getName]] } {
      lappend drivers $inst
    }
  }
  if { [llength $drivers] == 0 } {
    error "no rcdrv instance in the design"
  }
  return $drivers
}

proc reduced_swing_nets {} {
  set nets {}
  foreach inst [reduced_swing_drivers] {
    set net [[$inst findITerm X] getNet]
    if { $net == "NULL" } {
      error "[$inst getName] has no net on X"
    }
    lappend nets $net
  }
  return $nets
}
