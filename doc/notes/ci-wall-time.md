# CI: the slice's sign-off ran past the aim of 30 minutes

A clean-clone run of `.ci/run` of c561e99 took 2,762 s, with the sign-offs one after another.
Three causes were fixed then: the benches of one corner made the same block runs (they now
share them in the sign-off run's folder `block_runs/`, keyed by a digest of their inputs and
made under a lock), signoff started the flow about ten minutes late (`make test` gives it
twelve jobs), and the jobserver's flags broke the flow's own make (the sign-off recipes unset
MAKEFLAGS). The clean-clone CI run of the following release still took 2,041 s.

A run of `signoff run -j 12 signoff/rx.toml` in a clean clone of c07731c, with other work on
up to four of the eight cores, took 46 minutes and 18,069 CPU seconds: rows 33 minutes and
faults 792 s. The table below gives where the CPU went, from the benches' own figures of that
run.

| Part | CPU seconds |
|---|---|
| Block runs, three corners (model's runs and noise runs) | 2,905 |
| Lanes beyond their block runs | 2,863 |
| Mismatch | 1,323 |
| Flow | about 1,240 |
| Logic cases (Icarus) | about 1,300 |
| Ring bench, three corners, which made its own ring runs again | 1,001 |
| Tracking beyond its block runs | 636 |
| Blocks bench beyond its block runs | 593 |
| Faults (the blocks bench at three corners for the fine-bus fault, the ring bench at three for the band fault) | about 5,000 |

Twelve jobs started at once, so the block runs of each corner took 11 minutes instead of two,
and the lanes, which waited for every block run including the noise runs, started their
transients 21 minutes into the run.

The fixes:
1. The shared block runs come in two stages, each made once under its own lock: the runs that
   the model needs, then the ring's and the DAC's noise runs (`block_runs.shared_run`,
   tests/test_block_runs.py). The ring bench takes the first stage alone. A lane that went on
   after the first stage took the cores from the blocks bench, which then missed its 20 minutes
   at every corner in the loaded CI run below, so the lane waits for the noise runs again.
2. Inside the sign-off run the ring bench reads the lanes' ring runs and adds only the fine
   DAC's linearity (`--part ring-shared`); the crossed corners still run `--part ring`.
3. The logic cases run in Verilator (the reset case in Icarus, for its unknown values), and
   so do the blocks bench's acquisition runs and the lane's trainings. The logic bench took
   204 s instead of 823 s with the same 15 failing cases, and the blocks bench at tt gave
   the same lock times and frequency errors to the last digit.

With them, a run of `signoff sim signoff/rx.toml ring lane --corner tt` started the lane's
transient six minutes in and ended in 17 minutes with the figures of the run before (0 errors
in 336 bits, eye 155 mV, ring -0.0005 %, start -0.038 UI, drift 0.035 UI).

A fourth change was tried and taken out. The benches whose figures nothing waits for (the
mismatch and logic benches, the blocks and tracking benches after the model's runs) lowered
their own priority so that the lanes kept the cores. In the clean-clone CI run of fcb22b3 the
sign-off is CPU-bound, so those benches starved: the blocks bench missed its 20 minutes and the
mismatch bench its 25 at every corner, and the fine-bus fault, whose row then had no value
without the fault either, failed. signoff's time-outs are wall time, so no bench may run below
the others' priority. That run took 2,901 s, with another worker's ring and DAC runs on four
of the eight cores for most of it, and its lanes started their transients 18 minutes in.

The clean-clone CI run of the commit that took the lower priority out ran beside the same
other worker, reniced only after 20 minutes. The crossed corners' sign-off failed there: its
ring and ringstart runs at slow_cold missed their 15 and 10 minutes, where the run of fcb22b3
had passed them in 714 s. A crossed corner's ring bench makes every ring run again at five
corners, about 330 CPU seconds each, beside the slice's rows, so those time-outs hold little
margin in a loaded run. No run of this configuration was made on a quiet machine.
The crossed configuration's ring bench now waits 30 minutes and its ringstart deck 20, since
CI runs that sign-off beside the slice's; no run has been made with these waits.
