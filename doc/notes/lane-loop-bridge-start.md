# Lane: fine code at full scale for the first 49 ps

In the first closed-loop lane run, the fine code read 1023 from time zero to 49 ps before the
loop's code appeared (schematic, tt, 2 ns check run). XSPICE bridges hold their outputs at 0
through the operating point and until the d_cosim output delay has passed, so every inverted fine
bit read 1. A third more DAC current for 49 ps shifts the ring phase by about 0.1 UI.

The loop now drives its fine code exclusive-or the trained code, and each bit reaches ring_dac
through one kit inverter where the trained bit is 1 and through two where it is 0. The bridges'
power-up zero is then the trained code. In the same check run the code held its trained value
from time zero, and the only other value besides the loop's own was a transition of a few
picoseconds between two of them, where one bit's path has an inverter more than the next.
