# Flow: 1,618 hold buffers on the word pair

The first run through the clock tree stopped in the timing repair after the tree with RSZ-0060
(maximum buffer count reached), after 1,618 hold buffers had been inserted, nearly all in front of
`data32` and `edge32` of `word_mux`. The flow times both corners in one session, where a divided
clock takes the slow corner's latency up to its divider at the fast corner too, so clk500 seemed to
reach its registers about 400 ps after clk1g at the fast corner. Every path from the clk1g word
pair to the clk500 word then missed hold, by up to 400 ps.

That hold check is not one the logic makes. The pair is loaded only on the clk1g edges that lower
clk500, so it never changes on the edge that raises clk500, and the clk500 edge that captures it
comes one clk1g period after its launch. `flow/constraint.sdc` therefore moves the hold check of
these 64 paths to the next clk1g launch with `set_multicycle_path -hold 1 -start`, and leaves their
setup check at one clk1g period. The next run found 35 endpoints short of hold after the tree and
inserted 241 buffers, and the routed block has positive hold slack at both corners (see
flow-vote-path.md for the figures).

The word pair and clk500 are gone since the data path moved onto clk1g (flow-vote-path.md), and
the multicycle hold exception was removed with them.
