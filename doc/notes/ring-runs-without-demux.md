# Ring's loaded and noise runs: the demux cost three quarters of each run

The blocks bench's loaded ring runs (the run near the target and the two runs either side of it
for the local exponent) and the three noise runs that start from their deck carried the slicers,
the demux and its divider on the ring's phases. In a clean-clone CI run of 079670c these runs,
made at every corner and again in the fine-bus fault's copy, took about 2,500 of the sign-off's CPU
seconds, and the lanes, which wait on the loaded runs, started their transients 18 minutes in.

Cause: the demux's 32 flip-flops and divider switch on every clock edge and hold most of the
deck's devices, while the phase buffers isolate the ring from them. A copy of the loaded run at
tt (band 11, fine 256, 2.3 ns) with the demux taken out ran in 12.8 CPU seconds against 51.3, with
the ring's period 0.004 % apart and every phase's edge within 0.1 ps of the whole deck's.

Fix: the loaded and noise runs carry the slicers alone on the phases (`blocks_sims.ring_loaded`);
the demux keeps its own run for its latency and timing. `signoff sim signoff/rx.toml blocks
--corner tt` (schematic for the block runs, model and logic for acquisition) on the sources of
24e38ea gave, against the same command on the sources of 079670c:

| Figure at tt | Before | After |
|---|---|---|
| CPU of the block runs (s) | 821 | 392 |
| Wall time of the block runs (s) | 229 | 131 |
| Ring's shift from the clock loads (%) | -0.0046 | -0.0003 |
| Local exponent of frequency against current | 0.802 | 0.796 |
| DAC's κ (ps/√ns), through that exponent | 4.65 | 4.62 |
| Ring's κ and the other noise figures | | within 0.1 % |
| Lock from 10 % above and below (µs) | 21.3, 14.2 | 17.4, 17.3 |
| Frequency error after lock, worse start (%) | 0.152 | 0.041 |

The acquisition figures move with any change of the noise inputs: with the noise on, the loop
loses and regains lock (5 to 11 times in these runs), and the frequency over the last 2 µs
follows the DAC's walk, so a 0.7 % change of the DAC's κ gives another path (row phase_error).
