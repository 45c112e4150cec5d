# Demux operating point

The first demux testbench stopped before the transient with a singular matrix at the divider's
`qb` nodes, and gmin and source stepping both failed. Every dff_c is a true single-phase clock flop,
so with the clocks parked at one level several of its nodes (n1, n2, qb) have no DC path to either
rail and the operating point is not defined. `.option rshunt=1e12` was enough for a deck of four
flops but not for the whole demux. `rshunt=1e9` converges, and by hand (0.7 nA into about 0.3 fF)
it moves a dynamic node about 1 mV over a 500 ps hold. The demux testbench instead starts the
transient with `uic` and an `.ic` on the divider's counter (`load_a`, `q1`, their `qb` nodes and
`clk1g`), which also selects the divider's start state.
