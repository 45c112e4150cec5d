=====================================
Jitter Tolerance of the Model
=====================================

This document is written by benches/plot_jtol.py, the second step of `make jtol`, from the
search that benches/jitter_tolerance.py made on the parameters of a run of `signoff sim
signoff/rx.toml tracking --corner tt`, with the sources of revision 8c0b3f3. Every figure comes
from the model and the logic, the real rx_logic in Icarus trained and tracking on the slice
model. None comes from a schematic or a layout.

1 Method
========

Each point is a tracking run of rx_logic on the model from 10 % above the target, the
transmitter 300 ppm fast, with the far end's sinusoidal jitter on the data from the start and
the ring's and the DAC's noise of the parameter set on, from fixed seeds. The ring's κ is 0.846
ps/√ns and the DAC's 4.74 ps/√ns. After lock, 20,000 updates are kept, and each clk1g cycle's
sampling phase is taken against the eye of the jittered data. The part of that phase error at
the SJ's frequency is fitted by least squares and enters as a sinusoid of the fitted amplitude,
and the rest as its mean and a Gaussian of its rms, never as its histogram, whose tail a run of
this length can't reach. The BER estimate is the statistical eye at the run's trained peaking
code with 1 mVrms of input noise and 0.01 UIrms of RJ, convolved with that density and read at
the eye's middle. Each run also gives its count of independent phase-error samples.

The search first runs the same case without SJ. Where that run already misses 1e-12, no
amplitude can meet it and no run is made. Otherwise it runs 0.1, 0.4, 1.6 UIpp at once, then
rounds of 3 and 2 amplitudes evenly spaced on a log scale between the largest amplitude met and
the least missed. The figure is the largest amplitude met below the least one missed.

2 Results
=========

The run without SJ gives a BER estimate of 10^-1.4, with 0.286 UI rms of sampling-phase error
and 1131 cycle slips. The table below gives the tolerance at each SJ frequency, which
doc/jitter_tolerance.png plots against the specification's point. At 20 MHz no amplitude meets
the limit, since the run without SJ misses it, against the specification's 0.2 UIpp.

==================  ==================  ===================  ====  =======
SJ frequency (MHz)  Largest met (UIpp)  Least missed (UIpp)  Runs  CPU (s)
==================  ==================  ===================  ====  =======
1                   none                0, without SJ        0     0
4                   none                0, without SJ        0     0
10                  none                0, without SJ        0     0
20                  none                0, without SJ        0     0
40                  none                0, without SJ        0     0
==================  ==================  ===================  ====  =======

The search took 0.5 CPU minutes in all.

.. image:: jitter_tolerance.png
