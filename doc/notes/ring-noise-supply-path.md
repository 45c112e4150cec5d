# Blocks: the ring's noise sensitivity through its supply node

The blocks bench at tt (`signoff sim signoff/rx.toml blocks --corner tt`, schematic) measured
the ring's impulse sensitivity at p1 by charge injected from ground. Over the whole half cycle
in which p1 is high it stays near -6,000 s/C, against -9,700 s/C at the rising crossing and
+3,200 s/C at the falling one, and its mean over the cycle is about -3,200 s/C. A ring node's
sensitivity is usually small away from its crossings.

While p1 is high its PMOS devices tie it to vring, which the DAC feeds as a current source. The
injected charge then reaches vring and speeds the whole ring until the ring has drawn it off,
as a step of the DAC's current would. A whole share of it would shift the edges by
-(d ln f / d ln I) / I, which is -0.81 / 105.4 µA or -7,700 s/C at tt. Part of that response
settles through the DAC's mirror gate with the ring's tau of 2.4 ns, longer than the window of
half a cycle that reads each injection, so it passes on to the windows of later injections.

A PMOS device's noise flows between vring and its node, not from ground. While the node is
high its charge reaches vring whichever end it enters, so much of that noise circulates and
moves no edge. The bench's κ, like the seeded cross-check of `make ring-noise`, counts every
noise current as coming from ground. An estimate from the same run, with each device's noise
read on its own and vring's sensitivity taken as the plateau of -5,900 s/C, gave 2.65e-8 √s in
place of 5.48e-8 √s. That would put the ring's figure of merit at 166.8 dB, past the 165 dB
floor that no inverter ring beats, so the estimate is not adopted.

The bench keeps the ground-referenced figure, 5.48e-8 √s and 160.5 dB at tt, which the model
reads as the ring's κ. Settling the PMOS share needs the sensitivity at vring itself, measured
over the several ns of its response, and a κ that takes each device's noise between its own
two nets. Neither is built.
