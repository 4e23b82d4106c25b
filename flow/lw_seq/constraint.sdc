# lw_seq: one clock, the macro's CLK, with the system's registers and the macro on it
source /opt/signoff/sdc.tcl

create_clock -name clk -period 20 -waveform {0 10} [get_ports clk]

set system_inputs [get_ports {rst_n sleep_req ret_req req_valid req_we req_addr[*] req_wdata[*]}]
set system_outputs [get_ports {req_ready rsp_valid rsp_rdata[*]}]
set macro_inputs [get_ports {SLEEP RET EN WE A[*] D[*]}]
set macro_outputs [get_ports {Q[*]}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $system_inputs $macro_outputs]
set_load 0.01 [concat $system_outputs $macro_inputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# System side
# The system's registers sit on the same tree as ours, so these budgets count from its mean arrival.
set outside [at_mean_arrival clk]
# Inputs leave the system's registers at clk rising with 6 ns of logic at most and no logic at least.
set_input_delay {*}$outside -max 6.0 $system_inputs
set_input_delay {*}$outside -min 0.1 $system_inputs
# Outputs get 6 ns of the system's logic and setup, and the system's registers hold for 0.1 ns.
set_output_delay {*}$outside -max 6.0 $system_outputs
set_output_delay {*}$outside -min -0.1 $system_outputs

# Macro side
# The macro's CLK is the port clk itself, ahead of our tree, so these budgets count from the port.
# A, WE, EN, D, SLEEP and RET must settle within 2 ns after clk falling and must not move before 2 ns
# ahead of it, as in the macro's own benches, which change them at CLK falling.
set_output_delay -clock clk -max 8.0 $macro_inputs
set_output_delay -clock clk -min -8.0 $macro_inputs
# Q settles within the read access time, 8 ns at most after clk rising at ss_cold, the slowest
# corner. Q can move again once WLEN opens the Q latch after the next clk rising edge, so the
# earliest change is the control's CLK to WLEN delay at the fastest point (ff, 1.32 V, -40 C),
# 0.773 ns as t_ctrl_ns of `MODEL_ACCESS_BLOCKS_ONLY=1 signoff sim signoff/lazywake.toml
# model_access --corner ff_hot --at temp=-40` at commit ffa2046.
set_input_delay -clock clk -max 8.0 $macro_outputs
set_input_delay -clock clk -min 0.77 $macro_outputs
