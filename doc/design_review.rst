=====================================
Design Review of the Receiver Slice
=====================================

The plan was reviewed against the specification before design work, by reading and arithmetic
with small behavioural calculations, and was fixed before any block was drawn. A second reading of
the plan added four cases (SR1 to SR4), and a review of the training chain against the built
lane added five (TR1 to TR5). Runs at crossed corners found that the ring's reach and the
CTLE's boost failed there (CR1, CR4), and a review of the fixes from the specification and the
changed plan alone added a faster crossing to CR1 and found CR2 and CR3. A review of the noise,
timing and trim plan after the flow and the AMI model were built found RN1 to RN8, and a review of
the noise figures as built found RN9 to RN14. This table keeps each fault, its failing case, its severity, the
fix and the test or run that covers it. A fix that waits for a part not built yet says so and has
a row in signoff/pending. Figures in the failing cases come from that arithmetic. Figures in the
last column name the run that made them: `signoff sim signoff/rx.toml BENCH --corner tt,ss,ff`
on this machine (schematic, and model or logic where stated), or the logic bench on the model.

1 Review Table
==============

The table below lists every fault and its present cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The lane held `band` and `fine` at one code for up to 600 bits. Half a code step of
       frequency error drifts the phase 0.12 to 0.30 UI, against 0.175 UI of margin each side of
       the slow eye.
     - high
     - The lane closes the loop with the real `cdr_pd` and `cdr_filter` in d_cosim from the
       trained integrator. The ring table is measured with the lane's loads, and the ring starts
       from a recorded steady state.
     - The lane bench runs `lane_loop` (word_mux, cdr_pd, cdr_filter) in d_cosim on the
       transistor clk1g and prints `phase_drift_ui`, held within ±0.1 UI by the row
       `lane_phase_drift`: -0.009, 0.003 and 0.006 UI at tt, ss and ff (lane bench, schematic). The recorded run at
       ss with `fine` one LSB off and the transmitter 300 ppm off was not made.
   * - DR2
     - With a 0.04% step and four updates of latency the dither exceeds 0.1 UI, and a residual of
       0.17% after the fine search is four times the one-LSB kick, so the loop does not pull in.
     - high
     - A 10-bit fine DAC at 0.02% (0.025% at most), the proportional path within two updates,
       and an acquisition gear (6 LSB) before the tracking gear (1 LSB).
     - The blocks bench prints `dac_step_pct` (0.027, 0.024 and 0.028 % at tt, ss and ff, schematic; above the
       plan's 0.025 % at the lowest bands, within the specification's 0.1 %). The logic bench
       locks at fine steps of 0.015 and 0.025 % with tracking dither of 0.022 (both) UIpp.
   * - DR3
     - With the transmitter at a bit level through the operating point, the DC blocks store half
       the swing and no block value both holds droop and settles in the lane's time.
     - high
     - The bench transmitter holds 0 V differential through the operating point until the
       pattern starts, and the blocks are 100 nF per leg.
     - The lane bench starts the PRBS7 on its run of seven ones and prints
       `slicer_mean_diff_mv` over the compared bits (-2.0, -1.3 and -1.3 mV at tt, ss and ff, schematic).
   * - DR4
     - Split-tail mismatch reaches the input as dI times RS/2, 8 mV for two stages with 64-fin
       tails, above the whole offset row.
     - high
     - CTLE tails of 500 fins or more, or resistor tails. The CTLE gets 4 mV of the 6 mV
       target.
     - The mismatch bench (20 seeds, 220 devices, schematic) gives 4.89, 4.83 and 4.80 mV of
       offset sigma at tt, ss and ff, of which the CTLE's share is 1.49, 1.29 and 1.66 mV and
       the slicers' 4.44, 4.46 and 4.26 mV (runs of `make wire-load-study` at 0.15 fF).
   * - DR5
     - The RX pad capacitance stood in both the channel and `term`, about 480 fF per leg and
       5.7 dB of return loss in the lane.
     - medium
     - The channel is the trace alone. The RX pad is in `term`, the TX pad in the bench
       transmitter, and every bench uses the same `term`.
     - tests/test_netlists.py checks that the lane and frontend decks put the same capacitance
       on `rxp`, 280 fF or less, and that the channel netlist has no capacitor at its ends.
   * - DR6
     - RS times CS is 0.64 of nominal at the fast corner, so a stage sized for the slow corner
       loses its top boost and the CTLE search can find no balance.
     - medium
     - The greatest peaking code gives 13 dB or more at the fast corner too, and a search whose
       difference keeps one sign takes the end code and sets a flag.
     - The frontend bench prints boost at tt, ss and ff, and the row `boost_high_fast` holds the
       greatest code at 13 dB or more at ff (18.2 dB, schematic). On the measured front end the
       logic bench's channel_long case ends on code 10 and its channel_short case on code 3,
       because the least code is flat and the greatest code equalises twice the trace, so both
       fail their end-code checks and are listed as out of reach (pending
       rx:spec:logic_failures, doc/notes/logic-end-code-attempt-1.md to -3.md). channel_short_typed ends on
       code 0 with the flag on the typed-in CTLE, and the CTLE search's unit test drives both
       end codes and the time-out.
   * - DR7
     - A band search at mid code can keep a band whose fine range stops short of the target, and
       the fine sum can wrap.
     - medium
     - Band search at a quarter of the fine range, a band move when the fine code ends near an
       end, a clamped fine sum, and a failure code for a far last count.
     - The logic bench's band_edge_low, band_edge_high, fine_end_low, fine_end_high and
       band_move cases lock on the measured ring model, and the unreachable case ends in
       `train_fail` with code 3. The band move is also checked after the refinement, because the
       measured fine curve bends (doc/notes/logic-band-move-after-refinement.md). The fine sum
       clamps in the cdr_filter unit test.
   * - DR8
     - Mismatch runs, the lane and faults at every corner exceeded the CI time.
     - medium
     - Compact demux flops, a 450-device mismatch deck, minutes set on each bench, and faults
       aimed at the short benches.
     - The lane bench solves the whole slice with KLU (doc/notes/lane-cpu.md), scales its prerun
       by the ring supply's time constant and prints `cpu_seconds`: 1,283, 1,307 and 1,355 CPU
       seconds at tt, ss and ff in the lane runs of `signoff sim signoff/rx.toml lane --corner
       tt,ss,ff`, made three at a time beside other work on 8 cores, and 1,380, 1,422 and 1,491
       in the CI run of `.ci/run`, against the plan's 1,500. The mismatch bench runs on
       behavioural clock sources and takes 379 to 466 CPU seconds a corner (doc/notes/mismatch-cpu.md),
       495 to 512 in the CI run, against the plan's 600. The flow bench takes about 3,400 to 3,900
       CPU seconds against the plan's 600 (pending flow_cpu_budget, doc/notes/flow-run-time.md). The faults aim at the
       frontend, blocks, logic and flow benches.
   * - SR1
     - The far end is idle at bring-up. The slicers decide by their own offsets, every update
       votes one way, the integrator runs to its clamp, and nothing restarts the search.
     - high
     - A lock test before leaving the acquisition gear and during run, reacquisition from the
       searched code when it fails, `train_fail` at the time-out, and `locked` defined by the
       test.
     - The logic bench's idle_then_data case: no `locked` during 20 µs of idle far end, then
       lock 3.2 µs after the data start. An acquisition time-out sets `train_fail` and
       keeps reacquiring (doc/notes/logic-idle-acquisition.md).
   * - SR2
     - With a 0.17% residual and a fast ring, a 16-LSB kick and 3.5 updates of real latency
       overshoot the phase by 0.55 UI, and the loop slips.
     - high
     - Replaced by TR2: the fine code is computed from a measured slope and refined, and the
       acquisition kick is 6 LSB.
     - See TR2.
   * - SR3
     - An equal count in an early 256-cycle window keeps a fine bit that later trials can't
       undo, leaving the code 8 LSB off and failing a good ring.
     - medium
     - Replaced by TR2: no binary fine search is left.
     - See TR2.
   * - SR4
     - A current-fed ring of cross-coupled inverter pairs can latch with both outputs of each
       stage equal, and the lane starts it already running, so no row sees it.
     - high
     - ring_en low forces a differential state in the ring.
     - The ringstart bench starts the ring from the equal-output state at every corner, with the
       real slicer, demux and divider clocks on its phases, and the project's row `ring_start`
       requires four full-swing cycles within 1000 ns: 1.62, 1.63 and 1.55 ns at tt, ss and ff.
   * - TR1
     - The lane's loop moves the phase at most about 0.06 UI in 400 bits, and a ring curve from
       block runs put the open-loop ring 0.12 % off at ss (0.32 UI of drift).
     - high
     - The lane settles the whole slice at the model's code, measures the ring there with every
       clock load, corrects the model's ring curve and trains again on it.
     - The lane bench also corrects the ring curve's slope from a short run at a second code
       (doc/notes/lane-ring-slope.md) and prints `ring_error_pct` (row `lane_ring_error`,
       ±0.03 %): -0.002, 0.022 and -0.002 % at tt, ss and ff, and `start_phase_error_ui` (row
       `lane_start_phase`, ±0.05 UI, against each eye's middle): -0.037, -0.051 and -0.043 UI,
       where the slicers' kickback moves the lane's eye 0.04 UI from the model's (pending
       rx:spec:lane_start_phase, open until the kick is neutralised, doc/notes/lane-start-phase-kickback.md)
       (schematic against the corrected model).
   * - TR2
     - A binary fine search with 1024-cycle windows, plus two 4096-cycle counts, took 36.9 µs
       before the lock test and the CTLE search.
     - high
     - A fine code computed from a slope of two 256-cycle counts, refined by one 1024-cycle and
       one 2048-cycle count. The planned budget is 24.3 µs against a 32 µs ceiling.
     - The blocks bench trains from 10 % above and below with the transmitter 300 ppm off and
       prints `lock_us` (13.97, 13.93 and 13.94 µs at tt, ss and ff) and `freq_error_pct` (0.00001 to 0.00002 %).
       The logic bench's lock cases print their lock time against the 32 µs budget.
   * - TR3
     - With the far end idle and data slicer offsets of +5, -4, -7 and +3 mV, the votes balance
       and the lock test passed with no data.
     - high
     - The lock test also needs both values from each of the eight slicers within its window,
       and the CTLE search has a time-out that keeps its code and sets a flag.
     - The logic bench's idle_then_data case with those offsets (see SR1), and the cdr_pd unit
       test of the idle pattern.
   * - TR4
     - The lane was priced at one CPU second a bit, against 1.4 to 2.6 measured.
     - medium
     - The lane's transient holds 400 bits or fewer, and the bench prints its CPU seconds a bit.
     - The lane bench's transient is 400 UI with 336, 320 and 328 bits compared at tt, ss and ff,
       and it prints `cpu_seconds_per_bit` of the whole-slice runs under KLU (1.72 to 1.88 CPU
       seconds a UI in the runs of doc/notes/lane-cpu.md, against 2.37, 2.14 and 2.32 before).
   * - TR5
     - With 3.5 updates of latency, the one-LSB tracking kicks gave 0.051 UIpp of dither, and
       0.064 UIpp at the 0.025 % step.
     - medium
     - The tracking kick lasts one clk1g cycle of each update, and the latency is measured.
     - The ring's supply lag and the demux added about two updates, so the kick is also given
       at every second update only, and the fraction reaches the DAC through a sigma-delta
       (doc/notes/logic-tracking-dither.md). The logic bench's dither case gives
       0.028 UIpp at 0.025 % against 0.032, and the lane prints
       `loop_latency_updates`: 3.75, 1.25 and 1.75 updates, a coarse figure from the kicks' delay over about twenty clk1g cycles at tt, ss and ff.
   * - CR1
     - The ring's reference current spreads with temperature, supply and RREF. With the first
       band sizes band 0, fine 0 ran at 4.26 GHz at ff, 0.665 V, 125 °C with passives at 0.8.
       The first doubling of the band segments was checked at four crossings only, and ff at
       0.735 V, 125 °C with passives at 0.8 then put band 0, fine 0 at 3.64 GHz, above the
       3.6 GHz start.
     - high
     - Band segments of 20, 40, 80 and 160 fins, and that crossing added to the crossed
       configuration (doc/crossed_corners.rst, section 5.1).
     - Rows `ring_reach_low` and `ring_reach_high` in both configurations. The blocks bench
       gives 3.25 GHz at band 0, fine 0 at ff_hot_high and 4.62 GHz at the top of slow_cold
       (schematic, `signoff sim signoff/rx_crossed.toml blocks`).
   * - CR2
     - The largest fine step is 0.024 to 0.039 % over the crossings against the plan's 0.025 %,
       so the half dither reaches about 0.023 UI at slow_cold against 0.016 UI in the eye's
       timing budget. The budget still closes, 0.023 + 0.02 + 0.05 + 0.1 = 0.193 UI against
       0.225 UI.
     - medium
     - None yet. The specification's 0.1 % row holds at every corner, and the steps are uneven
       where the fine curve bends, not on average (18 to 23.5 % over 1,023 codes).
     - The row `dac_step` and the blocks bench's `dac_step_pct`. The logic bench's dither case
       runs at 0.025 % only.
   * - CR3
     - Where the fine code lands within 16 of an end in band 0 or band 15, no band is left to
       move to.
     - low
     - The acquisition keeps the clamped code after the slope, and after refinement it ends
       with `train_fail` and fail code 1 (band).
     - The logic bench's band_edge_low and band_edge_high cases.
   * - CR4
     - The CS bank gave 11.5 dB of boost at 8 GHz with ss devices and passives at 0.8.
     - high
     - The CS bank is 1.5 times larger (doc/crossed_corners.rst, section 5.2).
     - Row `boost_high_crossed` of the crossed configuration, 13.2 dB at ss_passives_low
       (frontend bench, schematic).
   * - RN1
     - Every loop figure came from noiseless transients. The ring takes 34 µW, so even at the
       165 dB floor it walks 0.03 UI rms every 4 ns, and the tracking gear corrects at most
       0.005 UI every 4 ns.
     - high
     - The ring's and the DAC's noise are measured at each corner by the blocks bench and carried
       by the model, training, the logic bench, the AMI model and the BER estimate. The loop
       itself is not fixed yet.
     - Row `phase_error`: 0.284, 0.282 and 0.282 UI rms at tt, ss and ff, peak 0.5 UI, open in
       signoff/pending (tracking bench, model and logic).
   * - RN2
     - The DAC's reference, 3.9 µA through 125 kΩ filtered near 90 MHz, sets κ near 1.7e-7 √s,
       and the ring moves 0.23 %/mV with its supply.
     - high
     - Measured: a .noise run of `ring_dac` alone gives κ of 4.62 to 4.91 ps/√ns (1.46e-7 to
       1.55e-7 √s) with its corner at 51 to 139 MHz. The quiet reference is not built yet.
     - Blocks bench figures `dac_kappa_ps_rtns`, `dac_corner_mhz` and `ring_supply_pct_per_mv`
       (0.226 %/mV at tt), schematic. Owed by the reference's redesign.
   * - RN3
     - A proportional step of twice the walk forces dither past the 0.020 UI target.
     - high
     - A NumPy model of the tracking gear (model/loop.py) sweeps the step at the measured
       latency and κ and prints the best one, and the dither is printed on its own.
     - Blocks bench at the latency of RN10: best step 0.76, 0.70 and 0.62 % leaving 0.216, 0.209
       and 0.221 UI rms (model). Tracking bench: a noiseless dither of 0.037, 0.039 and
       0.030 UIpp at tt, ss and ff (model and logic).
   * - RN4
     - A .noise run of the ring linearises a metastable point, and a 200 ns noisy transient
       costs 25 to 45 CPU minutes a seed.
     - high
     - The DAC by .noise of `ring_dac` alone, the ring by its impulse sensitivity at two charge
       sizes in short runs, and a seeded trrandom cross-check as `make ring-noise`, outside CI.
     - Ring κ 0.81 to 1.02 ps/√ns with vring carried (RN13), linearity 0.992 to 0.997, figure
       of merit 161.8 to 162.8 dB on the supply's power against the own row of 165 dB (blocks
       bench, schematic). The cross-check of `make
       ring-noise` at tt, three seeds of 200 ns, gave 1.95 ps/√ns from the seeded sources
       against 1.99 ps/√ns predicted by the impulse sensitivity for the same held sources, 0.98
       times, within the 30 % allowed; the noiseless run's numerical walk was 0.10 ps/√ns
       (doc/ring_noise.rst, schematic, 549 CPU minutes). That run predates RN13 and has not
       been rerun.
   * - RN5
     - The jitter budget started from the noiseless width at zero opening.
     - medium
     - The budget starts from the statistical eye at 1e-12 and subtracts the closed loop's
       sinusoidal term, the loop's phase error, the kickback shift and the spacing and start
       terms.
     - Tracking bench: width left -0.32 UI at tt, ss and ff; the eye at 1e-12 is closed at tt
       and ss, whose noisy training ended on peaking code 1, and 159 mV and 0.60 UI at ff (model
       and logic).
   * - RN6
     - Trimming one slicer with its neighbours deciding one way cancels their kick with the
       offset, a ±20 mV trim can't step the threshold far enough for margining, and a vote bias
       fails the lock test's balance.
     - medium
     - Trim all slicers together after neutralisation, a threshold DAC of about ±80 mV, margin
       modes exempt from the balance condition.
     - Not built yet. Owed by the trim and margining work.
   * - RN7
     - The routed logic missed setup by 1.62 ns at the slow corner and 0.26 ns at the fast one
       on the path from the clk500 word through three 32-bit popcounts, the compare and the
       filter's sum into `fine`, and clk500 reached its registers 460 ps after clk1g.
     - high
     - One clk1g domain with `update` as an enable, votes counted on each 16-bit half as it
       arrives, and a vote that only selects among filter sums made from registers, so the
       latency is unchanged (doc/notes/flow-vote-path.md).
     - Rows `setup_slack_slow` and `setup_slack_fast`: +0.005 and +0.463 ns, hold +0.045 and
       +0.015 ns, no routing violation (flow bench, the logic's layout).
   * - RN8
     - The layout plot was white outlines on black, and the BER row's "below 1e-40" said nothing
       about margin.
     - low
     - The layout is drawn from the flow's GDS with coloured metal, die and core outlines, a scale
       bar and a title (`make layout-plot`), and the tracking bench prints the eye at 1e-12 and
       the width left beside the BER estimate.
     - doc/logic_layout.png from the flow bench's run, and the figures of RN5.
   * - RN9
     - The BER took the phase error's histogram. 20,000 correlated updates reach about 4 sigma,
       while 1e-12 needs about 7, so a Gaussian phase error of 0.06 UI rms read 10^-35.6 to
       10^-40 instead of 10^-11.9.
     - high
     - The phase error enters as its mean and a Gaussian of its rms, with the part at an applied
       SJ's frequency fitted out as a sinusoid, and the count of independent samples is printed
       (doc/notes/ber-phase-error-tail.md).
     - tests/test_phase_error_ber.py: 0.06 UI rms on a known eye gives 10^-11.83 against
       10^-11.82 by direct integration. Blocks and tracking benches print
       `ber_independent_samples`, 14,822 of 200,000 samples at tt (model and logic).
   * - RN10
     - The loop's latency took the mirror bias's settling, 2.4 ns at tt, while a fine bit
       switches a leg straight onto vring.
     - medium
     - The blocks bench's ring runs kick fine by one LSB for one clk1g cycle, at bit 0 and across a five-bit
       carry, and the loop and slice models take the measured share and tail; tau stays for band
       changes. The kicks also found the fine legs' charge dump into vring
       (doc/notes/ring-dac-leg-charge-dump.md), owed by the DAC's redesign.
     - Blocks bench: bit 0 share 0.78, 0.77 and 0.86 with tails of 0.40, 0.51 and 0.14 ns, and a
       phase 4.2 to 4.6 times the static step's. Blocks bench: latency 3.78, 3.80 and 3.67 ns at
       tt, ss and ff, against 5.9, 7.8 and 6.1 ns before (schematic and model).
   * - RN11
     - The frequency's exponent against current came from a global fit, which a lane run found
       1.25 to 1.31 times too shallow.
     - medium
     - Two loaded runs at fine ±16 about the noise code give α at each run's own vring; the
       DAC's κ and the loop's LSB step use it (doc/notes/dac-kappa-local-slope.md).
     - Ring bench: α 0.802, 0.755 and 0.869 against the fit's 0.807, 0.764 and 0.858. Blocks
       bench: DAC κ 4.74, 4.91 and 4.62 ps/√ns (schematic).
   * - RN12
     - L(1 MHz) and the figure of merit were quoted at the noise code's 3.6 to 4.0 GHz and on
       the ring's current times vring.
     - medium
     - Both at 4 GHz, on the DAC's current times VDD, with the core's power beside it; the row
       names f0 and its power (doc/notes/ring-noise-4ghz-supply-power.md).
     - Row `ring_noise_floor`: 162.8, 161.8 and 162.0 dB on 73.8, 63.1 and 96.7 µW from the
       supply; L(1 MHz) -79.4 and -64.3 dBc/Hz at tt, ring alone and with the DAC (blocks bench,
       schematic).
   * - RN13
     - The cross-check's walk summed 8 cycles while the slow path settles in 2.4 ns, and the
       impulse sensitivity left vring out.
     - low
     - vring's sensitivity is measured and each PMOS's noise is weighted by the stage node's
       less vring's; the walk sums five time constants with eight seeds
       (doc/notes/ring-noise-vring-node.md).
     - Blocks bench: vring -7.05, -7.44 and -6.05 ps/fC, ring κ 0.85, 1.02 and 0.81 ps/√ns
       against 1.73, 1.87 and 1.61 before (schematic). `make ring-noise` has not been rerun with
       the longer walk, and doc/ring_noise.rst says so.
   * - RN14
     - No circuit fault moved a row of the model.
     - high
     - The blocks bench makes the block runs, the fit and acquisition alone, and the tracking
       run moved to a tracking bench. A fault reverses ring_dac's fine bus
       (doc/notes/fault-model-row.md).
     - Fault `fine_bus_reversed` on row `acquisition_lock`: in a patched copy at tt both starts
       failed training, reading 60 µs and a frequency 3.47 % off (blocks bench, model and logic).
