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

# Highest clock frequency: the shortest period at 50 % duty at which every
# flop-to-flop setup and every CLK pulse width still passes
proc passes { period } {
  global flops
  create_clock -name clock -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports CLK]
  set_propagated_clock [all_clocks]
  set setup [get_property [lindex [find_timing_paths -path_delay max -from $flops -to $flops] 0] slack]
  with_output_to_variable violators { report_check_types -min_pulse_width -violators }
  return [expr {$setup >= 0 && ![string match "*VIOLATED*" $violators]}]
}

set hold [get_property [lindex [find_timing_paths -path_delay min -from $flops -to $flops] 0] slack]
set fast 0.0
set slow [get_property [get_clocks clock] period]
if { ![passes $slow] } {
  puts "FAIL $corner: flop-to-flop paths fail at the SDC's own period of $slow ns"
  exit 1
}
while { $slow - $fast > 0.001 } {
  set middle [expr {($slow + $fast) / 2.0}]
  if { [passes $middle] } { set slow $middle } else { set fast $middle }
}
passes $slow
report_check_types -min_pulse_width -verbose -digits 3

# CLK pin slews, for the pulse-width check by hand in the tests
foreach cell [get_cells *] {
  if { [string match rcsff* [get_property $cell ref_name]] } {
    set pin [get_pins -of_objects $cell -filter "lib_pin_name == CLK"]
    puts [format "clk_slew %s fall %.4f rise %.4f" [get_full_name $pin] \
      [get_property $pin slew_max_fall] [get_property $pin slew_max_rise]]
  }
}
puts [format "%s: shortest period %.3f ns (%.0f MHz), worst flop-to-flop hold slack %.3f ns" \
  $corner $slow [expr {1000.0 / $slow}] $hold]
