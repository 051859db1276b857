current_design puf_readout

# CLK is the full-swing port in front of rcdrv_a1_4, so the clock reaches the
# flops through the driver's arc.
set clock_period 10.0
set io_fraction 0.2

create_clock -name clock -period $clock_period [get_ports CLK]

set_input_delay [expr {$clock_period * $io_fraction}] -clock clock [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clock [all_outputs]
