# Ring noise: phase noise and figure of merit at the wrong frequency and power

L(1 MHz) and the figure of merit were quoted at the noise code's own frequency, 3.64, 3.57 and
3.96 GHz at tt, ss and ff, and on the ring's current times vring. The power that the ring costs is
what its DAC draws from the supply, and the DAC's headroom above vring is part of it.

Both are now quoted at f0 = 4 GHz with the measured κ, on the DAC's current times VDD, with the
core's power (current times vring) printed beside it as ring_core_power_uw. On the earlier
figures the change alone moves L(1 MHz) at tt from -74.0 to -73.2 dBc/Hz and the figure of merit
from 160.5 to 156.6 dB (73.8 µW from the supply against 29.8 µW in the core). The row
ring_noise_floor now names f0 and the power it uses.
