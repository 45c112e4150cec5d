# Lane: settling code taken from the ring table instead of the first training

To save the first training's 33 CPU seconds, the lane bench was changed to settle the whole slice
at the code that the model's ring table puts nearest 4 GHz. At tt that was band 12 at fine 243,
while the logic's band search, which keeps a trial bit when the count is at or below its target,
ended in band 11 at fine 679. The lane then started from band 12's recorded state with band 11's
code, its ring ran about 10 % fast for the first nanoseconds while vbp moved to the new band, and
the run stopped at 12.7 ns with "timestep too small" (development run of `signoff sim
signoff/rx.toml lane --corner tt`, schematic). At ss and ff the two codes shared a band and the
runs went through.

The bench trains on the block model again before it settles the slice, so the settling run and
the lane's training start in the band that the logic picks.
