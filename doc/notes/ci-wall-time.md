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

## The run of 3aedb77 and its causes

The clean-clone CI run of 3aedb77 failed after 3,002 s: the slice's sign-off took 2,981 s, the
blocks bench at ss missed its 20 minutes, and the fine-bus fault, whose row then had no value
without the fault either, failed. Causes:

1. Every run of the logic built its own Verilator model: the logic bench's 18 Verilator cases,
   two trainings in each blocks, lane and tracking bench, and the fine-bus fault's copies, about
   40 builds of 45 CPU seconds, each compiling with as many jobs as there are cores.
   Fix: a signoff run builds once for each set of sources and simulator, under a lock, in its
   folder `logic_builds/` (`harness.build`, tests/test_simulators.py); a later run builds into
   the same folder without forcing, which Verilator and Icarus find up to date in a fifth of a
   second.
2. The band fault's copy ran the ring bench, which made every block run at three corners.
   Fix: the band steps have a bench of their own (`python3 benches/blocks.py --part band`: the
   clocking block alone at five codes and the DAC's currents, 66 CPU seconds and 24 s at tt),
   whose figure is the one the ring bench printed, 4.449 % at tt; row band_order reads it, and
   the band fault's copy gives -60.4 % at tt.
3. The crossed corners' ring bench made the loaded runs either side of the code near the
   target, which only the noise runs and the kicks use. Fix: `--part reach`, 185 CPU seconds
   at slow_cold, the same reach (1.048 and 4.617 GHz).
4. The lane waited for the noise runs, which it does not use without its noise sources. Fix:
   it takes the model's runs alone (as in e1cee8b), now that the builds no longer crowd the
   blocks bench, whose wait is 30 minutes.
5. signoff gives each of the five faults a fifth of its jobs, and with twelve the fine-bus
   fault's copy ran two corners and then the third. Fix: fifteen jobs.

The clean-clone CI run of 079670c with these fixes passed (exit 0, SIGNOFF OPEN with only the
listed rows, every fault caught) in 2,273 s: system packages 3 s, build 8 s, the crossed corners
662 s and pytest 1,174 s beside the slice's sign-off, 2,262 s, of which rows 1,664 s and faults
597 s. The lanes' pre-transient runs waited on the block runs until 8 minutes in and then ran
at a quarter of a core each, so their transients started 18 minutes in, and the flow, at a
third of its three threads, ended at 27 minutes. The fine-bus fault's copy took 540 to 583 s a
corner, half of it in the loaded and noise runs.

Two more fixes followed: the ring's loaded and noise runs without the demux
(doc/notes/ring-runs-without-demux.md: the block runs at tt took 392 CPU seconds instead of
821), and the lanes, the block runs they wait on and the flow at a niceness of -5, ahead of
the other benches (`command.ahead`, root only; the mismatch and ringstart waits are now 40 and
20 minutes).

The clean-clone CI run of 24e38ea (CI=true, empty HOME, nothing beside the clone) took 1,764 s:
system packages 3 s, build 9 s, the crossed corners 768 s and pytest 1,276 s beside the slice's
sign-off, 1,752 s, of which rows 1,379 s and faults 372 s. The block runs of the three corners
were made 3.3 to 3.8 minutes in, the lanes started their transients 10.5 to 11 minutes in and
the last lane ended 23 minutes in, with the flow 40 s before it; every other bench had ended by
19.5 minutes. The fine-bus fault's copy took 277 to 303 s a corner, and the layout fault's
clean copy, which ran the flow to placement at the default priority, 309 s before its own run;
flow/run now takes the flow's priority too, and the noise runs of a corner run six at a time.
That sign-off failed on one listed row that had come within its limit (lane_ring_error, 0.022 %
at ff), which is now out of signoff/pending.

The clean-clone CI run of 5516636, with those two changes, passed (exit 0, SIGNOFF OPEN with
only the listed rows, every fault caught) in 1,750 s: system packages 5 s, build 10 s, the
crossed corners 760 s and pytest 1,259 s beside the slice's sign-off, 1,735 s, of which rows
1,392 s and faults 342 s. Its figures are those of the run of 24e38ea to the last digit. The
flow ended last among the rows, 23.3 minutes in, and the lanes 21.0 to 22.9 minutes in. The run
stays within the aim of 30 minutes by about 50 s, on this machine with nothing beside it.

The clean-clone CI run of a1b0254, whose changes since 5516636 are notes, pending reasons and
the datasheet, passed with the same figures in 1,944 s: system packages 3 s, build 9 s, the
crossed corners 793 s and pytest 1,424 s beside the slice's sign-off, 1,932 s, of which rows
1,534 s (the flow last, the lanes 1,399 to 1,500 s) and faults 397 s. Every stage ran about
10 % slower than in the run of 5516636 on the same machine with nothing beside it, so the aim of
30 minutes holds only with that much luck; row ci_wall_time in signoff/pending keeps it open.
The next levers are the flow's detailed routing (1,564 CPU seconds of its 2,400, two full
rip-up passes from about 1,400 violations) and the lanes' pre-transient runs.

The clean-clone CI run of aa5bd2a, whose change since be44f10 is document text, passed with the
same figures in 1,350 s: system packages 3 s, build 34 s, the crossed corners 597 s and pytest
899 s beside the slice's sign-off, 1,313 s, of which rows 1,068 s and faults 244 s. Every stage
ran 20 to 30 % faster than in the run of 5516636, on a machine of 8 cores with nothing beside
it; the work done was the same, as the figures show. The clean-clone CI run of 678f8c9, whose
change is text in signoff/pending and this note, passed with the same figures in 1,161 s: system
packages 3 s, build 7 s, the crossed corners 535 s and pytest 792 s beside the slice's sign-off,
1,151 s, of which rows 933 s and faults 216 s; its flow bench took 1,321 CPU seconds and 806 s
of wall time. Over five runs CI's wall time is 19.4 to 32.4 minutes, a spread set by the
machine's speed, so the aim of 30 minutes still holds only with luck and ci_wall_time stays open.
