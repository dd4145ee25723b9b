# one corner's liberty in each session, so that no clock latency mixes two corners
read_db $::env(COUNTER_RESULTS)/6_final.odb
read_liberty $::env(COUNTER_LIB)

# the flow's OpenRCX extraction of the routed design, on nominal rules at every corner
read_spef $::env(COUNTER_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(COUNTER_SDC)

# a load set after the spef was read is timed wrongly until it is read again
read_spef $::env(COUNTER_RESULTS)/6_final.spef

if {![check_setup -verbose]} {
  error "the constraints leave paths unchecked"
}

set figures [open $::env(COUNTER_OUT).txt w]
puts $figures "setup_slack_ns = [sta::worst_slack -max]"
puts $figures "hold_slack_ns = [sta::worst_slack -min]"
close $figures

# osc at 500 kHz gives two transitions in every 32 clock periods. the other
# inputs are held, and every other net takes the activity that OpenSTA
# propagates from the inputs and the clock.
set clock_hz [expr {1e9 / [get_property [get_clocks clk] period]}]
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports osc] -activity [expr {2 * 500e3 / $clock_hz}]
report_power -format json > $::env(COUNTER_OUT)_power.json
