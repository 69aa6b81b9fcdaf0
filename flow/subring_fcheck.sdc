current_design subring_fcheck

# CLOCKS
create_clock -name tck -period 20.0 [get_ports tck]
create_clock -name rclk -period 25.0 [get_ports rclk]

# The two clocks only meet in two-flop synchronisers, in the reset synchronisers' clears and
# in count, which is captured two tck cycles after it last moved.
set_clock_groups -asynchronous -group [get_clocks tck] -group [get_clocks rclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n start lim_lo[*] lim_hi[*]}]
set outputs [get_ports {count[*] done pass}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock tck -max 4.0 $inputs
set_input_delay -clock tck -min 1.0 $inputs
set_output_delay -clock tck -max 4.0 $outputs
set_output_delay -clock tck -min 0.0 $outputs
set_load 0.01 $outputs
