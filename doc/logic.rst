=====================================
Receiver Logic
=====================================

The receiver logic `rx_logic` is synthesisable SystemVerilog in `rtl/`, one module a file. It
pairs the 16-bit data and edge words of the analog slice into 32-bit words at 500 MHz, closes
the clock recovery loop through the ring's fine DAC, searches the ring's band and fine code
against the reference clock, searches the CTLE peaking code, checks PRBS7 and holds the
registers. A sequencer on the reference clock brings the slice up in a fixed order with a
time-out on every step.

1 Design
========

The logic runs in two clock domains. refclk is the 500 MHz bench reference. clk1g is the
ring divided by four and does not toggle until `ring_en` is high. The data path and the phase
loop run on clk1g alone, with `update` as an enable that is high in every second clk1g cycle,
and every register-to-register path fits one clk1g period at the slow corner. The
modules and their clocks are listed below, with the instance names that benches use.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 56

   * - Module
     - Instance
     - Clock
     - Function
   * - word_mux
     - u_word_mux
     - clk1g
     - registers the demux halves, makes `update`, loads the 32-bit word and `word_clk`
   * - cdr_pd
     - u_cdr_pd
     - clk1g
     - early and late counts of each half, the vote of each word, lock test over a window
   * - cdr_filter
     - u_cdr_filter
     - clk1g
     - proportional and integral paths into `fine`, two gears, clamped
   * - freq_acq
     - u_freq_acq
     - refclk, clk1g
     - clk1g counts against refclk, band and fine code search, holds `band`
   * - ctle_search
     - u_ctle_search
     - clk1g
     - peaking code search on run-length edge groups, counted a half at a time
   * - prbs7_check
     - u_prbs7_check
     - clk1g
     - self-synchronising PRBS7 checker with a saturating error count, a half at a time
   * - sequencer
     - u_sequencer
     - refclk
     - bring-up order, time-outs, status and enables
   * - regs
     - u_regs
     - refclk
     - register block

The shared cells are `reset_sync`, `sync_bit` (two flops), `sync_toggle` (toggle to pulse) and
`sync_bus` (a bus mirrored through a toggle handshake).

The ports of `rx_logic` are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 64

   * - Port
     - Dir
     - Width
     - Function
   * - refclk
     - in
     - 1
     - 500 MHz reference
   * - rst_n
     - in
     - 1
     - asynchronous reset, low active, released on each domain's own clock
   * - reg_addr, reg_wdata, reg_wen
     - in
     - 6, 16, 1
     - register address, write data and write enable on refclk
   * - reg_rdata
     - out
     - 16
     - read data, combinational from `reg_addr`
   * - word, word_clk
     - out
     - 32, 1
     - received word (bit 0 oldest), loaded on a clk1g edge, and its 500 MHz clock, which
       rises one clk1g period later
   * - locked, train_fail
     - out
     - 1 each
     - status on refclk
   * - data16, edge16
     - in
     - 16 each
     - slicer words, changing just after the clk1g rising edge, bit 0 oldest
   * - clk1g
     - in
     - 1
     - divided ring clock
   * - band, fine
     - out
     - 4, 10
     - ring codes, `band` on refclk and `fine` on clk1g
   * - ctle_peak, ctle_gain
     - out
     - 4, 3
     - CTLE codes on refclk
   * - ring_en, ctle_en
     - out
     - 1 each
     - enables on refclk

Reset is asserted asynchronously in every domain and released by two flops of the domain's
own clock. Every control register has a reset value, so every output is 0 or 1 once rst_n has
been low, even while clk1g is still. `fine` resets to 256 and `band` to 8. While clk1g is
still, the clk1g domain stays in reset and holds these values. The data registers that every
half overwrites (the demux halves, their counts and the checker's history) have no reset, so
the flow maps them to plain flip-flops.

2 Bring-Up Sequence
===================

The sequencer steps through the states below. `state` in `u_sequencer` holds the code, which
STATUS also shows.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 40

   * - Code
     - State
     - Action and exit
     - Time-out (refclk cycles)
   * - 0
     - RESET
     - ring and CTLE off, loop open. Leaves for BIAS while `train_en` is set.
     - none
   * - 1
     - BIAS
     - `ring_en` and `ctle_en` high. Starts `freq_acq` after the wait.
     - 500 (fixed wait)
   * - 2
     - FREQ
     - band and fine search. Leaves for ACQ on its result, for FAIL on its failure code.
     - 7000
   * - 3
     - ACQ
     - searched code loaded, acquisition gear. A passing lock window leads to TRACK. A failing
       window reloads the searched code and reacquires.
     - 4000
   * - 4
     - TRACK
     - tracking gear. Leaves for CTLE, or for RUN when the search is off.
     - 1000 (fixed wait)
   * - 5
     - CTLE
     - peaking search. Leaves for RUN when the search reports, including its own time-out.
     - 4000
   * - 6
     - RUN
     - `locked` follows each lock window. A failing window, or no window for the time-out,
       leads back to ACQ.
     - 256 between windows
   * - 7
     - FAIL
     - loop open, ring left at the last code sent, `train_fail` high. Held until a restart.
       Entered on a `freq_acq` failure or a FREQ or CTLE time-out.
     - none

The first lock window after entering ACQ or RUN, and after each reload, is skipped, because it
started before the code was loaded. A `freq_acq` failure or a FREQ or CTLE time-out sets
`train_fail` and a failure code and ends in FAIL, which only reset or a restart (CTRL bit 2)
leaves. An ACQ time-out also sets `train_fail` and code 5, but the sequencer stays in ACQ,
reloads the searched code and keeps testing windows, so a far end that was idle at bring-up
still locks when data arrives. `train_fail` falls when a window then passes, and the failure
code stays as a record. A restart returns to RESET and clears `locked`, `train_fail` and the
code. The failure codes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Code
     - Failure
   * - 1
     - the refined fine code is within 16 of an end and the band can't move
   * - 2
     - the count at fine 768 is not above the count at fine 256
   * - 3
     - the last count (2048-cycle window) is more than 4 counts off its target
   * - 4
     - FREQ time-out
   * - 5
     - ACQ time-out, no lock window passed; acquisition goes on
   * - 6
     - CTLE time-out, the search did not report

3 Frequency Search
==================

A 16-bit Gray-coded count of clk1g cycles crosses into refclk through two flops. A window of N
refclk cycles counts clk1g from the synchronised value at its start to the value at its end, and
its target is 2N counts, so one count is 1/(2N) of the frequency. Before every window the band
or code is changed, the code is sent to `cdr_filter` one refclk cycle later and 16 refclk
cycles are allowed for settling. The frequency rises with band and with fine.

1. Band search. The band is searched MSB first over four 256-cycle windows with fine at 256. A
   trial bit is kept when the count is at or below its target.
2. Fine slope. Counts c256 and c768 at fine 256 and 768 over 256-cycle windows give the code
   256 + (512 - c256) x 512 / (c768 - c256), rounded. A code below 16 moves the band down and
   a code above 1007 moves it up, and the slope is measured again, at most three times in the
   whole search. Where the band can't move (band 0 or 15, or no move left), the code is held
   at 16 or 1007 and left to the refinement.
3. Refinement. One 1024-cycle and one 2048-cycle count each correct the code by
   e x 512 / (N/256 x (c768 - c256)), rounded, where e is the target less the count. The
   corrected code is clamped to 0 to 1023. Before the last correction, a count more than 4
   off its target ends the search with failure code 3. The measured ring's fine curve bends
   over its 21 to 25 % span, so a slope taken at 256 and 768 can leave the refined code near
   an end. A refined code within 16 of an end therefore moves the band and repeats steps 2
   and 3 while moves are left, and ends the search with failure code 1 where none is.

The division is a 21-step restoring divider. Without a band move the search takes 4822
refclk cycles (9.64 µs). A band move at the slope step adds 571 cycles (1.14 µs), and one after
the refinement adds about 3,730 cycles (7.45 µs). FREQ_TIMEOUT covers the longest search, a
band search and four slope and refinement passes (about 32 µs).

4 Phase Loop
============

`word_mux` registers each 16-bit demux word as `data_half` and `edge_half` on every clk1g
edge. `update` is high while the halves hold the older word of a pair and low while they hold
the newer one. The 32-bit `word` is a clk1g register loaded on the edge that ends a low
`update` cycle, with bits 0 to 15 from the older word, and `word_clk` rises one clk1g period
later, so the consumer has 1 ns of setup and hold.

`cdr_pd` counts, over the 32 transition positions of a word, a transition between data bits i
and i+1 as late when edge bit i equals data bit i+1, and as early when it equals data bit i.
Position 0 pairs the previous word's last data and edge bits with data bit 0. The counts are
made on each 16-bit half as it arrives and registered. The older half's counts are held, and
in the `update` cycle the vote adds the newer half's counts to them. The vote is +1 when late
exceeds early (the ring must speed up, fine up), -1 in the opposite case and 0 on a tie. It
leaves `cdr_pd` unregistered, and `cdr_filter` computes its next integrator, kick and `fine`
for each vote from registers, so the vote only selects among them at the end of the cycle.

`cdr_filter` holds the integrator `integ` of 18 bits, 10 integer and 8 fraction bits of the
fine code. It takes the vote on the clock edge that ends the `update` cycle. The fraction
reaches the DAC through a first-order sigma-delta that adds a carry of one LSB, so the ring
runs at the integrator's mean code. The carry is registered and reaches `fine` one clk1g cycle
after its sum. The integrator is clamped at 0 and at 1023 + 255/256, and
`fine` = integ[17:8] + carry + kick is clamped at 0 and 1023, so neither wraps. The gears are
given in the table below, in fine LSB.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 28 22

   * - Gear
     - States
     - Kick
     - Kick held for
     - Integral gain per update
   * - acquisition
     - ACQ
     - 6
     - both clk1g cycles of the update
     - 64/256
   * - tracking
     - TRACK, CTLE, RUN
     - 1
     - the first clk1g cycle, at every second update
     - 1/256
   * - open
     - RESET, BIAS, FREQ, FAIL
     - 0
     - none, fine = integ[17:8]
     - 0

A load from `freq_acq` sets the integrator to the searched code plus 128/256 and clears the
kick. The kick reaches `fine` on the edge that takes the vote, and the integral step one clk1g
cycle later.

The latency is counted on clk1g rising edges. The older word of a pair is captured on edge n
and the newer on n+1. Their counts are registered on n+1 and n+2, and `fine` moves on n+3
with the unregistered vote. The proportional path therefore moves `fine` 3 ns after the
older word enters `word_mux` and 2 ns after the newer word, as before the data path was moved
onto clk1g. The demux latency, the sampling instants and the ring's response to a fine step
come on top of this. The ring takes 0.78 of a one-LSB step within the clk1g cycle and the rest
with a 0.40 ns tail at tt (blocks bench, schematic), so from the mean data sampling instant to the
ring's frequency the loop's latency is 3.78, 3.80 and 3.67 ns at tt, ss and ff (blocks bench,
schematic and model).

Without the carry, the integer code sat up to a whole LSB off the transmitter and the tracking
kicks ran one way for several updates to hold the phase, which gave 0.06 to 0.09 UIpp of
dither on the model. With the carry and a kick at every update, the ring's supply lag and the
demux still left 0.037 UIpp at a 0.025 % step, above the 0.032 UIpp budget, so the tracking
kick is given at every second update. The logic bench prints the dither of every lock case.

5 Lock Test
===========

`cdr_pd` evaluates windows of 64 updates (2048 data bits). A window passes when all three
conditions below hold.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Rule
   * - transitions
     - 512 or more in the window
   * - balance
     - the difference of early and late counts is at most a quarter of the transitions
   * - slicers
     - each of the eight slicers has shown both 0 and 1 in the window. Data slicer p owns bits
       k of `data32` with k mod 4 = p, and edge slicer p the same bits of `edge32`.

`lock_pass` is renewed at each window end and `window_toggle` changes there. With the far end
idle, offsets can give as many transitions as PRBS7 with balanced votes, but each slicer then
holds one value, so the slicer condition fails the window.

6 CTLE Search
=============

`ctle_search` searches `ctle_peak` MSB first from code 8. After each code change it waits 64
updates, then accumulates late less early over two groups of transitions. The long group holds
transitions that follow two or more equal bits, and the short group those that follow a single
bit. It accumulates until each group holds 256 transitions. With D = (late - early) of the long
group less (late - early) of the short group, D < 0 means under-equalized and keeps the trial
bit. After the last bit the result is held for 64 updates before the search reports. A result
of 0 or 15 sets `flag_end`.

A time-out of 3800 updates (7.6 µs) from the start keeps the code in use, sets `flag_timeout`
and reports. Neither flag sets `train_fail`. The sequencer drives `ctle_peak` from the search
while it runs and holds the result afterwards. With the search off (CTRL bit 1 clear),
`ctle_peak` is PEAK_SET. `ctle_gain` is always the CTLE register's gain field.

7 PRBS7 Checker
===============

`prbs7_check` predicts every bit of `data32` as the sum of the received bits 6 and 7 before it
(x^7 + x^6 + 1, the sequence of the benches' PRBS7). It counts only while the sequencer is in
RUN. After 4 words without an error it is `synced`, and from then on it adds the wrong
predictions to a 16-bit count that saturates at 65535. A single wrong bit is counted three
times, at its own position and at the positions 6 and 7 bits later. Leaving RUN clears
`synced` and holds the count.

8 Time Budget
=============

The time from reset release to `locked` is given per step below. Fixed steps are exact in the
logic. Acquisition and the CTLE search depend on the link and are given at their time-outs.

.. list-table::
   :header-rows: 1
   :widths: 30 30 14 13 13

   * - Step
     - Window or wait (refclk cycles)
     - Logic (µs)
     - Plan (µs)
     - At most (µs)
   * - reset release and RESET
     - 3
     - 0.006
     -
     - 0.006
   * - bias settle
     - 500
     - 1.00
     - 1.0
     - 1.00
   * - band search
     - 4 x (256 + 18)
     - 2.19
     - 2.1
     - 2.19
   * - fine slope, each band move again
     - 2 x (256 + 18) + 23
     - 1.14
     - 1.0
     - 4.57
   * - fine refinement
     - 1024 + 2048 + 2 x 41 + 1
     - 6.31
     - 6.2
     - 6.31
   * - acquisition gear and lock test
     - windows of 64 updates
     - link
     - 4.0
     - 8.00
   * - tracking gear
     - 1000
     - 2.00
     - 2.0
     - 2.00
   * - CTLE search
     - up to 3800 updates
     - link
     - 8.0
     - 7.60
   * - run, one skipped and one judged window
     - 2 x 64
     - 0.26
     -
     - 0.26
   * - total
     -
     -
     - 24.3
     - 31.9

Without a band move the fixed steps take 12.9 µs, and the worst case with no band move is
28.5 µs. The total must stay at 32 µs or less.

9 Clock Domain Crossings
========================

Every crossing between refclk and the ring clocks uses one of the cells below. The code buses
that are captured on a load pulse or a handshake need a maximum delay of one destination
period in timing, and the two-flop inputs are false paths.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Signal
     - Direction
     - Method
   * - rst_n
     - into every domain
     - `reset_sync`, asserted asynchronously, released by two flops (u_reset_ref, u_reset_1g)
   * - searched code and its load
     - refclk to clk1g
     - toggle synchroniser u_load_sync. The code changes one refclk cycle before the toggle and
       holds through the settle time.
   * - loop_en, track
     - refclk to clk1g
     - two flops, u_gear_sync
   * - clk1g cycle count
     - clk1g to refclk
     - 16-bit Gray count through two flops, u_freq_acq.u_count_sync
   * - CTLE search start
     - refclk to clk1g
     - toggle synchroniser u_ctle_start_sync
   * - checker enable (RUN)
     - refclk to clk1g
     - two flops, u_run_sync
   * - window toggle and lock_pass
     - clk1g to refclk
     - handshake mirror u_lock_bus
   * - CTLE done toggle, busy, flags, trial code
     - clk1g to refclk
     - handshake mirror u_ctle_bus
   * - PRBS7 error count
     - clk1g to refclk
     - handshake mirror u_prbs_bus

A handshake mirror loads its source register only after the previous snapshot was
acknowledged, so the destination always takes a complete snapshot, and an event is a change of
the toggle inside that snapshot.

10 Registers
============

The register map is given below. Addresses not listed read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 70

   * - Addr
     - Name
     - Access
     - Bits
   * - 0x00
     - CTRL
     - RW
     - [0] train_en (reset 1), [1] ctle_search_en (reset 1), [2] restart (write 1, reads 0)
   * - 0x01
     - STATUS
     - RO
     - [0] locked, [1] train_fail, [4:2] failure code, [5] CTLE flag_end, [6] CTLE
       flag_timeout, [11:8] state
   * - 0x02
     - BAND
     - RO
     - [3:0] band
   * - 0x03
     - FINE
     - RO
     - [9:0] searched fine code
   * - 0x04
     - CTLE
     - RW
     - [3:0] peak in use (RO), [6:4] gain (reset 010)
   * - 0x05
     - PRBS_ERR
     - RO
     - [15:0] PRBS7 error count
   * - 0x06
     - LOCK_TIME
     - RO
     - [15:0] refclk cycles from reset release to the first `locked`, in units of 8,
       saturating. A restart does not clear it.
   * - 0x07
     - PEAK_SET
     - RW
     - [3:0] peak used while the search is off (reset 0110)
   * - 0x08
     - SCRATCH
     - RW
     - [15:0], reset 0
   * - 0x3F
     - ID
     - RO
     - 0x5258

11 Parameters and Probes
========================

The top-level parameters below are passed to the modules, which carry the same defaults. A
bench can read them in the hierarchy (for example `u_cdr_filter.KICK_ACQ`) or set them at the
build.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Parameter
     - Default
     - Meaning
   * - KICK_ACQ, KICK_TRACK
     - 6, 1
     - proportional kick in fine LSB
   * - KI_ACQ, KI_TRACK
     - 64, 1
     - integral gain in 1/256 LSB per update
   * - LOCK_WINDOW, LOCK_TRANS_MIN
     - 64, 512
     - lock window in updates, least transitions in it
   * - BAND_WINDOW, SLOPE_WINDOW
     - 256, 256
     - count windows in refclk cycles
   * - SHORT_WINDOW, LONG_WINDOW
     - 1024, 2048
     - refinement windows in refclk cycles
   * - FREQ_SETTLE, COUNT_LIMIT
     - 16, 4
     - settle after a code change in refclk cycles, last count limit in counts
   * - CTLE_SETTLE, CTLE_GROUP_MIN
     - 64, 256
     - settle in updates, transitions needed in each group
   * - CTLE_TIMEOUT_UPDATES
     - 3800
     - CTLE search time-out in updates
   * - BIAS_CYCLES, TRACK_CYCLES
     - 500, 1000
     - fixed waits in refclk cycles
   * - FREQ_TIMEOUT, ACQ_TIMEOUT
     - 17000, 4000
     - step time-outs in refclk cycles
   * - CTLE_TIMEOUT, RUN_TIMEOUT
     - 4000, 256
     - CTLE step time-out, and RUN time without a window, in refclk cycles

Benches read the signals below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Signal
     - Meaning
   * - u_cdr_filter.integ
     - integrator, 18 bits, fine code x 256
   * - u_sequencer.state
     - state code of section 2
   * - u_freq_acq.code, u_freq_acq.band
     - searched code and band
   * - u_cdr_pd.vote, u_cdr_pd.lock_pass
     - last vote (+1, 0, -1) and the last window's result
   * - u_word_mux.update
     - high while the halves hold the older word of a pair
   * - u_prbs7_check.errors, u_prbs7_check.synced
     - error count and sync on clk1g
   * - u_ctle_search.peak
     - trial or result code on clk1g

12 Lane Loop
============

`lane_loop` is a separate top for the transistor lane, compiled by Verilator for ngspice's
d_cosim. It holds `word_mux`, `cdr_pd` and `cdr_filter` with the loop closed. Its ports are
given below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Port
     - Dir
     - Bits
   * - clk1g
     - in
     - divided ring clock
   * - data16[15:0], edge16[15:0]
     - in
     - demux words
   * - fine_out[9:0]
     - out
     - fine code, not inverted

The trained state is set by the parameters INTEG_INIT (integrator, default 65664, code 256.5),
TRACK (1 for the tracking gear) and BAND_INIT (read by the lane bench, which drives `band`
from it). They are plain integers. There is no reset pin. A power-on reset falls on the first
clk1g edge and rises four clk1g cycles later, and `fine_out` shows the code of INTEG_INIT until
then and from time zero.

The lane bench wraps `lane_loop` in a generated top, `lane_top.v`, which sets the trained
parameters and drives the fine code exclusive-or the trained code (see the lane bench), and
builds it with `ngspice vlnggen`. vlnggen names its library after the first `.v` argument and
orders ports by Verilator's header, so the bench checks that header for the order clk1g,
data16, edge16. d_cosim passes a vector of more than 31 bits wrongly (its shim shifts an int),
so no port is wider than 16 bits, and it lists the bits of each vector MSB first.

13 Checks
=========

The logic passes `verilator --lint-only -Wall` with `rx_logic` and with `lane_loop` as top. The
waivers in the source are an output left open, an unused parameter of `lane_loop` and the
initial values of its power-on reset, each with its reason. Icarus compiles it with `-g2012`.
`yosys -p "read_slang rtl/*.sv --top rx_logic; synth -top rx_logic; stat"` gives 6189 cells,
843 of them flip-flops, and no latch (`select -assert-none` on the latch cells passes).

The tests in `tests/rtl` run each module in Icarus through cocotb with known answers. They
cover the PRBS7 checker (no error on the benches' sequence, three counts for each wrong bit,
saturation), the phase detector (all late, all early, 10 and 4 in both orders, the lock test on
PRBS7, on idle offsets, on stuck slicers, one-sided votes and too few transitions), the filter
(both clamps, the one-cycle tracking kick at every second update, the acquisition kick and
gains, the sigma-delta carry, the open loop), the frequency search (starts 10% above and below,
a band edge, a band move, a bent DAC, the last refinement and the failure codes), the CTLE search (two balance codes, both end codes
and the time-out), the registers, the top's outputs after reset with clk1g still, and the lane
loop's start value and latency. The closed loop with the slice model is run by the logic bench.

14 Logic Bench
==============

The logic bench (`benches/logic.py`, bench `logic` of signoff/rx.toml) runs `rx_logic` in
Verilator through cocotb (the reset case in Icarus, for its unknown values), with its loops
closed around the slice model built from the blocks runs
at tt (tests/cases/model_params_tt.json, made by `make model-params`). The transmitter runs
300 ppm above the reference unless a case says otherwise, the model adds 1 mVrms of input
noise, and each case checks its own figures. Every case that must lock also checks that the
data instants end within 0.25 UI of the eye centre, because a loop of the wrong sign holds the
frequency too, on the crossings. The results below come from one run of the bench
(`python3 benches/logic.py`) on the logic of this commit and a model file made from the blocks
runs of the lane bench at tt (`signoff sim signoff/rx.toml lane --corner tt`, schematic), with
the ring's wider bands and the CTLE's larger capacitor bank.

.. list-table::
   :header-rows: 1
   :widths: 20 44 14 12 10

   * - Case
     - Condition
     - Lock (µs)
     - Dither (UIpp)
     - Result
   * - lock_above, lock_below
     - ring 10 % above and below the target at the reset code
     - 13.97, 13.97
     - 0.035, 0.028
     - pass
   * - ppm_minus
     - 10 % above, transmitter 300 ppm below
     - 13.98
     - 0.029
     - pass
   * - step_fine_015, step_fine_025
     - fine steps of 0.015 and 0.025 %
     - 13.88, 13.97
     - 0.022, 0.031
     - pass
   * - dither
     - tracking dither at 0.025 %, at most 0.032 UIpp
     - 13.98
     - 0.027
     - pass
   * - idle_then_data
     - far end idle for 20 µs with slicer offsets +5, -4, -7, +3 mV (data) and +6, -6, +6,
       -6 mV (edge), then data; no `locked` while idle
     - 3.19 after data
     - 0.020
     - pass
   * - band_edge_low, band_edge_high
     - band 8 at fine 256 0.2 % below and above the target
     - 13.97, 13.92
     - 0.032, 0.025
     - pass
   * - fine_end_low, fine_end_high
     - target at fine 24 of band 0 and 1000 of band 15
     - 13.96, 13.94
     - 0.034, 0.026
     - pass
   * - band_move
     - target at fine 1015 of band 8, which must move to band 9
     - 21.3
     - 0.025
     - pass
   * - channel_long
     - twice the trace's length; search ends on code 15 with the flag, no time-out
     - 13.97
     - 0.035
     - fail: ends on code 10
   * - channel_short
     - a tenth of the trace; search must end on code 0 with the flag
     - 13.98
     - 0.018
     - fail: ends on code 3
   * - channel_short_typed
     - a tenth of the trace, typed-in CTLE; code 0 with the flag
     - 13.97
     - 0.024
     - pass
   * - unreachable
     - ring at 0.7 of the target at every code; `train_fail`, code 3
     - none
     -
     - pass
   * - reset_in_run
     - `rst_n` low for 100 ns, 5 µs into run; lock again
     - 13.97
     - 0.030
     - pass
   * - registers
     - reset values, writes, read-backs, read-only registers
     -
     -
     - pass
   * - reset_unknown
     - outputs X or Z after reset, clk1g held and running: 0
     -
     -
     - pass

channel_short and channel_long fail and stay in the bench as listed misses. Neither end of the
search can be reached by a trace that the loop still locks on with the measured front end, so
no trace length serves those two cases; doc/notes/logic-end-code-attempt-1.md to -3.md gives the analysis
and the attempts. channel_short_typed shows the low end of the search with the typed-in CTLE of
`model.params.synthetic()`, and the CTLE search's unit test in `tests/rtl` drives both end
codes and the time-out.
