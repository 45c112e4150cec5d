# Mismatch bench: CPU time

The mismatch bench took 791 to 874 CPU seconds a corner in the stored runs of `signoff sim
signoff/rx.toml mismatch --corner tt|ss|ff` (schematic, wire_cap 0.15 fF, in
build/wire/0.15/mismatch), against the 10 CPU minutes a corner that Receiver Slice
Architecture, section 7, allows it. Its transients now run on behavioural clock sources, with
the static codes tied to their rails and a 2.5 ps limit on the time step, and the bench takes
379 to 466 s a corner. The offset sigmas stay within 0.013 mV of the stored runs, the worst
offset within 0.004 mV and the resolve time within 0.11 ps. The seeds, the sigma of the draws
and every input schedule are unchanged.

Every figure below is from ngspice 45 with one thread. The single-seed studies are copies of the
stored sweep and resolve decks, cut to one seed and run with `ngspice -b` and `rusage all`. The
machine was shared, and the same deck took between 10.5 s and 17.0 s in one hour, so CPU times
of single runs are good to about 30 %. Counts of time points and iterations are exact.

## 1 Where the time goes

The sweep and the resolve runs took 88 % of the bench, 18 to 20 s a seed each for 2.5 to 2.8 ns
of simulation. Loading the 220 BSIM-CMG devices took 87 to 89 % of each transient, 6 to 12 µs a
device and Newton iteration with the load of the machine, and factoring and solving took 7 to
8 %. The step sat at the 2 ps limit except after the clock sources' PWL corners. There are 32
of them a period (eight phases, two ramps, two corners each), and after each ngspice restarts
at a tenth of the step and climbs back over four more points. The table below gives the sweep of
seed 1 at tt (2.71 ns) as each change was added.

| Deck | Time points | Newton iterations | Transient load time |
|---|---|---|---|
| as stored: PWL clocks, codes from kit inverters, 2 ps | 1,918 | 7,046 | 14.9 s, 12.0 s |
| behavioural clock sources | 1,379 | 5,285 | 10.7 s, 8.8 s |
| and codes tied through 1 kΩ | 1,379 | 5,234 | 9.5 s, 7.9 s |
| and a 2.5 ps limit | 1,108 | 4,430 | 6.0 s, 5.5 s |

The two load times are two passes over the four decks, one after the other.

## 2 Changes

Each clock driver's input is a behavioural source, `v=pwl(time, ...)`, with the same points as
the PWL source it replaces. It sets no breakpoints, so the step stays at its limit through the
ramps. The kit inverters still drive the clocks. The driven clock edges moved by up to 0.06 ps,
and the resolve times of seed 19 at tt by 0.12 ps on average and 0.18 ps at most.

The eight static codes are tied to vdd_dig or ground through 1 kΩ, the order of a driver's
on-resistance, in place of 16 kit-inverter devices and their parasitic networks. This took the
deck from 220 to 204 devices. Ideal sources on the code nets stalled a resolve run at ff within
its first picosecond ("timestep too small" on a source's branch current), and nets tied straight
to the rails cost 56 rejected points and 80 % more iterations in the same run. With the
resistors the resolve times of seed 6 at ff were those of the inverters to within 0.001 ps.

The step limit is 2.5 ps. At ff (-40 °C, 0.735 V) a 3 ps limit stalls 19 of the 20 sweeps, 15
of them within 0.35 ns of the start, and no smaller step converges after the first failure. In
the one examined (seed 6, at 162.5 ps) the SR latches of phase 0 were flipping. A 2.75 ps limit
ran all 20 sweeps and five resolve runs there without a rejected point, so 2.5 ps keeps a tenth
of the step in hand. Against 2 ps it saved 15.5 % of the sweeps' iterations at ff (91,838
against 108,707 for the 20 seeds). With the changes above it moved single resolve times, against
the stored runs, by up to 0.42 ps at ff, 0.16 ps at tt and 0.13 ps at ss.

## 3 Left as they were

The following were tried or priced and not changed.

- `.option klu` gave the same time points, iterations and waveforms, and factoring took 0.67 s
  against 0.69 s of a 14 s transient. The matrix is small and the device load dominates.
- The gear method gave 5,476 iterations against 5,285 on the sweep of seed 1, and moved a
  decision.
- Dropping the wire loads on the source and DC-block nets left the points as they were and the
  iterations within three.
- Every offset is the middle of a 4 mV bracket, so a schedule that moves the levels that a
  slicer samples moves its offset by up to 4 mV and the sigma by about 0.1 mV. The start,
  holds, settling and read instants therefore stay. The resolve runs end within 0.3 ns of the
  shortest schedule of four pairs with one high slot.

Where a slicer's input lies within some tens of µV of its threshold, the decision can change
with the time grid and moves that slicer's offset by one bracket. At ff the final bench moved
six of the 160 slicers so (one of them, seed 14's d1, found by the sweep's fine ramp instead
of a refine run), and at tt and ss none.

## 4 Bench results

The runs below were made with `signoff sim signoff/rx.toml mismatch --corner tt|ss|ff` into a
scratch folder, schematic, wire_cap 0.15 fF. In the same session the committed bench was also
run directly (`python3 benches/mismatch.py` with the header and netlist of those runs) at tt and
ff. It gave the stored figures exactly, in 719 s and 709 s. The table below sets the stored runs
beside the final bench. The first step, behavioural clocks and tied codes at 2 ps, took 614 s at
tt with figures within 0.01 of the final ones.

| Figure | tt stored | tt now | ss stored | ss now | ff stored | ff now |
|---|---|---|---|---|---|---|
| offset_sigma_mv | 4.885 | 4.885 | 4.827 | 4.827 | 4.800 | 4.811 |
| offset_ctle_sigma_mv | 1.489 | 1.489 | 1.287 | 1.287 | 1.659 | 1.659 |
| offset_slicer_sigma_mv | 4.435 | 4.435 | 4.462 | 4.462 | 4.263 | 4.276 |
| offset_worst_mv | 16.252 | 16.250 | 14.110 | 14.106 | 13.139 | 13.138 |
| resolve_ps | 31.59 | 31.49 | 42.05 | 41.99 | 23.93 | 23.85 |
| devices | 220 | 204 | 220 | 204 | 220 | 204 |
| refined_slicers | 7 | 7 | 8 | 8 | 7 | 6 |
| cpu_sweep_s | 369.0 | 200.4 | 322.3 | 150.7 | 374.5 | 223.2 |
| cpu_wide_s, cpu_refine_s | 19.6, 78.7 | 10.9, 41.9 | 17.0, 78.7 | 6.5, 30.9 | 19.1, 80.2 | 11.6, 33.1 |
| cpu_resolve_s | 394.1 | 199.6 | 363.8 | 184.4 | 390.4 | 191.4 |
| cpu_seconds | 870.8 | 458.9 | 790.6 | 379.3 | 873.8 | 466.1 |

The final runs were made two at a time beside other simulations, at a load of about seven on
eight cores. The committed bench took 17 % (tt) and 19 % (ff) fewer CPU seconds in
this session than in the stored runs. Scaled by those ratios, the final bench would take about
556 s at tt and 575 s at ff under the stored runs' conditions.
