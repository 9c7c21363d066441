current_design dldo_ctrl

# latch figures, shortest over the corners of the salatch_check testbench (ns): ready follows the
# clock by one resolve when the decision does not change, and precharge takes one reset
set latch_resolve 2.7
set latch_reset 0.5

# Shortest time from one fire to the next: a resolve and the chain's rising delay bring the commit,
# which clears the fire, and the next fire waits for the commit to fall, a precharge and the chain's
# falling delay after that. The settling delay is nine kit delay buffers, 14.9 ns rising and
# 12.5 ns falling at ss, -40 C and 1.40 V, and 2.9 and 2.7 ns at ff, 100 C and 1.95 V, each the
# routed chain's with the early derate. The stock flow times both corners with the slow figures;
# the flow script times the fast corner again with its own (SETTLE_RISE_NS, SETTLE_FALL_NS).
if {[info exists ::env(SETTLE_RISE_NS)] && [info exists ::env(SETTLE_FALL_NS)]} {
  set settle_rise $::env(SETTLE_RISE_NS)
  set settle_fall $::env(SETTLE_FALL_NS)
} else {
  set settle_rise 14.9
  set settle_fall 12.5
}
set fire_period [expr {$settle_rise + $settle_fall + $latch_resolve + $latch_reset}]

set output_bound 50.0

# The firing latch drives clk_sa and clocks the sample registers. ready comes back from the latch
# outside the logic one resolve after each fire, so it is a clock generated from the fire, with the
# latch's resolve as its source latency, and the commit is ready through the settling delay.
create_clock -name fire -period $fire_period [get_pins firing.latch/Q]
create_generated_clock -name ready -source [get_pins firing.latch/Q] -divide_by 1 [get_ports ready]
set_clock_latency -source $latch_resolve [get_clocks ready]
create_clock -name test_clk -period 1000.0 [get_ports test_clk]

# A fire is committed by the ready that it causes, not the next one.
set_multicycle_path -setup 0 -from [get_clocks fire] -to [get_clocks ready]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The decision is held through precharge and changes only as the latch resolves after a fire. A
# changed decision leads its ready by the latch's margin delay; it is timed here as changing with
# the ready itself, which leaves it the settling delay alone.
set_input_delay -clock fire $latch_resolve [get_ports decision]

# The comparators, CLK32K, the re-arm delay, the bias-ready level, reset and test mode change at
# any instant. Each is timed as a change at the fire's own edge, the latest that the sample
# registers and the commit after them can meet.
set asynchronous [get_ports {cmp_lo cmp_hi clk32k delay_out bias_ready reset_n test_mode}]
set_input_delay -clock fire 0.0 $asynchronous

# Reset, bias ready and test mode fire the latch when they are released, so no fire precedes a
# release by less than the firing path, and the removal checks against the fire's own edge do not
# apply. Their recovery (setup) checks stay.
set_false_path -hold -from [get_ports {reset_n bias_ready test_mode}]

# Each CLK32K edge toggles a flag, which asks for a fire that samples it. The flag changes a request
# and a firing latch ahead of the fire it causes, and when a fire from an event meets its change
# either sample is a legal one (the decision is taken then or by the next fire), so the flag's
# register is a synchroniser's source. CLK32K is given no clock, which would only buffer it as a tree
# into the code multiplexer; that register is left unclocked and its crossing into the fire untimed.

# The loop stops in test mode and the shift register moves only then, so the test clock has no
# phase to the latch; the code shifted in is read at the first commit after exit.
set_clock_groups -asynchronous -group [get_clocks test_clk] -group [get_clocks {fire ready}]

# tester shift data
set_input_delay -clock test_clk -max 400.0 [get_ports test_data]
set_input_delay -clock test_clk -min 0.0 [get_ports test_data]

# The array code, the kick, the latch clock and the test outputs drive analog inputs that sample
# nothing. They are held to a virtual clock only so that every port is constrained. The bound that
# times them lies far inside the comparator's 4 us firing budget.
set outputs [concat [get_ports code*] [get_ports {clk_sa delay_in cmp_lo_pin cmp_hi_pin}]]
create_clock -name analog -period $output_bound
set_output_delay -clock analog 0.0 $outputs
set_max_delay $output_bound -to $outputs
set_false_path -hold -to $outputs
