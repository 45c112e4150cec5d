# Ring noise: the slow path through vring was in no figure

The ring's κ weighted each device's noise by the impulse sensitivity of the stage node that it
drives and took every noise current as returning to ground. The ring's PMOS devices have their
sources on vring, the ring's supply node, which the DAC feeds from a high impedance, so their noise
current leaves vring as it enters the stage node. The cross-check's walk summed the edge times'
correlation over 8 cycles (2.2 ns), while vring and the mirror settle with a 2.4 ns time constant
at tt, so neither figure saw the slow path.

The noise runs now inject a charge into vring at two instants of the cycle and read the phase
shift five of the ring's time constants later (-7.05, -7.44 and -6.05 ps/fC at tt, ss and ff,
the two instants within 0.1 %). Each PMOS's noise moves the edges by the stage node's sensitivity
less vring's, and the other devices' noise returns to ground as before. While a stage node is
high its sensitivity lies close to vring's, so much of the PMOS noise circulates through vring and
moves no edge: the ring's own κ falls from 1.73, 1.87 and 1.61 to 0.85, 1.02 and 0.81 ps/√ns
(blocks bench, schematic). Taken as an independent source, vring's term would have counted the
PMOS currents twice with the wrong sign (2.41 ps/√ns at tt). On the core's power the figure of
merit at tt is then 166.7 dB, beyond the 165 dB floor of rings fed from a voltage supply. A ring
fed from a current source may beat that floor, but the plan's own sanity rule flags it, and the
seeded cross-check that would test the cancellation has not been rerun (doc/ring_noise.rst). On
the supply's power, which the row uses, the figure of merit is 161.8 to 162.8 dB.

The cross-check's walk now sums lags over five time constants (44 cycles at tt), corrected for
the bias that taking out each seed's mean leaves, with a standard error that must stay under 12 %.
That needs eight seeds, about 21 CPU hours, and `make ring-noise` has not been rerun.
