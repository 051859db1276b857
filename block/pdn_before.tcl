# Let the PDN connect the drivers' supplies

source [file join [file dirname [info script]] reduced_swing.tcl]

# global_connect skips a dont_touch instance (ODB-0383), which would leave the
# driver's VPWR, VGND, VPB and VNB unconnected. pdn_after.tcl restores it.
foreach inst [reduced_swing_drivers] {
  $inst setDoNotTouch 0
}
