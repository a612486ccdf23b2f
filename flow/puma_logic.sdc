# Constraints of the SAR logic

current_design puma_logic

set period 9.625
create_clock -name clk -period $period [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator's decision arrives at most 7.8 ns into a tick. Its latch holds
# cmp while the strobe is low, so cmp cannot move before the falling edge.
set_input_delay {*}$outside -max 7.8 [get_ports cmp]
set_input_delay {*}$outside -min [expr {$period / 2}] [get_ports cmp]

# rst_n, sync and test come from the chip's own logic, settled within a
# quarter period of the rising edge. rst_n also reaches the falling-edge flops.
set slow_inputs [get_ports {rst_n sync test}]
set_input_delay {*}$outside -max [expr {$period / 4}] $slow_inputs
set_input_delay {*}$outside -min 0 $slow_inputs

# Controls and code leave within 0.45 ns of their clock edge
set budget [expr {$period - 0.45}]
set rising [get_ports {inj_test dac_top dac_park dac_bit[*] code[*] valid}]
set falling [get_ports {inj_pre}]
set both_edges [get_ports {csa_rst dac_trk cmp_strobe}]

set_output_delay {*}$outside -max $budget $rising
set_output_delay {*}$outside -min 0 $rising
set_output_delay {*}$outside -clock_fall -max $budget $falling
set_output_delay {*}$outside -clock_fall -min 0 $falling
set_output_delay {*}$outside -max $budget $both_edges
set_output_delay {*}$outside -min 0 $both_edges
set_output_delay {*}$outside -clock_fall -add_delay -max $budget $both_edges
set_output_delay {*}$outside -clock_fall -add_delay -min 0 $both_edges

# csa_rst, dac_trk and cmp_strobe change on both edges, each change from its
# own edge's flop or clock phase, so only the same edge is a real budget.
set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks clk] -through $both_edges
set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks clk] -through $both_edges

# The falling-edge flops and strobe_window change only while their gate holds
# the port on its clk input, so their paths to the ports never move them
set_false_path -from [get_cells {reset_fall* track_fall* strobe_window*}] \
  -to [get_ports {csa_rst dac_trk cmp_strobe}]

# These three ports take their falling-edge change straight from clk through
# a gate or two, ahead of the clock tree. Nothing samples them on the
# registers' clock, so they have no hold requirement.
set_false_path -hold -to $both_edges
