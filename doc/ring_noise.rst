=====================================
Ring Noise Cross-Check
=====================================

This document is written by benches/ring_noise.py, the second step of `make ring-noise`, from
its own runs and the blocks run before them. They are schematic transients of the clocking block
with every clock load at tt, made from the sources of revision 387da91.

1 Method
========

The blocks bench measures the ring's own noise by impulse sensitivity. Three short noiseless
runs of the clocking block, with the slicers, demux and divider on its phases, inject no charge,
about 1 % and about 2 % of the swing into ring node p1 at 16 instants of one cycle, each in its
own cycle. The mean shift of the edges from half a cycle to one cycle after an injection, less
the shift before it, gives the node's sensitivity at that instant. Each ring node's device noise
along the steady cycle comes from .noise runs of its devices held at their voltages at 64
instants. The bench's κ weights the squared sensitivity by that cyclostationary noise and sums
the 8 ring nodes.

The cross-check runs the same deck for 200 ns with a seeded trrandom current source into each
ring node, of that node's noise density averaged over the cycle (sigma = √(S / (2 TS)), TS = 10
ps). A run of the same deck with every sigma at zero gives the noiseless edges. The noisy runs'
edge times less the noiseless ones, averaged over the 16 edges of each cycle, form a walk whose
variance grows by κ²T a cycle. That growth is the sum of the autocovariances of the walk's
cycle-to-cycle changes, taken over lags up to 8 cycles so that the edges' white jitter and the
amplitude's short memory cancel, over 728 cycles a seed.

Part of each injection's shift comes through the ring's supply node and the DAC's mirror gate
and settles over a few ns, longer than the window that reads it. That part passes on to the
windows of later injections, and the share of the last injections falls outside the run. The
seeded runs take in the whole response.

Every noise current is taken as flowing from ground into its node, which is how the sensitivity
is measured and how the seeded sources are placed. A PMOS device's noise flows between its node
and the ring's supply node vring, which the DAC feeds as a current source. While the node is
high its charge reaches vring either way, so much of that noise then circulates without moving
the edges. Neither figure takes that in, which needs the sensitivity at vring itself, and that
is not measured.

2 Results
=========

The table below gives κ from each source at tt. trrandom is stationary, so the seeded runs are
compared with the impulse sensitivities' prediction for stationary sources of the same mean
densities. Each source holds its value for 10 ps, which shapes its density by sinc²(f TS), and
the prediction weights each harmonic of the sensitivity by it. The bench's cyclostationary κ is
0.87 times the prediction for white stationary sources, since the devices' noise is larger where
the ring is less sensitive.

========================================================  ==========
Source                                                    κ (ps/√ns)
========================================================  ==========
seeded trrandom sources, all seeds                             1.950
seeded trrandom sources, seed 1 alone                          1.801
seeded trrandom sources, seed 2 alone                          1.695
seeded trrandom sources, seed 3 alone                          2.301
impulse sensitivity, the sources held 10 ps                    1.989
impulse sensitivity, white sources of the mean densities       1.996
impulse sensitivity, cyclostationary device noise              1.732
noiseless run, its edges about a cubic fit                     0.103
========================================================  ==========

The seeded runs give 0.98 times the prediction for the held sources, within the 30 % that the
check allows.

The same blocks run gives the ring's own L(1 MHz) as -74.0 dBc/Hz, a figure of merit of 160.5 dB
on 29.8 µW, and the DAC's κ as 4.77 ps/√ns with a corner at 82 MHz, which the cross-check does
not run.

3 Seeds and Numerical Jitter
============================

The seeds are 1, 2, 3, each written as `.option seed=N` before the header include. The noiseless
run's edges lie 129.49 fs rms about a cubic fit over the run, and their walk is 5.26 % of the
seeded runs' κ. The 4 runs took 549 CPU minutes in all.
