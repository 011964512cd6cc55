#------------------------------------------------------------------------------
# constraint.sdc   Timing constraints of gl_cal for the stock flow
#------------------------------------------------------------------------------

# Clock
create_clock -name clk -period 1.0 [get_ports clk]

# Derates, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Receiver decision
# cmp is rx_out, launched by clk falling and captured by cmp_n on the next falling edge. Its worst
# arrival on the extracted receiver is 233.4 ps (clk falling to rx_out at 50 %, ss_hot), so 0.30 ns
# is used late. No fast-corner arrival is measured, so the hold check assumes cmp can move at the edge.
set_input_delay {*}$outside -clock_fall -max 0.30 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.00 [get_ports cmp]

# Static and synchronised inputs
set_input_delay {*}$outside 0.20 [get_ports {en cal_en trim_in[*]}]

# Reset
# rst_n is released while en is low. The state then stays in SLEEP and every output keeps its reset
# value whichever edge each register meets first, so the release is bounded in delay (1 ns, port to
# pin with recovery) rather than timed to an edge of the tree, and removal is not checked.
set_input_delay -clock clk 0.00 [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs
set_output_delay {*}$outside 0.20 [all_outputs]
