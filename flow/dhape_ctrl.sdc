current_design dhape_ctrl

# WORD CLOCK
set clk_period 1000
create_clock -name word_clock -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 20 [get_clocks word_clock]
set_clock_uncertainty -hold 10 [get_clocks word_clock]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# PORT GROUPS
set register_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set register_out [get_ports {prdata[*]}]
set receiver_in  [get_ports {rx_word[*] rx_valid rx_margin[*] margin_valid}]
set replica_in   [get_ports {cmp_out}]
set analog_out   [get_ports {word[*] cmp_clk cal_en cal_leg cal_swap cal_pu[*] cal_pd[*] ps[*] pu[*] pd[*] w0e[*] w1e[*] w2e[*] lane_en}]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers, so the flow sources this file again once the
# tree is built and the neighbours' clocks are taken as balanced to ours.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival word_clock]

set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] [concat $register_in $receiver_in]
set_input_delay  {*}$outside -min 0 [concat $register_in $receiver_in]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $register_out
set_output_delay {*}$outside -min 0 $register_out

set_input_delay  {*}$outside -max [expr {0.3 * $clk_period}] $replica_in
set_input_delay  {*}$outside -min 0 $replica_in
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $analog_out
set_output_delay {*}$outside -min 0 $analog_out

# COMPARATOR DECISION
# cmp_out is read only on the edge that lowers cmp_clk, CMP_DIV / 2 word clocks after the edge that raised it,
# and the StrongARM holds it while cmp_clk is high, so its paths get that many cycles.
set half [expr {$::env(DHAPE_CMP_DIV) / 2}]
set_multicycle_path -setup $half -from $replica_in
set_multicycle_path -hold [expr {$half - 1}] -from $replica_in

# BACK-CHANNEL LINE
# bc_in is asynchronous to the word clock and meets only the first of two synchronising flops, so it is not timed.
set_false_path -from [get_ports bc_in]

# ASYNCHRONOUS RESET
# rst_n clears the release synchroniser at any time, so it keeps a one-period bound and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
