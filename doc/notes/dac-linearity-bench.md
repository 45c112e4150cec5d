# Fine DAC linearity bench: stepping one DAC through its codes stalled

The fine DAC's linearity is measured at every one of its 1,024 codes, with vring held at the
operating voltage of the tracking code. Stepping the code pins of one `ring_dac` through a DC
sweep stalled in Newton at every bit change (about 190 iterations a point, then failures), and a
cold operating point a code cost about 270 iterations. The bench now solves 1,024 instances, one a
code, in one operating point with KLU (Sparse 1.3 took over 400 s on that size), with their pins on
the outputs of two kit inverters and nodesets on those two nets alone. At ff a cold operating point
at -40 C fell into gmin stepping and ran into the ring bench's 10 minutes, so the deck solves at
25 C and moves to the corner's temperature in one step of a temperature sweep, which matched a
nodeset-started point at -40 C within 5 ppm. The run costs 9 to 12 CPU seconds a corner.

The steps into odd codes switch bit 0 alone, so their spread is the run's numerical floor, 0.055
to 0.079 LSB. The largest DNL found lies at that floor at every corner, and the DAC is monotonic
at tt, ss and ff, so the static DAC does not explain the lane's ring running fast across the
five-bit carry at ff (doc/notes/ring-dac-leg-charge-dump.md).
