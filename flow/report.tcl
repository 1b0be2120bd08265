# Bugtick routed block figures
set results $::env(BUGTICK_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load the routed block at the timing, power and leakage corners
define_corners slow fast typical leakage
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner leakage $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the committed constraints with the tree built
set ::clock_tree_built 1
source $::env(BUGTICK_SDC)
set_propagated_clock [all_clocks]

proc figure {name value} {
    puts "figure $name $value"
}

# Check that every path is constrained
report_checks -unconstrained -format end -path_delay min_max -group_path_count 1 > /dev/null
check_setup -verbose

# Report worst slack at each timing corner
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    figure setup_slack_${corner}_ns [worst_slack -corner $corner -max]
    figure hold_slack_${corner}_ns [worst_slack -corner $corner -min]
}

# Count cells and flops
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
figure cell_count $cells
figure flop_count [llength [all_registers -cells]]

# Count antenna violations on the routed nets
figure antenna_violations [check_antennas]

# Set the locked workload. No simulation trace is read: the activities below, in
# transitions per clock period, stand for tracking with frames of 32 cycles. EDGE8
# dithers about every other cycle, START and MATCH pulse once a frame, CODE changes once
# a frame, and PD and SLOW stay low. Inner nets take what propagates from these.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input_ports {EDGE4 EDGE8} -activity 0.5 -duty 0.5
set_power_activity -input_ports {START MATCH} -activity 0.0625 -duty 0.03125
set_power_activity -input_ports {CODE[0] CODE[1] CODE[2]} -activity 0.03125 -duty 0.5
set_power_activity -input_ports {PD SLOW} -activity 0 -duty 0

# Clock the gated registers as when locked. The gate passes the controller's clock for
# the two reads of a pair every sixteen cycles, since pairs split while EDGE8 dithers, and
# a clock of an eighth of CLK makes as many edges. OpenSTA gives every clock net its
# clock's activity and ignores one set on the net, so the gated clock needs a clock of its
# own. It is made after the timing checks above and moves no slack.
set gated [get_pins -quiet ctrl.gate.gate/GCLK]
if {[llength $gated] != 1} {
    error "no clock gate output ctrl.gate.gate/GCLK"
}
create_generated_clock -name search -source [get_ports CLK] -divide_by 8 $gated
set_propagated_clock [all_clocks]

# Report power at the typical corner
report_power -corner typical
puts "power_json_begin"
report_power -corner typical -format json
puts "power_json_end"

# Report it again with pairs read every four cycles, while they agree
create_generated_clock -name search -source [get_ports CLK] -divide_by 2 $gated
set_propagated_clock [all_clocks]
puts "power_four_json_begin"
report_power -corner typical -format json
puts "power_four_json_end"

# Report the wake reset's leakage in power-down at the fast hot corner, with the
# buffers of its clock tree
set_power_activity -input_ports PD -activity 0 -duty 1
set wake [concat [get_cells wake/*] [get_cells -quiet *_wake*]]
report_power -corner leakage -instances $wake
puts "wake_json_begin"
report_power -corner leakage -instances $wake -format json
puts "wake_json_end"
