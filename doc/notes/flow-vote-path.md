# Flow: the vote path takes twice its clk1g period

The routed logic misses setup at both corners of the stock flow on one path, from the clk500
registers that hold the word (`data32` of `word_mux` and the last bits of the previous word in
`cdr_pd`) through the popcounts and the comparison of `cdr_pd` and the kick, sum and clamp of
`cdr_filter` into `fine`. The flow bench run by `signoff sim signoff/rx.toml flow` (kit Liberty,
OpenRCX parasitics, derates of 0.95 and 1.05) gave the figures below. Every other path group meets
setup, and hold is met at both corners.

| Quantity | Slow (SS, 0.63 V) | Fast (FF, 0.77 V) |
|---|---|---|
| Worst setup slack, clk1g group | -1,622 ps | -262 ps |
| Data path, clk500 register to `fine` | 2,132 ps | 1,020 ps |
| clk500 latency at the launching register | 578 ps | 280 ps |
| clk1g latency at the capturing register | 119 ps | 64 ps |
| Worst hold slack | +42 ps | +12 ps |

The path is a true single-cycle path. `data32` changes on the clk1g edge that raises clk500, and
`cdr_filter` takes the vote on the next clk1g edge, where `update` is high, so the three 32-bit
popcounts, the comparison and the 12-bit sum with its clamp must settle within one clk1g period.
clk500 also reaches its registers later than clk1g by the divider's clock-to-output delay, its
inverter and a tree of depth 3, which takes a further 460 ps from the period at the slow corner.

The flow can't close the gap. The repair after the clock tree, with every failing endpoint in its
scope, moved the worst slack from -1,613 ps to -1,582 ps in 900 iterations and 15 minutes before
the run was stopped. Synthesis with ABC's delay target at 1,000 ps in place of the 2,000 ps taken
from the SDC's first clock gave the same netlist. The kit's low and super-low threshold inverters
have 0.80 and 0.67 times the delay of the regular one in the slow Liberty, which would still leave
a data path near 1.4 ns. No run used them. The flow therefore bounds setup repair to the worst 5 %
of failing endpoints without the last gasp, whose repair then took 80 s after the tree and 62 s
after global routing in a run by hand, and reports the slack as it is.

The RTL was not changed. The path needs at least one register between the word and `fine`. A
register on the vote delays the loop by half an update where `cdr_filter` takes the vote one clk1g
edge later, and by a whole update otherwise, which the dither budget of the tracking gear would
have to absorb (see logic-tracking-dither.md). Computing the votes from the word pair in the clk1g
domain as its halves arrive, the older word one clk1g cycle before the newer, and registering the
vote on the edge that raises clk500 would keep the present latency and remove clk500 from the path.
Neither was built or run.
