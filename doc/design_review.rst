=====================================
Design Review of the Receiver Slice
=====================================

The plan was reviewed against the specification before design work, by reading and arithmetic
with small behavioural calculations, and was fixed before any block was drawn. A second reading of
the plan added four cases (SR1 to SR4). This table keeps each fault, its failing case, its
severity, the fix and the test or run that covers it. A fix that waits for a part not built yet
says so and has a row in signoff/pending. Figures in the failing cases come from that
arithmetic. Figures in the last column come from schematic simulations, run by
`signoff run signoff/rx.toml` in CI on a clean clone.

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
     - Partly. The lane bench measures the ring with its own loads in two short runs, picks the
       fine code nearest 4 GHz, starts from the recorded state and prints `phase_drift_ui`
       (0.05, 0.32 and -0.02 UI at tt, ss and ff, schematic). The closed loop waits for the
       logic (pending closed_loop_lane).
   * - DR2
     - With a 0.04% step and four updates of latency the dither exceeds 0.1 UI, and a residual of
       0.17% after the fine search is four times the one-LSB kick, so the loop does not pull in.
     - high
     - A 10-bit fine DAC at 0.02% (0.025% at most), the proportional path within two updates,
       and a 16-LSB acquisition gear before the one-LSB tracking gear.
     - Not yet. The DAC is built. Its step is printed by the blocks bench, and the loop cases by
       the logic bench. Both wait (pending blocks, logic).
   * - DR3
     - With the transmitter at a bit level through the operating point, the DC blocks store half
       the swing and no block value both holds droop and settles in the lane's time.
     - high
     - The bench transmitter holds 0 V differential through the operating point until the
       pattern starts, and the blocks are 100 nF per leg.
     - The lane bench starts the PRBS7 on its run of seven ones and prints
       `slicer_mean_diff_mv` over the compared bits (-1.4, 0.1 and -1.4 mV at tt, ss and ff, schematic).
   * - DR4
     - Split-tail mismatch reaches the input as dI times RS/2, 8 mV for two stages with 64-fin
       tails, above the whole offset row.
     - high
     - CTLE tails of 500 fins or more, or resistor tails. The CTLE gets 4 mV of the 6 mV
       target.
     - Not yet. The CTLE is built with the tails of its rule. The mismatch bench that prints the
       two shares waits (pending mismatch).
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
     - Partly. The frontend bench prints boost at all three corners. The search cases wait for
       the logic (pending logic).
   * - DR7
     - A band search at mid code can keep a band whose fine range stops short of the target, and
       the fine sum can wrap.
     - medium
     - Band search at a quarter of the fine range, a band move when the fine code ends near an
       end, a clamped fine sum, and a failure code for a far last count.
     - Not yet. Waits for the logic and its cases (pending logic).
   * - DR8
     - Mismatch runs, the lane and faults at every corner exceeded the CI time.
     - medium
     - Compact demux flops, a 450-device mismatch deck, minutes set on each bench, and faults
       aimed at the short benches.
     - Partly. The lane bench prints its `cpu_seconds`: 1,133 to 1,470 a corner, above the
       900 budgeted (pending lane_cpu_budget). The demux flops have 11 devices and the slice
       1,081 transistors. The mismatch deck waits (pending mismatch).
   * - SR1
     - The far end is idle at bring-up. The slicers decide by their own offsets, every update
       votes one way, the integrator runs to its clamp, and nothing restarts the search.
     - high
     - A lock test before leaving the acquisition gear and during run, reacquisition from the
       searched code when it fails, `train_fail` at the time-out, and `locked` defined by the
       test.
     - Not built. The rule is in the logic requirements, and the case is pending
       (logic_idle_reacquire).
   * - SR2
     - With a 0.17% residual and a fast ring, a 16-LSB kick and 3.5 updates of real latency
       overshoot the phase by 0.55 UI, and the loop slips.
     - high
     - A fine-code correction from one 4096-cycle count, then a kick of about 6 LSB, with the
       latency budgeted from the sampling instant.
     - Not built. The rule is in the logic requirements, and the case is pending
       (logic_fine_correction).
   * - SR3
     - An equal count in an early 256-cycle window keeps a fine bit that later trials can't
       undo, leaving the code 8 LSB off and failing a good ring.
     - medium
     - Correct the fine code by the last count's signed error divided by the step size, and
       count again before the failure test.
     - Not built. The rule is in the logic requirements, and the case is pending
       (logic_last_count).
   * - SR4
     - A current-fed ring of cross-coupled inverter pairs can latch with both outputs of each
       stage equal, and the lane starts it already running, so no row sees it.
     - high
     - ring_en low forces a differential state in the ring.
     - The ringstart bench starts the ring from the equal-output state at every corner, with
       14 fF on each phase in place of the slicer and demux clocks, and the project's row
       `ring_start` requires four full-swing cycles within 1000 ns.
