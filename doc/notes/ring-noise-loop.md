# Model: the phase loop loses the phase in the ring's measured noise

With the ring's and the DAC's noise measured by the blocks bench and carried by the model, the
real `rx_logic` on the model (`signoff sim signoff/rx.toml blocks --corner tt,ss,ff`, model and
logic, block parameters from the schematic) tracked with 0.286, 0.284 and 0.286 UI rms of
sampling-phase error over 100,000 updates after lock at tt, ss and ff. The peak reached 0.5 UI,
the phase slipped a whole UI 5,781 to 7,067 times, and the lock test failed 33 to 42 times in
the tracking gear. The same runs without noise gave 0.029 to 0.043 UIpp of dither.

The DAC's reference is a 3.9 µA current through 125 kΩ filtered at 51 to 139 MHz, and its
noise walks the ring 4.6 to 5.0 ps/√ns. The ring's own devices add 1.6 to 1.9 ps/√ns at about
30 µW. The tracking gear moves the phase by at most 0.3 ps every 4 ns, and the loop's latency
from the sampling instant to the ring's frequency is 5.9 to 7.8 ns. A NumPy model of the
tracking gear (model/loop.py) swept the proportional step at that latency and κ and found its
best step at 0.61 to 0.77 % of the ring's frequency, which still leaves 0.24 to 0.25 UI rms.
No step of today's loop meets the 0.020 UI row, since κ√D alone is about 0.2 UI.

The noise is fixed at its cause: a reference of larger current in strong inversion, filtered
well below the loop's bandwidth and independent of the supply, then the ring's power for its
own κ, then the loop's latency and step from the model's sweep. Until then the row phase_error
and the acquisition rows that fail with the noise on stand in signoff/pending, and the logic
bench's cases that need the loop to hold lock fail with it.
