# Blocks: ring run too short for a slow ring

With the band-bit fault planted in ring_dac, the blocks bench at ss stopped with "the ring made
fewer than five periods" in the CI run, so the fault counted as a crash and not as a catch. The
loaded ring run lasted a fixed 2.2 ns, sized for 4 GHz, and the faulty band ran near 3 GHz.

The run now lasts at least seven periods of the ring's frequency measured alone at the same
code, and is unchanged at 4 GHz. The faulty ring then finished at ss and missed
acquisition_frequency by 1.38 % (signoff sim of the blocks bench on a patched copy).
