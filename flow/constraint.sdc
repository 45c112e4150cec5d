# ============================================================================
# constraint.sdc  timing of rx_logic, in ps and fF
# ============================================================================

current_design rx_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name refclk -period 2000 [get_ports refclk]
create_clock -name clk1g  -period 1000 [get_ports clk1g]

# refclk reaches the ring clocks only through the synchronisers and
# handshakes of the logic's crossing list.
set_clock_groups -asynchronous -group {refclk} -group {clk1g}

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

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
# fine reaches the ring DAC within 700 ps of its clk1g edge. word changes
# on a clk1g edge and word_clk rises on the next one; with each leaving
# within 700 ps of its own edge, the next block keeps 300 ps of setup and
# hold on word_clk.

set_output_delay -clock clk1g -max 300 [get_ports {fine[*] word[*] word_clk}]
set_output_delay -clock clk1g -min 0   [get_ports {fine[*] word[*] word_clk}]
