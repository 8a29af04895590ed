# Trim search constraints

current_design trim_sar

# Trim clock, 100 kHz
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]

# Tester drive and shifter load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester inputs and shifter outputs, a fifth of the period each
set tester_inputs [get_ports {rst_n trim_en code_in[*]}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $tester_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# The flag comes from the analog domain with no relation to clk and only
# reaches the first synchroniser stage. Bound its wire to 100 ns and drop its
# hold check. The zero input delay only gives it a clock, so that every
# endpoint is constrained.
set_input_delay 0 -clock clk [get_ports flag]
set_max_delay 100 -from [get_ports flag]
set_false_path -hold -from [get_ports flag]

# Derate cells and nets by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
