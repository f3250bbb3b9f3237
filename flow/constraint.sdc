# hake_ctrl beside the channel, on the channel's 1 MHz clock

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# The bench clock has 2 ns edges, which is 1.2 ns between 20 and 80 %.
set_input_transition 1.2 [get_ports clk]

set mcu_inputs [get_ports {rst_n start n_cycles[*]}]
set mcu_outputs [get_ports {ones[*] cal_done conv_done}]

# drivers, loads and slew
# BIT comes from a 2/1 um inverter, close to inv_2. Every output is loaded
# with one input inverter of the channel (0.84/0.42 um at L = 0.15), which
# takes 1.56 to 1.66 fF of gate charge over a full swing at tt, ss and ff.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports bit_in]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $mcu_inputs
set_load 0.0017 [all_outputs]
set_max_transition 1.5 [current_design]

# BIT from the comparator
# The strobe follows the rising edge by a few gates and the slowest decision
# seen took 21 ns, so BIT is settled 30 ns after the edge. It next moves when
# the set latch forces a one as phase 2 starts, at least the 10 ns non-overlap
# gap after the falling edge on which the controller samples it.
set_input_delay -clock clk -max 30.0 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 10.0 -add_delay [get_ports bit_in]

# INTRST into the phase generator
# The reset timing bench covers INTRST arriving 0 to 5 ns after the rising
# edge, so the output delay keeps it within that window.
set_output_delay -clock clk -max [expr {$period - 5.0}] [get_ports int_rst]
set_output_delay -clock clk -min 0.0 [get_ports int_rst]

# CODE into the array
# The code moves on the falling edge in a reset cycle. It must be settled
# 200 ns before phase 1, which is over eight time constants of the array's
# plates (24 ns at 2.8 pF).
set_output_delay -clock clk -max 200.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# microcontroller side, a fifth of the period each way
set_input_delay -clock clk -max 200.0 $mcu_inputs
set_input_delay -clock clk -min 0.0 $mcu_inputs
set_output_delay -clock clk -max 200.0 $mcu_outputs
set_output_delay -clock clk -min 0.0 $mcu_outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
