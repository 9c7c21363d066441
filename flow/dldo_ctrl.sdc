current_design dldo_ctrl

# latch figures, shortest over the corners of the salatch_check testbench (ns); ready follows a
# changed decision by the latch's margin delay, and an unchanged one by a resolve alone
set latch_resolve 2.7
set latch_reset 0.5
set decision_lead 23.0

# The latch can fire again as soon as it has reset, so ready may rise twice within one reset and one
# resolve. The logic's own part of that loop is left out, which only shortens the period.
set ready_period [expr {$latch_reset + $latch_resolve}]

set crossing_bound 10.0
set output_bound 50.0

# clocks
create_clock -name clk32k -period 30517.578 [get_ports clk32k]
create_clock -name test_clk -period 1000.0 [get_ports test_clk]
create_clock -name cmp_lo -period 5000.0 [get_ports cmp_lo]
create_clock -name cmp_hi -period 5000.0 [get_ports cmp_hi]
create_clock -name delay_out -period 15000.0 [get_ports delay_out]

# ready is a clock of its own, not one generated from clk_sa. The request registers drive clk_sa, so no
# clock reaches it to be a master, and OpenSTA traces no path from clk_sa back to ready through the latch
# outside the logic (a generated clock there is given no source latency). The loop is written out
# instead, as the period above and the bound on crossings into ready below.
create_clock -name ready -period $ready_period [get_ports ready]

# The comparator outputs, the 32 kHz clock and ready also feed logic as data. Their clocks stop at
# those gates so that the tree builder buffers register clock pins only. The paths from these ports
# are still timed as data.
foreach port {clk32k test_clk cmp_lo cmp_hi delay_out ready} {
  foreach pin [get_pins -quiet -of_objects [get_nets $port] -filter "direction == input"] {
    if {![get_property $pin is_register_clock]} {
      set_sense -type clock -stop_propagation -clocks [get_clocks $port] $pin
    }
  }
}

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# A changed decision settles one lead ahead of its own ready edge, which may be longer than the
# period, and is held through precharge, so it changes no sooner than one reset after the edge before.
set_input_delay -clock ready -max [expr {$ready_period - $decision_lead}] [get_ports decision]
set_input_delay -clock ready -min $latch_reset [get_ports decision]

# Reset release and test-mode exit fire the latch, so like a comparator edge they lead the ready that
# they cause by at least one resolve. Neither fires the latch while asserted, so no ready edge falls
# just ahead of a release and the removal and hold checks are dropped.
set_input_delay -clock ready [expr {$ready_period - $latch_resolve}] [get_ports {reset_n test_mode}]
set_false_path -hold -from [get_ports {reset_n test_mode}]

# tester shift data
set_input_delay -clock test_clk -max 400.0 [get_ports test_data]
set_input_delay -clock test_clk -min 0.0 [get_ports test_data]

# A comparator edge, the re-arm edge and the 32 kHz edge each fire the latch, so data that they launch
# must settle within one latch resolve to be taken by the ready that follows. The bound leaves out the
# request path to clk_sa and the tree of ready, both of which add to the margin.
set firing {clk32k cmp_lo cmp_hi delay_out}
foreach source $firing {
  set_max_delay $latch_resolve -ignore_clock_latency -from [get_clocks $source] -to [get_clocks ready]
  set_false_path -hold -from [get_clocks $source] -to [get_clocks ready]
}

# Every other crossing has no fixed phase: the comparators are asynchronous to the latch and to the
# 32 kHz clock, and test mode is left only after the last shift. Each crossing is bounded so that none
# grows unseen, and keeps no hold check.
set clocks {clk32k test_clk cmp_lo cmp_hi delay_out ready}
foreach source $clocks {
  foreach target $clocks {
    if {$source eq $target || ($target eq "ready" && $source in $firing)} continue
    set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks $source] -to [get_clocks $target]
    set_false_path -hold -from [get_clocks $source] -to [get_clocks $target]
  }
}

# The array code, the kick and the test outputs drive analog inputs that sample nothing. They are held
# to a virtual clock only so that every port is constrained. The bound that times them lies far inside
# the comparator's 4 us firing budget.
set outputs [concat [get_ports code*] [get_ports {clk_sa delay_in cmp_lo_pin cmp_hi_pin}]]
create_clock -name analog -period $output_bound
set_output_delay -clock analog 0.0 $outputs
set_max_delay $output_bound -to $outputs
set_false_path -hold -to $outputs
