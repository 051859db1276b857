# Protect the drivers again once their supplies are connected

source [file join [file dirname [info script]] reduced_swing.tcl]

foreach inst [reduced_swing_drivers] {
  foreach pin {VPWR VGND VPB VNB} {
    set net [[$inst findITerm $pin] getNet]
    if { $net == "NULL" } {
      error "[$inst getName] $pin is not connected"
    }
  }
  $inst setDoNotTouch 1
}
