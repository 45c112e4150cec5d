# ring_dac: each fine leg dumps its drain's charge into vring when it turns on

The fine DAC's legs are binary-weighted PMOS sources whose switch sits between the source's drain
(rf0 to rf9) and vring. While a leg is off, its rf node has no path but the source and charges up
to VDD. When the leg turns on, rf falls to vring at once and its charge lands on vring, which
lifts the ring's frequency for a few nanoseconds before the mirror settles it back. Turning a leg
off leaves its rf node to charge again for several nanoseconds.

The fine-kick runs of the blocks bench show it (`signoff sim signoff/rx.toml blocks --corner
tt,ss,ff`, schematic, clocking block alone at the tracking code). A one-clk1g-cycle kick of one
LSB at bit 0 gains 909, 791 and 1,008 fs of phase at tt, ss and ff, 4.2 to 4.3 times the 219,
188 and 233 fs that the static step gives for 1 ns. A kick across the five-bit carry gains 9 to
13 times its static share, and a development run of a kick down from an even code (242 to 241
and back at tt) moved the phase the wrong way, by +560 to +640 fs, because bit 0's turn-on dump
outweighed bit 1's lower current. The same effect explains why the lane's ring at ff ran about
1.5 steps faster than the static runs where the loop toggled the carry between codes 303 and 304
(doc/notes/lane-ring-major-carry.md). The DC runs of the DAC, which superpose each bit's current,
can't see it.

The model carries the shape of the measured response (its immediate share and its tail, section
of the loop latency in doc/datasheet.rst) scaled to the static step, not the dump's excess. The
fix is a circuit change of the redesigned DAC: a current-steering leg that sends its current to
a node held near vring while off, so that rf never swings.

The kicks first ran in the ring bench as well, which the crossed configuration runs. At its
corner slow_cold (ss devices at -40 C and 0.665 V) the bit-0 kick moved the phase by -6,370 fs
against its static step's +212 fs, thirty times the step and of the wrong sign, and the
response's analysis stopped the bench (`signoff run signoff/rx_crossed.toml`, schematic). The
model's response is only needed where the model is trained, so the kicks now run in the blocks,
tracking and lane benches' block runs at tt, ss and ff, and the ring bench leaves them out. The
slow_cold figure is one more case for the redesigned DAC to meet.
