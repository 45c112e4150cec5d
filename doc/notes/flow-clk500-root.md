# Flow: clock tree builder crashed on the clk500 root, then skipped its tree

clk500 is declared on the inverter that follows the divider flop in `word_mux`, because the
tree builder fails on a generated clock at a flop's own output. The first run of the stock flow
still stopped in `clock_tree_synthesis` with a segmentation fault in `checkFanoutPreamble`. The
stock CTS step runs `repair_clock_inverters` first, which clones every inverter on a clock path
next to each register it drives. The root inverter drives the word_clk port as well, so it was
kept, but all 359 clk500 registers moved to clones on which no clock was declared. With the
inverter marked dont_touch, the tree builder ran but left clk500 without a tree: the port buffer
that placement puts on word_clk sits on the root net, and the builder skips a net that already
holds a buffer (CTS-0105). clk500 then reached its registers 1.8 ns after clk1g.

`flow/pre_cts.tcl` now removes the port buffer from the root net and marks the root inverter
dont_touch before the stock step, and `flow/post_cts.tcl` releases it. The builder then made a
tree of depth 3 for the 359 clk500 registers and the word_clk port, and the run went on to a
routed block.

The data path has since moved onto clk1g with `update` as an enable (flow-vote-path.md), so the
logic declares no clk500 and `flow/pre_cts.tcl` was removed with it.
