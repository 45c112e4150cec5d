# Clocking: ring enable did not force a differential state

The first ring cell held `ring_en` low with a small NMOS on `outp` to vss and a PMOS on `outn` to vring, both at the output of stage 1.
Stage 1 was still driven by its main inverters, which fought both force devices, and the ring settled with `p1` and `n1` both below 0.1 V at every corner (schematic prototype of the ring alone with an ideal 90 uA ring current).
That is the equal-output state that the enable is meant to remove.
The main pull-downs of each cell now go through a footer NMOS (`NFOOT`, gate `en`), and only `outp` has a force NMOS (`NFORCE`, gate `enb`).
With the footer off, stage 1 can only pull `outp` up through its main PMOS at vring, which the force NMOS overpowers, and the latch pair pulls `outn` to vring.
Stages 2 to 4 keep their footers on and their force devices off, so every phase node carries the same load.
In `benches/ringstart.sp` run on the schematic with `ring_en` held low for the first 1 ns, stage 1 goes from the equal-output state to about 25 mV and 0.28 V at tt, and ck0 completes four full-swing cycles about 1.4 ns after `ring_en` rises at tt, ss and ff.
