# Timing of the routed readout block at one corner

set corner $::env(CORNER)
set results $::env(RESULTS)
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__${corner}.lib

foreach file [list $kit lib/hapuf__${corner}.lib $results/6_final.v $results/6_final.sdc $results/6_final.spef] {
  if { ![file exists $file] } {
    puts "FAIL $corner: no $file"
    exit 1
  }
}

read_liberty $kit
read_liberty lib/hapuf__${corner}.lib
read_verilog $results/6_final.v
link_design puf_readout
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Flop to flop only, because the ports carry 20 % of the period each way
set flops [all_registers]
report_checks -path_delay max -from $flops -to $flops -format full_clock_expanded -digits 3
report_checks -path_delay min -from $flops -to $flops -format full_clock_expanded -digits 3
report_check_types -min_pulse_width -verbose -digits 3

set period [get_property [get_clocks clock] period]
set setup [get_property [lindex [find_timing_paths -path_delay max -from $flops -to $flops] 0] slack]
set hold [get_property [lindex [find_timing_paths -path_delay min -from $flops -to $flops] 0] slack]
set minimum [expr {$period - $setup}]
puts [format "%s: flop-to-flop period %.3f ns (%.0f MHz), worst hold slack %.3f ns" \
  $corner $minimum [expr {1000.0 / $minimum}] $hold]
report_clock_min_period
