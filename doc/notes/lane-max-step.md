# Lane: time step stalled at the start with a 4 ps limit

With the maximum time step raised from 1 ps to 4 ps to save CPU time, the front-end timing run of the lane
bench (schematic, tt) stopped about 20 ps in with "timestep too small" at `rxp`, with the trapezoidal and the gear
method alike. The same deck ran with limits of 1, 2 and 3 ps. The lane bench uses 2 ps.
