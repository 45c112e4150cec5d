# Lane: today's DAC reference and ring with their measured noise in the transient

The lane bench's `--noise-seed` parameter puts seeded trrandom current sources into the clocking
block of the transistor lane: a white current of each ring node's cycle-averaged device noise, and
the DAC's white output noise through a first-order low-pass at its measured corner onto vring. The
densities come from the noise runs of the bench's own block runs. One run at tt with seed 1
(`signoff sim signoff/rx_lane_noise.toml lane --corner tt`, schematic with the model and logic)
used the ring and DAC of this release, whose block runs measured 1.73 ps/√ns for the ring and
4.77 ps/√ns for the DAC with its corner at 82 MHz.

The table below sets that run beside the noiseless lane of the clean-clone CI run at tt, from the
same sources apart from the bench.

| Figure (lane, tt) | Noiseless | Noise, seed 1 | Limit |
|---|---|---|---|
| Bit errors in the compared bits | 0 in 336 | 0 in 336 | 0 |
| Eye height at the slicer input | 150 mV | 154 mV | |
| Phase drift over the compared bits | 0.073 UI | 0.229 UI | ±0.1 UI (own row) |
| Ring against the corrected model | -0.018 % | -0.087 % | ±0.03 % (own row) |
| Start phase less the trained phase | -0.038 UI | -0.089 UI | ±0.05 UI (own row) |
| Sampling-phase error over 77 data-clock edges, rms and peak | 0.022, 0.043 UI | 0.095, 0.170 UI | |
| The loop model's for seed 1 over the same 20 clk1g cycles, rms and peak | | 0.052, 0.098 UI | |

The bits still came through, but the phase walked 0.23 UI in 21 ns while the loop's fine code
stayed within 676 to 678, so three of the lane's own rows miss with the noise in. The walk of
4.77 ps/√ns over 21 ns is 22 ps (0.35 UI) rms, and the tracking gear moves the phase at most
0.005 UI every 4 ns, which is what the blocks bench's phase-error run shows over 100,000 updates
of the model. The model's figure for the same seed is a different draw of the same noise, so over
20 cycles the two agree only in size. This run is the record of the reference before its redesign,
and the lane runs noiseless in CI until the ring and the DAC are quiet enough for the loop.
