# DAC noise: the frequency's slope against current was taken from a global fit

The DAC's κ scales with the exponent α of the ring's frequency against its current. It came from
a quadratic fit through runs spanning every band, and a lane run had found the fit's local slope
1.25 to 1.31 times too shallow, which would have put the DAC's κ near 6 ps/√ns instead of 4.8.

The ring runs now make two loaded runs at fine ±16 about the noise code and take α from the
DAC's current at each run's own vring, α = ln(f+/f−)/ln(I+/I−). The ring bench gives 0.802,
0.755 and 0.869 at tt, ss and ff against the fit's 0.807, 0.764 and 0.858, within 1.4 %
(`signoff sim signoff/rx.toml ring --corner tt,ss,ff`, schematic), so the DAC's κ moves by as
little: 4.74, 4.91 and 4.62 ps/√ns. The lane's slope run still reads 1.31, 1.28 and 1.25 times
the model's slope (lane bench). Its short window after a 16-code step holds the fine legs' charge
dump into vring (doc/notes/ring-dac-leg-charge-dump.md), which the loaded runs, started with
their legs already in place, do not see; that is the likely cause, and no run has separated the
two yet. The DAC's κ and the loop model's LSB step both use the local α.
