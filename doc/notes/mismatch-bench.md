# Mismatch bench: operating point and ramp lead

With threshold offsets drawn on every device, the mismatch deck's operating point came out as
NaN at ff and -40 °C for some seeds. Each seed now starts its analyses from the operating point
of the deck without mismatch, and the SR latches' outputs are held at 0 at the start of each
transient, because they otherwise start at their metastable point.

The first offsets from the coarse and the fine ramp disagreed by about 1.4 mV. The CTLE's peaking
makes its output lead a slow input ramp by about 44 ps, so a flip read against the input level of
the same instant was early. The levels are now corrected for that lead, and the two ramps agree.

Figures from development runs of `signoff sim signoff/rx.toml mismatch` at tt and ff (schematic).
