# Ringstart: no operating point with the real clock loads

With the phases loaded by the real slicers, demux and divider instead of 14 fF, ngspice found no
operating point for the ringstart bench at any corner. The ring is held in its equal-output state,
so every phase sits near mid-rail (0.337 V at tt) and the demux's flops have no defined state. A
larger node shunt (1e12 or 1e9 ohm) and holding only the phases or the divider did not converge.

The bench now holds the 44 outputs of the slicer latches, shift registers, load strobes, the
divider's first stage and clk1g at 0 V for the operating point and releases them at once, and
solves with KLU. The operating point then converges in about 10 s at tt, ss and ff, after
singular-matrix warnings, so the deck carries a comment on it.
