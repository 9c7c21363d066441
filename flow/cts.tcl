source $::env(FLOW_DIR)/padding.tcl

# The tree builder follows a clock through every gate it reaches and buffers each net on the way as
# a clock, set_sense or not. ready also feeds the request clears, so its register clock pins are
# moved onto a net of their own, and only nets that reach registers alone are given to the tree
# builder as roots. cmp_lo, cmp_hi and clk32k clock one register each and need no tree.
set register_clocks {}
foreach pin [get_pins -of_objects [get_nets ready] -filter "direction == input"] {
  if {[get_property $pin is_register_clock]} {
    lappend register_clocks $pin
  }
}
set root [insert_buffer -buffer_cell sky130_fd_sc_hd__buf_2 -net ready -load_pins $register_clocks \
  -buffer_name ready_root -net_name ready_registers]

set ready_registers [get_full_name [get_nets -of_objects [get_pins -of_objects $root -filter "direction == output"]]]
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets \
  -clk_nets [list $ready_registers delay_out test_clk]]
