# Flow: run time five times the plan

The plan gives the flow bench about 10 CPU minutes. The stock flow of `rx_logic` on asap7 with
three threads took 55 CPU minutes and 24 minutes of wall time in a run by hand (`flow/run`), and
the bench adds about 16 CPU seconds of timing at two corners. The synthesised logic has 6,373
cells, 842 of them flip-flops, and the routed block about 7,900 cells with 845 tie cells, nearly
all on the unused set inputs of the flip-flops. The stages took the CPU times below.

| Stage | CPU (min) | Of which |
|---|---|---|
| Synthesis | 1.2 | ABC 0.8 |
| Floorplan and placement | 2.7 | global placement 1.1 |
| Clock tree and repair | 3.4 | repair after the tree 1.3 (wall) |
| Global routing | 8.8 | pin access 5.6, repair 1.0 (wall) |
| Detailed routing | 37.7 | pin access 4.9, first two passes 27.3 |
| Fill and final report | 1.0 | |

Detailed routing started from 1,418 violations, mostly on M2 and M3 (end-of-line keep-out, spacing,
shorts), and reached none in the fourth pass. A second run with the core utilisation at 40 % in
place of 50 % and a placement density of 0.50 in place of 0.60 spent 40.8 CPU minutes in detailed
routing, so a looser floorplan does not help. Setup repair is bounded (see flow-vote-path.md),
without which the repair after the tree alone ran for more than 15 minutes.

Run by `signoff sim signoff/rx.toml flow`, the bench took 3,902 CPU seconds and 1,654 s of wall
time. It is given 50 minutes.

With the data path on clk1g (flow-vote-path.md) synthesis takes 25 CPU seconds and the whole
flow 2,945 CPU seconds by the stage logs, 2,258 of them in detailed routing, which again started
from about 1,400 violations. The flow bench took 3,082 CPU seconds and 1,373 s of wall time in
its run of `signoff sim signoff/rx.toml flow`.

In the clean-clone CI run of 678f8c9 the flow bench took 1,321 CPU seconds and 806 s of wall
time, against 2,400 CPU seconds in the run of 24e38ea with the same logic sources and the same
figures (flow/run has since taken the flow's priority, which does not change its work; every
stage of that run was 20 to 40 % faster, doc/notes/ci-wall-time.md); both are
over the plan's 10 CPU minutes.
