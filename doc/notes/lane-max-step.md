# Lane: time step stalled at the start with a 4 ps limit

With the maximum time step raised from 1 ps to 4 ps to save CPU time, the front-end timing run of the lane
bench (schematic, tt) stopped about 20 ps in with "timestep too small" at `rxp`, with the trapezoidal and the gear
method alike. The same deck ran with limits of 1, 2 and 3 ps. The lane bench uses 2 ps.

A later study of the whole-slice deck (doc/notes/lane-cpu.md) found that at tt a 4 ps limit no
longer stalls but moves the ring by 0.15 % and flips edge decisions, so the limit stays at 2 ps.
