# Lane bench: the edge phases overwrote the bit errors

The first run of the lane with its noise sources (`signoff sim signoff/rx_lane_noise.toml lane
--corner tt`, schematic) finished its 25 ns transient and then stopped while printing its
figures, with "only 0-dimensional arrays can be converted to Python scalars". In `judge` the
array of each data-clock edge's phase had been given the name of the bit-error count from the
comparison, so `bit_errors` printed an array. The noiseless lane of CI runs the same function,
so it would have failed there too.

The array has a name of its own, and `judge` is now tested on an ideal lane built in the test
(PRBS7 at the slicer input, ck0 edges offset from the eye centres, words on clk1g): no errors and
the bits checked, a 200 mV eye, the sampling phase late and early with its sign, the rms and peak
of the edge phases, the energy per bit, and a flipped data output counted as errors. The lane
with noise was then run again from the start.
