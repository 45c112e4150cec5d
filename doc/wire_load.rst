=====================================
Wire-Load Study
=====================================

No analog block of the slice is drawn on ASAP7, so every local net carries an estimated wire load
of 0.15 fF in every bench. This study stands in for extraction. Every margin of the
specification's table is measured again at tt, ss and ff with every local net's wire load doubled
to 0.3 fF, and set against the same margins at 0.15 fF. All figures are schematic simulations,
with the model and logic where a row says so.

1 Method
========

`make wire-load-study` runs the frontend, blocks, mismatch and lane benches at tt, ss and ff with
`signoff sim signoff/rx.toml BENCH --corner tt,ss,ff --at wire_cap=LOAD` for loads of 0.15 and
0.3 fF, one run folder a bench and load under build/wire/, and then writes the table of section 2
with `python3 benches/wire_load.py build/wire/0.15 build/wire/0.3`. The study is not a CI gate. A
missed row stops no run, and the table gives a row that was not measured as "no figure". The
table's generator exits non-zero while any figure is missing, which is so for these runs, made
before the lane printed the AMI rows. The figures in section 2 were made by the target's own
commands, run one bench at a time on this machine from the sources of commit 0a990cc, before
the lane bench's ring slope run, restart probe and eye-middle reference, and before the mismatch
bench's faster clock sources. The study was not run again on the present sources.

2 Results
=========

The table below gives each row of the specification and of the project's own on these benches,
at each corner, with both loads. The margin is the distance to the nearer limit, positive where
the row holds, in the row's unit. The limits hold at every corner here, although most rows are
judged at one corner in sign-off.

.. include:: wire_load_table.rst

3 Findings
==========

Every row of the specification that was measured holds with the wire loads doubled. The lane
carries PRBS7 without error at every corner at 0.3 fF, on the same number of compared bits. The
largest move of a specification row is the slicers' resolve time, which rises by 4.8 ps at tt
and 7.0 ps at ss (7 % of its 100 ps limit), because each slicer's internal nodes carry twice the
wire load. The eye moves by at most 2.1 mV in height and 0.016 UI in width, the energy rises by
1.5 to 2 %, and the boost, return loss, DAC step, acquisition and offset sigma hardly move (at
most 0.04 dB, 0.002 %, 0.012 µs and 0.02 mV). The ring's span moves down by 1.3 to 1.9 %, well inside its
reach rows.

Three things fail at 0.3 fF and are stated here plainly.

* The mismatch bench stopped at ff. In the resolve run of seed 12, slicer d1 gave no falling
  output within 250 ps of its clock edge with its input 10 mV beyond its measured offset, so the
  bench gave no figure at that corner. The run's input levels settle only to about 1.5 mV of
  their targets, and the slicer's offset at 0.3 fF was not measured again before that run. The
  cause was not isolated further.
* The lane's own ring row misses at ff (0.060 % against 0.03 %) and the phase drift misses there
  (-0.145 UI against 0.1 UI). The ring's model is corrected from the short whole-slice settling
  run, whose weakness already shows at ss with 0.15 fF (doc/notes/lane-settle-fit.md). It was not
  isolated further at 0.3 fF. The block would need a faster ring supply, or the bench a longer
  settling run.
* The lane's start-phase row misses at every corner at both loads, as listed in signoff/pending.

The largest move against its limit is that of the lane's ring row at ff, 178 % of the row's
0.03 %.
