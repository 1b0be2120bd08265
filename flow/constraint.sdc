# Bugtick logic constraints
current_design bugtick_logic_top

# Clock, 12.288 MHz
set clk_period 81.38
create_clock -name clk -period $clk_period [get_ports CLK]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget ports from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set decisions [get_ports {EDGE4 EDGE8}]
set inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ni {EDGE4 EDGE8}} { lappend inputs $port }
}
set outputs [all_outputs]

# Inputs settle within 3/8 of a period. PD comes from the counter's own logic on CLK, so it
# changes while CLK is high and passes the clock gate in the wake reset cleanly.
set_input_delay {*}$outside -max [expr {$clk_period * 3 / 8}] $inputs
set_input_delay {*}$outside -min 0 $inputs

# The detector decisions go into the state registers without a flop. Each is stable from
# at least 0.4 of a period before the edge that reads it, and may change just after it.
set_input_delay {*}$outside -max [expr {$clk_period * 0.6}] $decisions
set_input_delay {*}$outside -min 0 $decisions

# Outputs settle within 5/8 of a period after the rising edge. RST_Q launched on the falling
# edge then gets 1/8 of a period, a tap's interval, which is inside its quarter-period margin.
set_output_delay {*}$outside -max [expr {$clk_period * 3 / 8}] $outputs
set_output_delay {*}$outside -min 0 $outputs
