# Lane: CPU time of the whole-slice runs

The lane bench spends most of its CPU time in two whole-slice transients, the 4 ns settling run
and the 25 ns lane. In the CI run of `signoff sim signoff/rx.toml lane --corner tt` they took
886 of the bench's 1,188 CPU seconds, 1.91 s a UI, against a budget of 1,500 s a corner with the
block runs. Every figure below is from schematic simulations in ngspice 45 with one thread. The
short runs are copies of that CI run's lane and settling decks, cut to 3 ns, 4 ns or 6 ns and
run with `ngspice -b` and `rusage all`. The machine was shared, and the same 3 ns deck took
65 s in one session and 92 s in another, so the CPU shares of blocks are good to about 10
percentage points. Counts of time points and iterations are exact.

## 1 Where the time goes

The step is set by the 2 ps maximum step and not by the truncation error. The table below gives
the figures of the lane deck cut to 3 ns (`.tran 1p 3n 0 2p`).

| Quantity | Sparse 1.3 | KLU |
|---|---|---|
| Accepted and rejected time points | 1,661 and 0 | 1,661 and 0 |
| Newton iterations in the transient | 6,640 | 6,633 |
| Device load in the transient | 73.7 s | 73.1 s |
| Factor and solve in the transient | 12.2 s | 3.9 s |
| Operating point from the recorded state | 41 s | 10 s |
| Total analysis | 131 s | 92 s |

About 85 % of the time points sit at the 2 ps cap. The rest follow a breakpoint at each of the
transmitter's PWL points, one at every bit boundary, after which ngspice restarts at a tenth of
the step. Setting `xtrtol=7` (ngspice sets trtol to 1 when XSPICE devices are present) left the
points and iterations unchanged, and `abstol=1e-10 vntol=1e-5` saved 3 % of the iterations at a
4 ps cap.

Each block was priced by holding it in a copy of the deck: its outputs were held by sources at
a fixed level, and the ring was replaced by pulse clocks. The table below gives the share of the
device load per Newton iteration that each block carries (7.8 ms an iteration for the whole
slice in that session).

| Block held | Transistors | Share of the load | Iterations in 3 ns |
|---|---|---|---|
| none | 1,141 with the kit inverters | 100 % | 6,633 |
| demux, 64 flops and the divider | 753 | 66 % | 6,545 |
| eight slicers with SR latches | 152 | 11 % | 6,134 |
| ring, DAC and phase buffers | 140 | 9 % | 9,108, pulse breakpoints |
| channel ladder, T line kept | 0 | 3 %, within the spread | 6,657 |
| d_cosim loop with its bridges | 0 | none | 6,639 |

The load follows the transistor count at about 7 µs a device and iteration, and the demux's
flops carry two thirds of it. The loop and its bridges cost nothing measurable.

## 2 Time step

A larger cap saves iterations but moves the ring, whose frequency carries the trapezoidal
truncation error. The table below compares 6 ns runs of the lane deck under KLU, each against
the 2 ps run. All three drop the transmitter's PWL points that lie on a flat level. Decisions
are the eight slicers' outputs 125 ps after their clock edges, 121 of them after 2.2 ns.

| Maximum step | Iterations | Ring frequency | Clock shift at 6 ns | Slicer input | Decisions that differ |
|---|---|---|---|---|---|
| 2 ps | 13,098 | reference | reference | reference | reference |
| 3 ps | 9,863 | -0.064 % | 4.1 ps | 5.1 mV | 9, all edge slicers |
| 4 ps | 8,398 | -0.154 % | 9.5 ps | 8.2 mV | 12, all edge slicers |

The edge decisions steer the loop, so a larger cap would change the lane's phase trajectory.
At 6 ps, and with the gear method at 4 ps, the lane stops with "timestep too small" within
6 ps of its start. With the slicers held the start passes at 6 ps, and with the slicers
started from the settling run's state the stall moves to 28 ps, so the slicers' latches cause
the first stall. The cap stays at 2 ps.

Dropping the flat PWL points leaves the stimulus unchanged and saved 3 % of the iterations at
2 ps (13,098 against 13,511 in 6 ns). The new time grid moved the ring by 0.002 %, the slicer
input by up to 1.55 mV and one edge decision at 5.1 ns, so it is not used.

## 3 Cause and fix

This build of ngspice solves with Sparse 1.3 unless told otherwise, and every run of the bench
did so. On the whole slice Sparse's ordering is poor: the settling deck had 18,993 fill-ins
against 4,291 with KLU, its transient spent 39 s of 140 s in factoring, and its operating point
took 49 s of gmin stepping. Under KLU the same deck took 94 s against 190 s. The block runs'
decks gain nothing (the demux block run took 68 s under either solver).

Every deck of the lane bench now carries `.option klu`. The table below compares KLU with
Sparse on the same decks.

| Run | Slicer input, largest difference | Clock edges | Decisions and words |
|---|---|---|---|
| lane cut to 6 ns, with the 1e12 Ω shunt | 0.032 mV, rms 0.002 mV | 0.006 ps | 121 of 121 decisions and both words identical |
| settling run, 4 ns | ring frequency within 0.0002 % | 0.006 ps | recorded state within 0.12 mV |

## 4 Bench result

The bench with the fix was run once with `signoff sim signoff/rx.toml lane --corner tt --out
build/lanecpu_tt`, from the present tree, which also carries the main run's shunt and the block
runs' present state. The table below sets it beside the CI run.

| Figure | CI run | With KLU |
|---|---|---|
| cpu_seconds | 1187.6 | 1062.1 |
| cpu_blocks_s | 194.3 | 203.7 |
| slice_cpu_seconds | 885.7 | 741.6 |
| cpu_seconds_per_bit | 1.909 | 1.598 |
| bit_errors, bits_checked | 0, 320 | 0, 320 |
| eye_height_mv | 175.906 | 175.987 |
| eye_width_ui | 0.8086 | 0.8086 |
| sampling_phase_ui | -0.1087 | -0.1071 |
| start_phase_error_ui | -0.0469 | -0.0450 |
| phase_drift_ui | -0.0090 | -0.0183 |
| ring_error_pct | 0.0133 | 0.0135 |
| fine code, trained and visited | 289.312, 288 to 291 | 289.332, 288 to 291 |

The trained fine code differs by 0.02 because the block runs differ, so the two lanes did not
start from exactly the same state. The rest of the bench (the ring's run alone, training, the
run that finds the demux's nodes) takes about 115 s.
