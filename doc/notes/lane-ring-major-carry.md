# Lane: ring row missed at ff where the loop toggles the fine DAC's major carry

After the data path moved onto clk1g and the sigma-delta carry of `cdr_filter` was registered,
the lane run at ff (`signoff sim signoff/rx.toml lane --corner tt,ss,ff`, schematic with the
model and logic) missed its ring row: the ring ran 0.048 % faster than the corrected model over
the compared bits, against 0.03 % allowed, and the phase drifted -0.082 UI. tt and ss met the row
(-0.018 and 0.019 %). The trained code was the same as before the change (band 11, fine 304.78,
peaking code 6), and so was the settling run, which measured 4.00019 GHz with the fine code held
static at 305, where the corrected model also gives 4.00019 GHz.

The difference lies in the codes that the loop visited. Weighted by time over the run, the kit
inverters that drive the DAC held 303 for 20 %, 304 for 27 % and 305 for 53 % of it, a mean of
304.3, where the model gives 3.9995 GHz. The ring ran at 4.0014 GHz. Before the change the loop
visited 304 to 307 and the row read -0.002 %. Between 303 and 304 five bits of the binary fine
DAC switch at once, and the trace shows the code passing through 288 and 319 for a few
picoseconds at each such step (0.16 % of the time). Codes 304 to 307 switch one or two bits.
These figures point to the DAC's transitions: the ring ran about 1.5 fine steps faster while the
code toggled across the major carry than the static runs that correct the model give, so the
model does not describe it there. This was inferred from the one run and not measured apart.
Which codes the loop visits in a 400-bit run depends on the start phase and the dither pattern,
and the registered carry changed that pattern.

The row stays listed in signoff/pending until the fine DAC is retimed or segmented so that a
one-LSB step switches few bits. A static run at 303 and 304 and a toggling run across that carry
in the settling deck would measure the glitch directly; neither was run.

In the clean-clone CI run of 24e38ea, whose block runs leave the demux out of the ring's loaded
runs (doc/notes/ring-runs-without-demux.md), the lane at ff visited fine codes 288 to 319 again
and its ring read 0.022 % off the corrected model (0.0004 % at tt, 0.017 % at ss; lane bench,
schematic), inside the row's 0.03 %, so the row is met. The carry's charge dump is still there:
the figure sits 0.008 % inside the limit, and the steered legs of the quieter DAC are still the
fix that removes it.
