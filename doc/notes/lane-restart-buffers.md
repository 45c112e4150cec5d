# Lane: restart stalled when the phase buffers were forced

The second ring run of the lane bench (schematic, tt), restarted from the first run's recorded state, stopped 9 ps in with
"timestep too small". Removing entries from the `.ic` list one group at a time showed that forcing
the phase buffers' AC-coupled input nodes (`xb*.a`, `xb*.b`, `xb*.c`) caused it. These nodes are
now left to the operating point. Their coupling capacitors settle with a 0.4 ns time constant,
well before the compared bits.
