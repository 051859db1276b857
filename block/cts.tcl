# Leave the reduced-swing nets out of the clock tree

source [file join [file dirname [info script]] reduced_swing.tcl]

# CTS would buffer the driver's net, and a dont_touch net stops it (ODB-0372).
set skipped {}
foreach net [reduced_swing_nets] {
  lappend skipped [$net getName]
}
set_cts_config -skip_nets $skipped
puts "cts skips $skipped"
