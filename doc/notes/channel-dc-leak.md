# Channel subcircuit: DC leak at an open end

The first fit used the trace's S21 between 50 ohm ports, whose DC value is 0.981 because of the 2 ohm series resistance of the trace. In a model that is matched to 50 ohm, an S21 below 1 at DC makes an open far end look like 50 (1 + S21^2) / (1 - S21^2), about 2.5 kohm, so with the transmitter AC-coupled, each RX pad would have been loaded by 2.5 kohm to ground and pulled about 9 mV below vcm. This was found by calculation, before a lane run. The fit now uses the propagation function exp(-gamma l), which is 1 at DC, and the fitted value is 0.99989. An operating point with the transmitter AC-coupled and the RX terminated to 0.45 V puts the RX pads at 0.44995 V.
