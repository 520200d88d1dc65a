current_design sar_ctrl

# clock at 130 MHz, high for 48% of the period
set period 7.692
set high [expr {0.48 * $period}]
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]

# drivers and loads inside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n}]
# a control-line buffer's input and its wire
set_load 0.005 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# budgets of the corner being timed
source /opt/signoff/sdc.tcl
set corner $::env(CTRL_CORNER)
set ctrl_delay $::env(CTRL_DELAY)
set outside [at_mean_arrival clk]
# Every budget counts from the clk port, as in the converter's runs, so the
# tree's mean latency comes off input delays and onto output delays, which
# count from the registers here.
set tree [mean_clock_arrival clk $corner]

# cmp is registered at the falling edge and settles 0.35 ns before it
set_input_delay {*}$outside -max [expr {$high - 0.35 - $tree}] [get_ports cmp]
set_input_delay {*}$outside -min [expr {-$tree}] [get_ports cmp]

# each output changes within ctrl_delay of the edge that launches it, and not before
set falling [get_ports {cmp_en act[*] dec[*] data[*] valid}]
set_output_delay {*}$outside -clock_fall -max [expr {$period - $ctrl_delay + $tree}] $falling
set_output_delay {*}$outside -clock_fall -min $tree $falling
set sample [get_ports sample]
set_output_delay {*}$outside -max [expr {$period - $ctrl_delay + $tree}] $sample
set_output_delay {*}$outside -min $tree $sample
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$period - $ctrl_delay + $tree}] $sample
set_output_delay {*}$outside -clock_fall -add_delay -min $tree $sample
# sample rises from a rising-edge register and falls from a falling-edge one,
# so each edge is held to the budget of its own clock edge
set_false_path -rise_from [get_clocks clk] -through $sample -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $sample -rise_to [get_clocks clk]

# rst_n is asynchronous: its release may come at any time within a period of
# either edge of clk, so a register that takes it directly misses recovery or
# removal however the path is delayed. Only the synchroniser's two registers
# take it, with a bound on its release and no removal check. Every other
# register is reset from the synchroniser, whose recovery and removal are timed.
set synchroniser [get_pins reset_sync*/RESET_B]
if {[llength $synchroniser] != 2} {
  error "[llength $synchroniser] reset pins of the synchroniser, not 2"
}
set_input_delay -min 0 -clock clk [get_ports rst_n]
set_input_delay -max $period -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk -clock_fall -add_delay [get_ports rst_n]
set_input_delay -max $period -clock clk -clock_fall -add_delay [get_ports rst_n]
# within half a period of the latest release
set_max_delay -ignore_clock_latency [expr {1.5 * $period}] -from [get_ports rst_n] -to $synchroniser
set_false_path -hold -from [get_ports rst_n] -to $synchroniser
