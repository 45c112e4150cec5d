# CI: 46 minutes against the aim of 30

A clean-clone run of `.ci/run` of c561e99 (CI=true, empty HOME, nothing beside the clone, no
other load) took 2,762 s: pytest 63 s, `signoff run signoff/rx.toml` 2,444 s (rows 1,251 s,
faults 1,191 s) and `signoff run signoff/rx_crossed.toml` 245 s, one after another.

Three causes were found in that run and the two runs after it.

1. The blocks and tracking benches made the same block runs at each corner, and the lane made
   them again without the noise runs. The runs of one corner are now made once in the sign-off
   run's folder `block_runs/`, keyed by a digest of every input that they read (SPICE comments
   left out), under a lock, and read by the other benches. Within a corner they run four at a
   time (shape runs, loaded runs, fine kicks, noise runs), which took the blocks bench's runs at
   tt from 309 s to 139 s of wall time on a quiet machine with the same figures.
2. signoff starts its jobs in the order of the rows that use them, eight at a time, so the flow,
   whose rows come late, started about ten minutes into the run. `make test` now gives signoff
   twelve jobs, and the flow starts at once.
3. `make test` first ran the sign-offs under a parallel make, which passed the jobserver's flags
   to the flow's own make, and the flow stopped at its floorplan ("No rule to make target
   2_1_floorplan.sdc"). The sign-off recipes now unset MAKEFLAGS.

The run of 69aeb5f (other work on about two cores) took 1,669 s: the slice's sign-off 1,661 s,
rows 21 minutes and faults 413 s, with pytest and the crossed corners beside it. That run gave
the crossed corners' sign-off and the tests a lower priority (nice 10), and the crossed ring and
ringstart runs, starved of the cores, missed their time-outs. The crossed sign-off runs at full
priority again, as in the run before, where it passed in 506 s beside the slice's. No whole run
of that configuration has been timed, so the row stays open.
