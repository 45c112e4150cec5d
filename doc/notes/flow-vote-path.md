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

## Fix

The data path and the loop now run on clk1g alone, with `update` as an enable, and the logic
declares no clk500. `word_mux` registers each 16-bit half, `cdr_pd` forms the transition bits on
the demux inputs and counts each half as it arrives, holds the older half's counts and, in the
`update` cycle, adds the newer half's counts to them for the vote. `cdr_filter` makes its next
integrator, kick and `fine` for each vote from registers, so the vote only selects among them,
and the latency from the newer half to `fine` is still 2 ns. Three further paths came out of
the first runs over one period. The sigma-delta carry now reaches `fine` one clk1g cycle after
its sum. The integrator's step is split at the binary point, with the code's +1 and -1 made
beside it, and the fine sum adds the kick to the low five bits only. The CTLE search's sums and
the checker's count add a half's count to their low six bits with a carry-select above. Yosys
merged an increment and a decrement that fed one mux into one adder behind the select, so
rtl/arith.sv gives them as plain gates. The frequency search registers its count error before
the multiply, with the rounding folded into it, so its refclk path no longer reaches 2 ns.

The flow bench (`signoff sim signoff/rx.toml flow`, the logic's layout) then gave setup slack of
+0.005 ns at the slow corner and +0.463 ns at the fast one, hold slack of +0.045 and +0.015 ns,
and no routing violation, with 7,289 cells, 938 µm² in a 1,720 µm² core. The worst setup path
runs from the vote into `integ`. The bounds on setup repair (5 % of the failing endpoints, no
last gasp) were removed, since no path is far over its period now.
