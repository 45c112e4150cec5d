=====================================
Receiver Logic Requirements
=====================================

The receiver logic `rx_logic` is not built yet. This page holds the rules that its design must
follow, taken from the review of the acquisition plan. Each rule has a row in signoff/pending
until the logic and its bench show it.

1 Acquisition
=============

The sequencer runs on refclk and steps through reset, bias settle, band search, fine search,
acquisition gear, tracking gear, CTLE search and run. Every step has a time-out counted in refclk
cycles. The rules below apply on top of that order.

The following table lists the rules and the pending key that tracks each.

+----------------------------------------------------------------+-----------------------+
| Rule                                                           | Pending key           |
+================================================================+=======================+
| After the last fine-search window, the fine code is corrected  | logic_last_count      |
| by the last count's signed error divided by the step size, and |                       |
| counted again before the failure test. An early decision of a  |                       |
| 256-cycle window can otherwise leave the code 8 LSB off.       |                       |
+----------------------------------------------------------------+-----------------------+
| Before the acquisition gear, the fine code is corrected from   | logic_fine_correction |
| one 4096-cycle count, and the acquisition kick is about 6 LSB. |                       |
| Loop latency is budgeted from the sampling instant, including  |                       |
| the demux and word_mux, so that the phase step per update      |                       |
| times the latency stays under 0.5 UI.                          |                       |
+----------------------------------------------------------------+-----------------------+
| The loop leaves the acquisition gear only after a lock test    | logic_idle_reacquire  |
| passes: enough transitions in the window and early and late    |                       |
| votes balanced. The same test runs in the run state. A failed  |                       |
| test restores the searched fine code and reacquires, and the   |                       |
| time-out sets train_fail. `locked` is asserted exactly while   |                       |
| the test passes. With the far end idle, the slicers decide by  |                       |
| their own offsets and the votes can all point one way, so the  |                       |
| integrator must not run to its clamp unnoticed.                |                       |
+----------------------------------------------------------------+-----------------------+

2 Lane Loop
===========

The transistor lane runs the ring open loop at one fine code until the logic exists. It prints
the phase drift over the compared bits. The closed loop, with the real `cdr_pd` and `cdr_filter`
in d_cosim on the transistor clk1g, waits for the logic (pending key closed_loop_lane).
