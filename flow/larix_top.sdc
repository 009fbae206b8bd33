# larix_top constraints, in ps and fF

current_design larix_top

# clocks
set word_period 2000
set lane_ratio 4
set lane_period [expr {$word_period / $lane_ratio}]

# Both clocks rise at 0, so every fourth rise of c90 meets a rise of clk. The gearbox's flag
# has no synchroniser and relies on that phase, so the host must deliver the clocks so.
create_clock -name clk -period $word_period [get_ports clk]
create_clock -name c90 -period $lane_period [get_ports c90]

set jitter_setup 20
set jitter_hold 10
set_clock_uncertainty -setup $jitter_setup [all_clocks]
set_clock_uncertainty -hold $jitter_hold [all_clocks]

# derates
set derate 0.05
set_timing_derate -early -cell_delay [expr {1 - $derate}]
set_timing_derate -late -cell_delay [expr {1 + $derate}]
set_timing_derate -early -net_delay [expr {1 - $derate}]
set_timing_derate -late -net_delay [expr {1 + $derate}]

# drivers and loads
# Every output is loaded with four kit buffer inputs (0.5 fF each), which covers the two
# one-fin gates of a mux4 data input and its wire with room to spare.
set data_driver BUFx2_ASAP7_75t_R
set clock_driver BUFx4_ASAP7_75t_R
set output_load 2.0

set clock_ports [get_ports {clk c90}]
set lane_ports [get_ports {lanes[*]}]
set word_inputs [get_ports {rst_n addr[*] wdata[*] write bias_ready comp_up level_high}]
set word_outputs [get_ports {rdata[*] comp_clk cal_code[*] cal_fail level_clk level_swap term[*] ffe[*] fb1[*] fb2[*] mode trim[*]}]

set_driving_cell -lib_cell $clock_driver -pin Y $clock_ports
set_driving_cell -lib_cell $data_driver -pin Y $word_inputs
set_load $output_load [all_outputs]

# word clock ports
# The host's registers sit on the same word clock tree, so their budgets count from the mean
# clock arrival at our registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set input_share 0.4
set output_share 0.4
set_input_delay {*}$outside -max [expr {$input_share * $word_period}] $word_inputs
set_input_delay {*}$outside -min 0 $word_inputs
set_output_delay {*}$outside -max [expr {$output_share * $word_period}] $word_outputs
set_output_delay {*}$outside -min 0 $word_outputs

# lanes into mux4
# mux4 takes lanes that change from window_early to window_late after a rise of c0 at tt,
# and c90 rises lane_phase after c0. The lane register's own tree delay counts against the
# window, so these delays stay on the c90 port and not on the tree.
set window_early -127
set window_late 364
set lane_phase 125
set_output_delay -clock c90 -max [expr {$lane_period - ($window_late - $lane_phase)}] $lane_ports
set_output_delay -clock c90 -min [expr {$lane_phase - $window_early}] $lane_ports

# gearbox crossing
set held [get_cells {gearbox.held*}]
set lane_registers [all_registers -clock c90]

# The lane side takes held one lane edge after seen takes the flag, and the flag launched
# with a word edge reaches seen only at the next lane edge (its hold check keeps it off the
# coinciding one), so held has two lane cycles from the word edge.
set_multicycle_path -setup -end 2 -from $held -to $lane_registers
set_multicycle_path -hold -end 1 -from $held -to $lane_registers

# Every lane-side register resets to zero and the lane side aligns itself to the flag, so
# the lane edge on which each of them leaves reset does not matter.
set_false_path -from [get_ports rst_n] -to [all_registers -clock c90 -async_pins]
