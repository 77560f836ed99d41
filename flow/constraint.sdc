# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the sinc3 decimator
# ------------------------------------------------------------------------------

set period 195.3125

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DOUT leaves the modulator's flip-flop on the falling edge of the same clock
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 1.0  [get_ports bit_in]

# rst_n reaches only the synchroniser's asynchronous clears
set_input_delay -clock clk [expr 0.2 * $period] [get_ports rst_n]

set_output_delay -clock clk [expr 0.2 * $period] [get_ports {data[*] valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
