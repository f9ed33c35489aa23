# hzw_seq, CLK at 16 MHz
set period 62.5
set io_delay [expr {$period * 0.2}]

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs into the analog blocks
set_output_delay -clock CLK -max $io_delay [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# asynchronous inputs
# Their input delay is 0, so the bound on the clear tree below counts from the pins.
set async_inputs [get_ports {EN RST_N}]
set_input_delay -clock CLK 0 $async_inputs

# EN and RST_N only reach the flops' asynchronous clear, and they have no phase relation to CLK.
# The release needs no removal check because every flop except enable_sync[0] keeps its reset
# value until enable_sync[1] rises, and enable_sync[0] is the synchroniser's first stage.
set_false_path -hold -from $async_inputs

# The recovery check is replaced by a bound on the clear tree, 10 ns from the pins to every flop,
# so that all flops leave reset well before enable_sync[1] can rise two edges later.
set_max_delay 10 -ignore_clock_latency -from $async_inputs
