# ============================================================================
# pre_cts.tcl  clk500 root kept through the tree builder
# ============================================================================

# The port buffer on word_clk hangs on the clk500 root net, and the tree
# builder skips a clock net that already holds a buffer, so it is removed.
set clk500_root     [get_cells -of_objects [get_property [get_clocks clk500] sources]]
set clk500_root_out [get_pins -of_objects $clk500_root -filter "direction == output"]
set clk500_root_net [get_nets -of_objects $clk500_root_out]
foreach pin [get_pins -of_objects $clk500_root_net -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  if {[get_property [get_lib_cells -of_objects $cell] is_buffer]} {
    remove_buffers $cell
  }
}

# repair_clock_inverters would clone the root inverter onto every clk500
# register and leave the generated clock on a gate with no registers.
set_dont_touch $clk500_root
