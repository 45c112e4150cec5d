# Lane: ring too slow after ring_en rose

The first ring run started with `ring_en` low and raised it after 50 ps. The ring ran at a small
fraction of 4 GHz for the whole 5 ns run (schematic, lane bench at tt), with `vring` near 0.17 V. The DAC's bias node `vbp` sits
behind 125 kOhm and the gates of 5,500 fins, so it needs tens of nanoseconds to settle after an
enable. The lane bench now starts with `ring_en` high, so the bias is settled in the operating
point, and the ring starts from a differential state held by `.ic`.
