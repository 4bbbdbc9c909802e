# RX logic constraints (ps, fF)

current_design rx_logic

# Clocks
set ref_period 2000
set rx_period 1000
# A detector pulses at most once every 250 ps (two UI), and its toggle changes once a pulse
set toggle_period 500
set toggles {tog_data_rise tog_data_fall tog_clk_rise tog_clk_fall}

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name rx_clk -period $rx_period [get_ports rx_clk]
foreach toggle $toggles {
  create_clock -name $toggle -period $toggle_period [get_ports $toggle]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# An output drives a short wire and one gate of the lane or the bus
set_load 2.0 [all_outputs]

# Count port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set ref_edge [at_mean_arrival ref_clk]
set rx_edge [at_mean_arrival rx_clk]

# Register bus from ref_clk registers outside, 30 % of the period for the wires
set bus_inputs [get_ports {bus_address[*] bus_write_data[*] bus_write}]
set_input_delay {*}$ref_edge -max [expr {0.3 * $ref_period}] $bus_inputs
set_input_delay {*}$ref_edge -min [expr {0.05 * $ref_period}] $bus_inputs

# The demultiplexer launches rx_byte on the falling edge of rx_clk, half a period before it is taken
set_input_delay {*}$rx_edge -clock_fall -max [expr {0.2 * $rx_period}] [get_ports {rx_byte[*]}]
set_input_delay {*}$rx_edge -clock_fall -min [expr {0.05 * $rx_period}] [get_ports {rx_byte[*]}]

# Asynchronous inputs keep a setup bound and have no hold check, because each goes to a synchroniser
set async_inputs [get_ports {rst_n overlap_data overlap_clk}]
set_input_delay {*}$ref_edge -max [expr {0.3 * $ref_period}] $async_inputs
set_input_delay {*}$ref_edge -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# Codes, status and words are all launched on ref_clk
set_output_delay {*}$ref_edge -max [expr {0.3 * $ref_period}] [all_outputs]
set_output_delay {*}$ref_edge -min 0 [all_outputs]

# Clock crossings
# Each crossing is bounded by the faster clock's period with the tree left out, so a Gray count or a
# synchronised word never skews by a whole cycle. The synchronisers make hold meaningless there.
proc bound_crossing {from to bound} {
  set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
bound_crossing rx_clk ref_clk $rx_period
bound_crossing ref_clk rx_clk $rx_period
foreach toggle $toggles {
  bound_crossing $toggle ref_clk $toggle_period
  bound_crossing ref_clk $toggle $toggle_period
}

# Each detector's toggle clocks an unsynchronised sample of its partner's toggle for the alternation
# flag, a timing exception. The two toggles of a healthy pair move at least one UI (125 ps) apart, so
# the sample is steady while the partner's edge reaches the flop within 100 ps of its own clock,
# setup included. The bound keeps both trees in the check and leaves hold unchecked.
set pair_bound 100
foreach {rise fall} {tog_data_rise tog_data_fall tog_clk_rise tog_clk_fall} {
  set_max_delay $pair_bound -from [get_clocks $rise] -to [get_clocks $fall]
  set_max_delay $pair_bound -from [get_clocks $fall] -to [get_clocks $rise]
  set_false_path -hold -from [get_clocks $rise] -to [get_clocks $fall]
  set_false_path -hold -from [get_clocks $fall] -to [get_clocks $rise]
}
