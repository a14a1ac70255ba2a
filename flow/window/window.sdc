current_design window

# CLOCK
set period 50.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The microcontroller changes sdi, cs_n and rst_n on the falling edge of sclk and samples sdo
# on the rising one (mode 0), so inputs count from the falling edge.
set inputs [get_ports {rst_n cs_n sdi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock sclk -clock_fall -max 10.0 $inputs
set_input_delay -clock sclk -clock_fall -min 2.0 $inputs
set_load 0.02 [get_ports sdo]
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min -2.0 [get_ports sdo]

# The enables drive the TIAs' steering inverters, which no clock samples.
set_load 0.01 [get_ports {en[*]}]
