# ============================================================================
# constraint.sdc  timing of rx_logic, in ps and fF
# ============================================================================

current_design rx_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name refclk -period 2000 [get_ports refclk]
create_clock -name clk1g  -period 1000 [get_ports clk1g]

# clk500 is declared on the gate that the divider flop drives, because the
# tree builder fails on a generated clock at a flop's own output.
set divider      [get_cells {u_word_mux.clk500$_DFF_PN0_}]
set divider_out  [get_pins -of_objects $divider -filter "direction == output"]
set divider_net  [get_nets -of_objects $divider_out]
set divider_gate ""
foreach pin [get_pins -of_objects $divider_net -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  if {[get_full_name $cell] ne [get_full_name $divider]} {
    lappend divider_gate [get_pins -of_objects $cell -filter "direction == output"]
  }
}
if {[llength $divider_gate] != 1} {
  error "constraint.sdc: expected one gate after the clk500 divider, found [llength $divider_gate]"
}
create_generated_clock -name clk500 -source [get_ports clk1g] -divide_by 2 [lindex $divider_gate 0]

# refclk reaches the ring clocks only through the synchronisers and
# handshakes of the logic's crossing list.
set_clock_groups -asynchronous -group {refclk} -group {clk1g clk500}

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The word pair is loaded only on the clk1g edges that lower clk500, so the
# clk500 edge that follows captures it one clk1g period later and the pair
# never changes on the edge that raises clk500. The hold check is moved to
# the next launch to match.
set_multicycle_path -hold 1 -start \
  -from [get_cells {u_word_mux.data_pair* u_word_mux.edge_pair*}] \
  -to   [get_cells {u_word_mux.data32* u_word_mux.edge32*}]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

# A kit buffer drives every input, clocks included, and each output sees the
# input of the next block and its wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# ----------------------------------------------------------------------------
# Demux words
# ----------------------------------------------------------------------------
# The blocks bench measures the demux words settled 590 ps or more before the
# clk1g rising edge and held 254 ps or more after it, at tt, ss and ff, so
# 580 and 250 ps are taken.

set demux_ports [get_ports {data16[*] edge16[*]}]
set_input_delay -clock clk1g -max 420 $demux_ports
set_input_delay -clock clk1g -min 250 $demux_ports

# ----------------------------------------------------------------------------
# Register bus, reset and status
# ----------------------------------------------------------------------------
# The register master launches and captures on refclk and gives no hold
# margin of its own. reg_rdata is combinational from reg_addr, so 600 ps on
# each side leave it 800 ps.

set refclk_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_wen rst_n}]
set refclk_outputs [get_ports {reg_rdata[*] locked train_fail band[*] ctle_peak[*] ctle_gain[*]
                               ring_en ctle_en}]
set_input_delay  -clock refclk -max 600 $refclk_inputs
set_input_delay  -clock refclk -min 0   $refclk_inputs
set_output_delay -clock refclk -max 600 $refclk_outputs
set_output_delay -clock refclk -min 0   $refclk_outputs

# ----------------------------------------------------------------------------
# Ring codes and received word
# ----------------------------------------------------------------------------
# fine reaches the ring DAC within 700 ps of its clk1g edge, and the next
# block takes word on word_clk with 600 ps of the clk500 period.

set_output_delay -clock clk1g  -max 300 [get_ports {fine[*]}]
set_output_delay -clock clk1g  -min 0   [get_ports {fine[*]}]
set_output_delay -clock clk500 -max 600 [get_ports {word[*]}]
set_output_delay -clock clk500 -min 0   [get_ports {word[*]}]
