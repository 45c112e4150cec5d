# CI: 46 minutes against the aim of 30

A clean-clone run of `.ci/run` (CI=true, empty HOME, nothing beside the clone, no other load on
the machine) took 2,762 s. Its stages, as `.ci/run` now prints them, were: system packages 3 s,
build 7 s, pytest 63 s, `signoff run signoff/rx.toml` 2,444 s and `signoff run
signoff/rx_crossed.toml` 245 s. Of the first configuration's time, the rows took 1,251 s and the
faults 1,191 s.

The rows end with the flow and the three lanes, about 17 minutes each, which the configuration
now lists first so that they start at once. The blocks bench was split from the tracking run
so that a circuit fault can move a model row on a short bench, and the tracking bench makes the
same block runs again, about 9 CPU minutes a corner. The faults cost most: signoff runs a fault's
corners one after another, and the fine-bus fault reruns the blocks bench at tt, ss and ff, about
6.7 minutes each (ss 06:55 to 07:01, tt to 07:08, ff to 07:15 in that run), where the other faults
end within 9 minutes.

Within a corner the blocks bench runs its ring runs in one chain beside the slicer and demux runs
(ring alone, the four shape runs, the loaded run, sixteen DAC decks, the two runs at fine ±16 and
the five kicks), then the noise runs two at a time, then the two trainings. Running the shape
runs, the DAC decks and the ±16 runs side by side, and the noise runs three at a time, would
shorten a fault's corner, but the fault stage would still take about 15 minutes. Meeting 30
minutes needs the model row's fault on a bench of a minute or two a corner, or faults whose
corners run side by side.
