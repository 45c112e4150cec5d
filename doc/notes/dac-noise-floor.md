# Blocks: the DAC's noise has a floor that the one-corner reading left out

The blocks bench's .noise run of `ring_dac` at tt (`signoff sim signoff/rx.toml blocks --corner
tt`, schematic) falls past its corner and flattens again above 1 GHz, at 5.56 pA/√Hz up to the
sweep's top at 10 GHz. The earlier reading took one plateau and one corner: the whole plateau,
27.86 pA/√Hz, as the reference and its half-power point, 82.4 MHz, as its corner. It gave the
model no noise past that corner, where the output legs' own noise still reaches the ring.

The bench now fits the spectrum as the filtered reference's first-order low-pass and a floor.
The table below gives the tt run before and after the change, on the same spectrum.

| Figure | One corner | Reference and floor |
|---|---|---|
| Reference density, pA/√Hz | 27.86 | 27.33 |
| Reference corner, MHz | 82.4 | 78.1 |
| DAC's κ (reference), ps/√ns | 4.738 | 4.648 |
| Floor density, pA/√Hz | none | 5.56 |
| Floor's κ, ps/√ns | none | 0.946 |
| Largest error of the fit in density | | 8.3 % |

The floor holds 4 % of the plateau's power, so the reference's κ falls by 1.9 %. Its corner
falls by 5.2 %: with the floor taken out, the remaining low-pass reaches half its own level at
a lower frequency than the sum does, by √((S_r + S_w) / (S_r − S_w)), about 4 %, and the
measured fall, a little slower than first order near the corner, adds the rest. Below the
corner the total is unchanged: 4.648 and 0.946 ps/√ns in quadrature make 4.743 ps/√ns.

The floor's 0.95 ps/√ns is more than the ring's own 0.85 ps/√ns, and no loop follows it. Once
the reference is filtered below 1 MHz, the floor is what is left of the DAC: alone it nearly
fills the 1.0 ps/√ns of the best rows in Receiver Slice Architecture, section 9, so the
degenerated output legs must bring it down as well.

A first version of the fit called the part with the lower corner the reference. On a spectrum
with one plateau, the optimiser returned a second part many decades down with a corner below
the real one, and that part became the reference. The fit now drops a part that is nowhere half
of the fitted spectrum before it orders the parts by their corners.

The model's acquisition rows moved with the noise entry: lock 17.30 to 21.27 µs and the
frequency error 0.076 to 0.152 % at tt. With today's entry and a zero floor, the new model
gives 17.3005 µs and 0.0759 % exactly. Over input-noise seeds 1 to 4, today's entry gave 14.2
to 17.3 µs and 0.011 to 0.138 %, and the new entry 17.3 to 21.3 µs and 0.038 to 0.152 %. The
entry with only the floor or only the refitted reference changed gave 17.3 to 31.8 µs over
seeds 1 and 2. The loop slips the phase about 5,500 times in 100,000 updates. Its lock time
and lock error are draws of that noise, and any change to the entry moves them.
