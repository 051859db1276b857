# Keep the reduced-swing drivers and their nets

source [file join [file dirname [info script]] reduced_swing.tcl]

# The Liberty function of rcdrv is a plain buffer, so remove_buffers and the
# repair steps would delete it or buffer its net with kit cells.
foreach inst [reduced_swing_drivers] {
  $inst setDoNotTouch 1
  puts "dont_touch [$inst getName] ([[$inst getMaster] getName])"
}
foreach net [reduced_swing_nets] {
  $net setDoNotTouch 1
  puts "dont_touch net [$net getName]"
}
