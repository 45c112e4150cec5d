# Demux operating point

The first demux testbench stopped before the transient with a singular matrix at the divider's
`qb` nodes, and gmin and source stepping both failed. Every dff_c is a true single-phase clock flop,
so with the clocks parked at one level several of its nodes (n1, n2, qb) have no DC path to either
rail and the operating point is not defined. `.option rshunt=1e12` was enough for a deck of four
flops but not for the whole demux. The testbench now starts the transient with `uic` and an `.ic` on
the divider's counter (`load_a`, `q1`, their `qb` nodes and `clk1g`), which also selects the
divider's start state. A deck that includes the demux should start the same way.
