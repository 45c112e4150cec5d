# Tracking: the logic's phase sits 0.06 UI from the eye centre with no noise at all

The row phase_error takes the rms of the sampling phase against the model's eye centre, the
phase of best height at the trained peaking code, mean included. With the ring's noise on it
reads 0.28 UI, and the noise has so far hidden what the loop does without it.

A training of the real `rx_logic` (Verilator) on the model with the ring's noise off, from 10 %
above, the transmitter 300 ppm fast, kept for 100,000 updates after lock (`train.train` with
`ring_noise=False`, on the tracking bench's parameters at tt of the clean-clone CI run of
24e38ea; model and logic), locked at band 6, fine 376, peaking code 3 and gave a phase error of
0.061 UI rms with a mean of -0.060 UI: nearly all of it a static offset, the dither about it
under 0.01 UI rms. A parameter set of a quieter clocking block, drawn apart and not yet in the
slice, gave the same at the same peaking code: -0.061 UI mean and 0.061 UI rms.

Cause: the bang-bang detector centres the data instants between the edge crossings, that is on
the middle of the eye's open span, while the row measures from the point of best height. The
model's eye at tt (`model.eye` on the same parameters) puts the open span's middle -0.058 UI
from the best height at peaking code 3, +0.054 at code 4, +0.112 at code 8 and +0.020 at code
1, so the offset follows the trained code.

No fix is built. A quieter ring can't take the row below 0.06 UI at this code while the loop
centres on the crossings and the row measures from the best height: the logic needs a sampling
offset from the crossings that follows the trained code (the data slicers' phase against the
edge slicers'), or the loop needs an eye-centring criterion.
