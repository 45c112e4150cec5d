# Fault: the band-bit fault could not be judged, and it reran the blocks bench

The band fault swaps band bits 0 and 3 of `ring_dac`, so the band search meets a ring that is
not monotonic in its band code. It was aimed at the acquisition_frequency row of the blocks
bench. Once the ring's measured noise went into the model, that row missed at ss and ff without
the fault too, so signoff could not judge the fault, and each fault run still reran the whole
blocks bench at three corners, about 23 CPU minutes a corner.

The ring bench (`python3 benches/blocks.py --part ring`) now runs the blocks bench's ring and DAC
runs alone, about three minutes a corner, and prints the least rise of the ring's frequency from
one band code to the next at fine code 0. Its own row, band_order, asks for 2 % or more. Without
the fault it reads 4.45, 3.72 and 4.56 % at tt, ss and ff (`signoff sim signoff/rx.toml ring
--corner tt` and `--corner ss,ff`, schematic). With the fault, in a patched copy at tt, it reads
-60.4 %. The fault now names that row, and in the clean-clone run of `.ci/run` the fault stage
caught all four faults in 322 s, against 1,707 s before.
