source /opt/signoff/sdc.tcl

create_clock -name clk -period 62.5 [get_ports clk]
set period [get_property [get_clocks clk] period]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set asynchronous [get_ports {rst_n osc}]
set inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ni {rst_n osc}} { lappend inputs $port }
}

set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {0.2 * $period}] $inputs
set_output_delay {*}$outside [expr {0.2 * $period}] [all_outputs]

# osc is sampled by the two-flop synchroniser, and rst_n is asserted and
# released without regard to clk, so neither has a phase to hold against.
# a max delay of a fifth of the period keeps their nets short in place of
# the setup and recovery checks, and no hold or removal check is made.
set_input_delay 0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency [expr {0.2 * $period}] -from $asynchronous
set_false_path -hold -from $asynchronous
