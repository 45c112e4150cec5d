=====================================
selfclock-receiver Datasheet
=====================================

selfclock-receiver is a 16 Gb/s NRZ receiver slice for the host link of a processor or
accelerator, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % from -40 to 125 °C. It takes a
differential input at its pads and delivers a 32-bit word at 500 MHz. The analog slice is
pre-layout: every block is a transistor schematic with ideal resistors and capacitors, junction
areas and an estimated 0.15 fF on every local net. The logic is synthesisable SystemVerilog and
is placed and routed by the kit's stock OpenROAD flow. An IBIS-AMI model of the slice is
delivered with it.

1 Description
=============

A 50 Ω termination per leg feeds two CML CTLE stages with source-degenerated peaking, whose
peaking and low-frequency gain are set by code. Eight StrongARM slicers with SR latches sample
the CTLE output at quarter rate, four for data and four for edges, on eight phases of a ring
oscillator at 4 GHz. Transistor demultiplexers deliver 16 data and 16 edge bits at 1 GHz with
the divided clock clk1g. The logic `rx_logic` pairs the words into a 32-bit word at 500 MHz,
searches the ring's band and fine code against a 500 MHz reference, closes a bang-bang phase
loop through the ring's fine DAC and searches the CTLE's peaking code.

The block diagram below shows the signal path and the loop.

.. code-block:: text

    pad ─┬─ term ─ ctle_stage ─ ctle_stage ─┬─ 4 data StrongARM + SR ─ demux ─ data16 ─┐
         │  vcm_bias       ctle_bias        └─ 4 edge StrongARM + SR ─ demux ─ edge16 ─┤
         │                                        ▲ ck0..ck7                  clk1g ───┤
         │                   ring_dac ─► ring ─► clk_buf ─┘   divider ─┘               │
         │                      ▲ band, fine                                           ▼
         │                      └──────────────────────────────────────────────── rx_logic
         │                                                         refclk 500 MHz ─►  │
         └── CTLE peak and gain codes, enables ◄───────────────────────────────────────┘
                                                                     word[31:0], word_clk

The slice holds 1,081 transistors by netlist count. Its blocks are the leaf cells of `cells/`
and the levels of `spice/`, listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - term, vcm_bias
     - 50 Ω per leg to a common-mode reference at 0.64 of VDD
   * - ctle_stage, ctle_bias
     - two CML stages, degeneration capacitor bank of 4 bits (peaking code), resistor bank of
       3 bits (gain code)
   * - strongarm, sr_latch
     - slicer and its latch, eight of each
   * - ring_cell, ring_dac, clk_buf
     - four differential stages, a supply DAC of 4 band and 10 fine bits, phase buffers
   * - dff_c, divider, demux
     - single-phase flops, clk1g divider, 4:16 demultiplexers of data and edges

2 Ports and Registers
=====================

The ports of the slice are given in the table below. Codes and enables come from `rx_logic`.

.. list-table::
   :header-rows: 1
   :widths: 20 8 10 62

   * - Port
     - Dir
     - Width
     - Function
   * - rxp, rxn
     - in
     - 1 each
     - differential input pads, AC-coupled off chip
   * - refclk
     - in
     - 1
     - 500 MHz reference of the logic
   * - rst_n
     - in
     - 1
     - asynchronous reset, low active
   * - reg_addr, reg_wdata, reg_wen, reg_rdata
     - in, out
     - 6, 16, 1, 16
     - register port on refclk
   * - word, word_clk
     - out
     - 32, 1
     - received word, bit 0 oldest, and its 500 MHz clock
   * - locked, train_fail
     - out
     - 1 each
     - status on refclk
   * - vdd, vss
     -
     -
     - 0.7 V supply of the analog slice and ground

The register map is given below. doc/logic.rst gives every field, the logic's parameters and
its clock-domain crossings.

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
     - [15:0] refclk cycles from reset release to the first `locked`, in units of 8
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

3 Training Sequence
===================

After reset the logic brings the slice up in a fixed order with a time-out on every step. It
enables the ring and CTLE and waits for the bias, searches the band MSB first and then the fine
code against refclk, loads the searched code into the phase loop in its acquisition gear, moves
to the tracking gear after a passing lock window, searches the CTLE peaking code and then runs,
with `locked` following each lock window. A failed frequency search or a time-out sets
`train_fail` and a failure code. The time budget from reset release to `locked` is given below,
from the logic's own counts. Acquisition and the CTLE search depend on the link and are given
at their time-outs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Typical (µs)
     - At most (µs)
   * - reset release, bias settle
     - 1.01
     - 1.01
   * - band search
     - 2.19
     - 2.19
   * - fine slope, each band move again
     - 1.14
     - 4.57
   * - fine refinement
     - 6.31
     - 6.31
   * - acquisition gear and lock test
     - link
     - 8.00
   * - tracking gear
     - 2.00
     - 2.00
   * - CTLE search
     - link
     - 7.60
   * - run, one skipped and one judged window
     - 0.26
     - 0.26
   * - total
     - 
     - 31.9

Training on the model from 10 % above and below the target, with the transmitter 300 ppm off the
reference, locked in 13.97, 13.93 and 13.94 µs at tt, ss and ff (blocks bench,
model and logic), against the specification's 40 µs. The trace below is the fine code and the
sampling phase during that training at tt.

.. image:: training_tt.png

4 Results
=========

4.1 Runs
--------

The figures of this section come from the runs below, made on this machine from the sources of
this release. Each figure's row names its bench, and the bench names its run.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - Command
     - Source of the figures
   * - lane
     - `signoff sim signoff/rx.toml lane --corner tt,ss,ff`
     - schematic lane, with the model and logic; AMI through pyibis-ami
   * - blocks
     - `signoff sim signoff/rx.toml blocks --corner tt,ss,ff`
     - schematic block runs and noise; lock and frequency error from the model and logic; loop
       latency, step sweep and BER from the loop model
   * - tracking
     - `signoff sim signoff/rx.toml tracking --corner tt,ss,ff`
     - the same block runs; phase error, BER, eye at 1e-12 and jitter tolerance from the model
       and logic (Verilator)
   * - frontend
     - `signoff sim signoff/rx.toml frontend --corner tt,ss,ff --at wire_cap=0.15e-15`, the run of `make wire-load-study` at 0.15 fF (the deck is unchanged since)
     - schematic
   * - mismatch
     - `signoff sim signoff/rx.toml mismatch --corner tt`, then ss and ff
     - schematic, 20 fixed seeds
   * - ringstart
     - `signoff sim signoff/rx.toml ringstart --corner tt,ss,ff`
     - schematic
   * - logic
     - `python3 benches/logic.py`, the command of bench `logic`
     - logic in Verilator around the model (the reset case in Icarus)
   * - flow
     - `python3 benches/flow.py`, the command of bench `flow`
     - the logic's layout
   * - ring
     - `signoff sim signoff/rx.toml ring --corner tt,ss,ff`, the blocks bench's ring and DAC runs
       alone, with the fine DAC's linearity
     - schematic
   * - crossed
     - `signoff sim signoff/rx_crossed.toml frontend blocks ringstart` (doc/crossed_corners.rst, run CB)
     - schematic, model and logic
   * - lane with noise
     - `signoff sim signoff/rx_lane_noise.toml lane --corner tt`, seed 1 (doc/notes/lane-noise-today.md)
     - schematic lane with seeded noise sources, with the model and logic

4.2 Specification
-----------------

Every row of the specification is given below at tt, ss and ff, with its limit. A row is
judged at the corners that its limit names. The bit counts prove only that those bits were
right, since a transient of 400 UI cannot show a low error rate.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Row (bench, source)
     - tt
     - ss
     - ff
     - Limit
   * - PRBS7 bit errors through pads and channel (lane, schematic)
     - 0
     - 0
     - 0
     - 0 at tt and at every corner
   * - Bits compared (lane, schematic)
     - 336
     - 320
     - 328
     - 254 or more
   * - Eye height at the slicer input, slicers loading it (lane, schematic)
     - 155 mV
     - 124 mV
     - 198 mV
     - 70 mVppd or more at ss
   * - Eye width at the slicer input (lane, schematic)
     - 0.78 UI
     - 0.73 UI
     - 0.88 UI
     - 0.45 UI or more at ss
   * - Energy, termination to 16-bit outputs, ring and clock buffers included (lane, schematic)
     - 0.204 pJ/bit
     - 0.160 pJ/bit
     - 0.277 pJ/bit
     - 1.0 pJ/bit or less at tt
   * - CTLE boost at 8 GHz, least peaking code, gain code 010 (frontend, schematic)
     - 0.34 dB
     - 0.41 dB
     - 0.26 dB
     - 3 dB or less at ss
   * - CTLE boost at 8 GHz, greatest peaking code, gain code 010 (frontend, schematic)
     - 18.4 dB
     - 16.7 dB
     - 18.2 dB
     - 12 dB or more at ss
   * - Input return loss, worst up to 8 GHz (frontend, schematic)
     - 11.7 dB
     - 9.4 dB
     - 13.2 dB
     - 9 dB or more at tt
   * - Offset at the slicer input before trim, sigma (mismatch, schematic)
     - 4.89 mV
     - 4.83 mV
     - 4.81 mV
     - 8 mV or less
   * - Seeds of the mismatch bench
     - 20
     - 20
     - 20
     - 20 or more
   * - Resolve time, 10 mV beyond each slicer's offset, worst (mismatch, schematic)
     - 31.5 ps
     - 42.0 ps
     - 23.9 ps
     - 100 ps or less at ss
   * - Largest fine DAC step (blocks, schematic)
     - 0.031 %
     - 0.029 %
     - 0.029 %
     - 0.1 % or less
   * - Least rise from one band code to the next, fine code 0 (band bench, schematic)
     - 4.45 %
     - 3.72 %
     - 4.56 %
     - 2 % or more (own row)
   * - Fine DAC monotonic at every code, band of the tracking code (ring, schematic)
     - yes
     - yes
     - yes
     - yes (own row)
   * - Ring's response to a one-LSB fine kick read from its edges (blocks, schematic)
     - yes
     - yes
     - yes
     - yes (own row)
   * - Frequency error after lock, 10 % above and below, 300 ppm off, ring noise on (blocks, model and logic)
     - 0.076 %
     - 0.071 %
     - 0.044 %
     - 0.05 % or less, open at tt and ss (section 9)
   * - Time to lock, worse of the two starts, ring noise on (blocks, model and logic)
     - 17.30 µs
     - 13.94 µs
     - 17.44 µs
     - 40 µs or less
   * - Model eye height against the transistors (lane)
     - 3.1 %
     - 5.7 %
     - 0.5 %
     - 20 % or less
   * - Model eye width against the transistors (lane)
     - 6.0 %
     - 8.0 %
     - 2.2 %
     - 20 % or less
   * - AMI eye height against the transistors (lane)
     - 2.5 %
     - 5.3 %
     - 0.5 %
     - 20 % or less
   * - AMI eye width against the transistors (lane)
     - 5.5 %
     - 8.0 %
     - 2.2 %
     - 20 % or less
   * - BER estimate at the eye middle with 0.2 UIpp SJ at 20 MHz, 0.01 UIrms RJ, 1 mVrms noise and the loop model's phase error (blocks, model)
     - 10^-0.98
     - 10^-1.19
     - 10^-0.99
     - 1e-12 or less (stretch)
   * - Failed checks of the logic bench, ring noise on (logic, model)
     - 15
     -
     -
     - 0, open (section 9)
   * - Cases of the logic bench, one that can't calibrate (logic)
     - 19
     -
     -
     - 6 or more
   * - Outputs unknown after reset in Icarus (logic)
     - 0
     -
     -
     - 0
   * - Routing violations of the logic (flow, layout)
     - 0
     -
     -
     - 0
   * - Setup and hold slack at the slow corner, 5 % derate (flow, layout)
     - +0.005, +0.045 ns
     -
     -
     - 0 ns or more
   * - Setup and hold slack at the fast corner, 5 % derate (flow, layout)
     - +0.463, +0.015 ns
     -
     -
     - 0 ns or more
   * - Timing derate applied early and late (flow)
     - 5 %
     -
     -
     - 5 % or more

4.3 Lane
--------

The transistor lane is trained before its transient. The blocks runs feed the model, the real
`rx_logic` trains on it in Icarus, the whole slice settles at the trained code, the model's
ring curve is corrected for its level and its slope where the lane runs, and the logic trains
again. The lane then starts from the trained band, fine code with its fraction and CTLE code,
with the logic's phase loop running in d_cosim on the transistor clk1g. The table below gives
the lane's own figures and the project's rows that hold them, from the clean-clone CI run of
24e38ea.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Lane figure (schematic, with the model and logic)
     - tt
     - ss
     - ff
     - Own row
   * - Trained band, fine code and peaking code
     - 11, 677.82, 3
     - 12, 407.80, 2
     - 11, 304.79, 6
     -
   * - Fine codes the loop visited over the compared bits, passing codes included
     - 676 to 679
     - 400 to 415
     - 288 to 319
     -
   * - Slope factor of the ring curve from the slope run
     - 1.31
     - 1.28
     - 1.25
     -
   * - Ring frequency against the corrected model
     - 0.0004 %
     - 0.017 %
     - 0.022 %
     - ±0.03 %
   * - Phase drift over the compared bits
     - 0.030 UI
     - -0.021 UI
     - -0.011 UI
     - ±0.1 UI
   * - Sampling phase less the trained phase, first compared bit, against each eye's middle
     - -0.037 UI
     - -0.052 UI
     - -0.030 UI
     - ±0.05 UI (open)
   * - CPU seconds of the bench in its run, beside the flow and other benches
     - 874
     - 1,150
     - 944
     - 1,500 (plan)

The eye at the slicer input at tt is shown below, over the compared bits.

.. image:: lane_eye_tt.png

4.4 Crossed Corners
-------------------

The blocks were also run at five crossings of the supply, temperature and passive ranges. The
table below gives the figures that decide the design there, from run CB of the whole blocks
bench. CI runs the crossings in `signoff/rx_crossed.toml` with the frontend, ringstart and ring
benches, the last being the blocks bench's ring and DAC runs alone, which give the reach and
DAC step rows. doc/crossed_corners.rst gives every figure.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 20

   * - Figure (schematic)
     - slow_cold
     - fast_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - Limit
   * - Process, VDD, temperature, passives
     - ss, 0.665 V, -40 °C, 1.2
     - ff, 0.665 V, 125 °C, 0.8
     - ff, 0.735 V, 125 °C, 0.8
     - ss, 0.665 V, 125 °C, 0.8
     - ff, 0.735 V, -40 °C, 1.2
     -
   * - CTLE boost, least code (dB)
     - 0.45
     - 0.33
     - 0.34
     - 0.18
     - 0.60
     - 3 or less
   * - CTLE boost, greatest code (dB)
     - 19.6
     - 15.2
     - 15.8
     - 13.2
     - 23.0
     - 12 or more
   * - Input return loss (dB)
     - 9.35
     - 13.20
     - 13.19
     - 13.27
     - 9.20
     -
   * - Ring start (ns)
     - 4.14
     - 1.54
     - 1.38
     - 1.86
     - 2.87
     - 1000
   * - Ring, lowest and highest code (GHz)
     - 1.05, 4.62
     - 2.86, 8.37
     - 3.25, 9.30
     - 2.48, 7.63
     - 1.34, 5.71
     - 3.6 or less, 4.4 or more
   * - Largest fine DAC step (%)
     - 0.039
     - 0.026
     - 0.024
     - 0.027
     - 0.036
     - 0.1

The trained lane at the worst crossing, ss devices with passives at 0.8, carried 328 bits
without error with an eye of 131 mV and 0.87 UI (`signoff sim signoff/rx.toml lane --corner ss
--at res_scale=0.8 --at cap_scale=0.8`, schematic, run before this release's changes to the
lane bench).

4.5 Mismatch and Wire Load
--------------------------

The mismatch bench draws a threshold offset of 20 mV/√fins for each of the 220 transistors of
the two CTLE stages, their bias and the eight slicers with their SR latches, from 20 fixed seeds,
at each corner. Its figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure (mismatch, schematic)
     - tt
     - ss
     - ff
     - Limit
   * - Offset sigma at the slicer input, CTLE and slicer together
     - 4.89 mV
     - 4.83 mV
     - 4.81 mV
     - 8 mV
   * - CTLE share of the sigma
     - 1.49 mV
     - 1.29 mV
     - 1.66 mV
     -
   * - Slicer share of the sigma
     - 4.44 mV
     - 4.46 mV
     - 4.28 mV
     -
   * - Worst offset over 160 slicer draws
     - 16.3 mV
     - 14.1 mV
     - 13.1 mV
     -
   * - Resolve time, worst over seeds, slicers and signs
     - 31.5 ps
     - 42.0 ps
     - 23.9 ps
     - 100 ps at ss
   * - CPU seconds of the bench, in its run and in the CI run of `.ci/run`
     - 459, 495
     - 379, 495
     - 466, 512
     - 600 (plan)

With every local wire load doubled to 0.3 fF, every row of the specification that was measured
still holds. The largest move of a specification row is the slicers' resolve time, 7.0 ps longer
at ss, and the eye moves by at most 2.1 mV and 0.016 UI. doc/wire_load.rst gives the study, run
by `make wire-load-study` (schematic), and its failures.

4.6 Ring Noise and the Phase Loop
---------------------------------

ngspice's transients are noiseless, so the blocks bench measures the ring's noise apart. A
.noise run of `ring_dac` alone, with the ring's supply node held at its operating voltage, gives
the DAC's output current noise, which the ring's frequency against current turns into frequency
noise. That spectrum is fitted as the sum of the filtered reference, a first-order low-pass with
its plateau and corner, and the output legs' floor, white to the top of the sweep unless its own
corner lies within it. The DAC's κ and corner are the reference's; the floor, which no loop can
follow, is given as a κ and a density of its own. The exponent of that curve comes from two loaded runs at fine ±16 about the noise code,
each with the DAC's current at its own vring. The ring's own κ comes from its impulse
sensitivity, read from the edge shifts of charges injected at 16 instants of one cycle in short
noiseless runs at two charge sizes, and from each device's noise current along the steady
cycle. vring has a sensitivity of its own, read five of the ring's time constants after a charge,
and the noise of each device whose source sits on vring moves the edges by its stage node's
sensitivity less vring's. Phase noise and the figure of merit are quoted at 4 GHz, on the power
that the DAC draws from the supply, and L(1 MHz) with the DAC takes the reference and the floor
at 1 MHz. The model adds the ring's own walk and the DAC's low-pass walk in every clk1g cycle, and
the floor as white frequency noise in quadrature with the ring's own walk. The blocks
bench gives the noise, the loop model and acquisition, and the tracking bench runs the real
`rx_logic` on the same model for 100,000 updates after lock (`signoff sim signoff/rx.toml blocks
tracking --corner tt,ss,ff`, schematic for the noise, model and logic for the loop).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Ring's own κ (schematic)
     - 0.85 ps/√ns
     - 1.02 ps/√ns
     - 0.81 ps/√ns
   * - Share of the ring's κ² from devices on vring
     - 48 %
     - 54 %
     - 44 %
   * - DAC's κ and its filter corner (schematic)
     - 4.74 ps/√ns, 82 MHz
     - 4.91 ps/√ns, 51 MHz
     - 4.62 ps/√ns, 139 MHz
   * - Frequency exponent against current, local and from the global fit
     - 0.802, 0.807
     - 0.755, 0.764
     - 0.869, 0.858
   * - Impulse sensitivity at twice the charge, per coulomb, against once
     - 0.997
     - 0.996
     - 0.992
   * - Phase noise at 1 MHz from 4 GHz, ring alone and with the DAC
     - -79.4, -64.3 dBc/Hz
     - -77.7, -64.0 dBc/Hz
     - -79.8, -64.5 dBc/Hz
   * - Ring's power from the supply, in its core, and figure of merit (own row 165 dB or less)
     - 73.8, 29.8 µW, 162.8 dB
     - 63.1, 23.6 µW, 161.8 dB
     - 96.7, 40.1 µW, 162.0 dB
   * - Fine kick of one LSB for 1 ns at bit 0: share by its end, tail, phase against the static step
     - 0.78, 0.40 ns, 4.6 times
     - 0.77, 0.51 ns, 4.2 times
     - 0.86, 0.14 ns, 4.3 times
   * - Loop latency from the sampling instant to the ring's frequency (model)
     - 3.78 ns
     - 3.80 ns
     - 3.67 ns
   * - Loop model: rms error at the logic's step, best step and its rms error
     - 0.285 UI, 0.76 %, 0.216 UI
     - 0.285 UI, 0.70 %, 0.209 UI
     - 0.285 UI, 0.62 %, 0.221 UI
   * - Sampling-phase error of the logic, rms and peak, 100,000 updates (own row 0.020 UI rms)
     - 0.284, 0.50 UI
     - 0.282, 0.50 UI
     - 0.282, 0.50 UI
   * - Whole-UI slips in those updates
     - 5,691
     - 4,831
     - 6,485
   * - Tracking dither without noise
     - 0.037 UIpp
     - 0.039 UIpp
     - 0.030 UIpp
   * - Peaking code that the tracking run trained to with the noise on, and its eye at 1e-12
     - 1, closed
     - 1, closed
     - 14, 159 mV and 0.60 UI
   * - Width left at 1e-12 after the jitter budget's terms (tracking bench)
     - -0.32 UI
     - -0.32 UI
     - -0.32 UI

The fine kicks show that a fine leg dumps its drain's charge into vring when it turns on, so a
one-LSB kick gains four times the phase of the static step and a kick across the five-bit carry
nine to thirteen times (doc/notes/ring-dac-leg-charge-dump.md). The model takes the response's
shape, its share and tail scaled to the static step, and not that excess, which the DAC's
redesign must remove. The fine DAC's current, solved at every code at the band of the tracking
code with vring held, is monotonic at every corner, with its largest DNL at the run's numerical
floor (ring bench: 0.069, 0.091 and 0.056 LSB against floors of 0.055, 0.079 and 0.059 LSB).

The BER estimate takes the phase error as its mean and a Gaussian of its rms, never its
histogram, and both benches print the count of independent samples behind it. The blocks bench
gives it from the loop model's phase error at the logic's step, the tracking bench from the
logic's. The jitter tolerance is the amplitude of the far end's sinusoidal jitter that keeps the
BER estimate at 1e-12, searched with the real rx_logic on the model with the ring's noise on
(benches/jitter_tolerance.py, 20,000 updates a point). The tracking bench prints it at 20 MHz,
and `make jtol` at 1, 4, 10, 20 and 40 MHz at tt (doc/jitter_tolerance.rst and
doc/jitter_tolerance.png). With today's ring and DAC the tracking run without SJ already misses
1e-12, so the tolerance is 0 UIpp at every frequency against the specification's 0.2 UIpp at
20 MHz, and the row stays open.

A cross-check at tt (`make ring-noise`, doc/ring_noise.rst, schematic) put seeded trrandom
sources into 200 ns transients of the clocking block with its clock loads, every source to
ground. Over three seeds the edges walked 1.95 ps/√ns, 0.98 times the 1.99 ps/√ns that the
impulse sensitivity predicted for those sources, and the noiseless run's own walk was
0.10 ps/√ns. That run summed 8 cycles of the walk's correlation and had no sources returning to
vring. The make target now sums five of the ring's time constants over eight seeds, with the
vring devices' sources on vring, and has not been rerun.

The DAC's reference, a 3.9 µA current through 125 kΩ, sets most of the walk, and the tracking
gear moves the phase by at most 0.3 ps every 4 ns, so the loop loses the phase and slips whole
UIs (doc/notes/ring-noise-loop.md).

The transistor lane was also run at tt with seeded trrandom sources of the same noise in its
transient (`signoff sim signoff/rx_lane_noise.toml lane --corner tt`, seed 1, schematic with the
model and logic). It carried 336 bits without error with an eye of 154 mV, but its phase drifted
0.229 UI, the ring ran 0.087 % off the corrected model and the start phase was 0.089 UI off the
trained phase, against the lane's own rows of 0.1 UI, 0.03 % and 0.05 UI. The sampling-phase
error over its 77 data-clock edges was 0.095 UI rms and 0.170 UI at its peak, where the loop
model gives 0.052 and 0.098 UI for the same seed over the same 20 clk1g cycles
(doc/notes/lane-noise-today.md). CI runs the lane without the sources, and there the same
figure reads 0.022, 0.057 and 0.067 UI rms (peak 0.043, 0.076 and 0.113 UI) at tt, ss and ff in
the clean-clone run of `.ci/run`.

5 Power
=======

The slice draws 3.26 mW from its 0.7 V supply at tt while it receives PRBS7, which
is 0.204 pJ/bit (lane bench, schematic). Its share by block is given below. The front
end, the clocking block alone and the demux come from their own block runs, and the rest is the
slicers with their SR latches and the clock buffers' load, taken as the difference.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block at tt
     - Power (mW)
     - Run
   * - Termination, CTLE and their bias, at the operating point
     - 3.09
     - blocks, frontend run
   * - Clocking block alone (ring, DAC, phase buffers) at 3.66 GHz
     - 0.14
     - blocks, ring run near the target
   * - Demux and divider with their data
     - 0.069
     - blocks, demux run
   * - Whole slice receiving PRBS7 at 16 Gb/s
     - 3.26
     - lane, over the compared bits

The three blocks add up to 3.30 mW, 1 % above the whole slice, because the front end draws a
little less on its signal than at its operating point. The slicers with their SR latches and the
clock buffers' load lie inside that difference and are not given separately. The CML front end
takes 95 % of the power.

6 IBIS-AMI Model
================

The model is a C++ shared library, `librx_ami.so`, with an `.ami` parameter file and an `.ibs`
file. `make ami` builds the library with the system compiler for any x86-64 host, and
`make ami-example` writes `ami/rx.ami` and `ami/rx.ibs` from the lane runs at tt, ss and ff.
The `.ibs` file gives the receiver's pad capacitance (C_comp) and its termination at the three
corners in IBIS's typ, min and max columns, and names the `.ami` file and the library under
[Algorithmic Model]. The `.ami` file declares the CTLE peaking code (ctle_peak, 0 to 15, the
trained code by default) and the corner's parameters: each code's CTLE as a gain with 6 poles
and up to 6 zeros fitted to the measured front end, the slicers' sampling delay, the ring's DAC
step and time constant, the loop's gears and the unit interval. It also carries the ring's
noise as the blocks bench measured it at each corner (ring_kappa, dac_kappa and
dac_floor_kappa in √s, dac_corner in Hz) and a noise seed, so that GetWave adds the ring's own
walk, the DAC's low-pass walk and the DAC's white floor in every clk1g cycle, the same seed
giving the same clock times. The floor adds to the ring's own walk in quadrature; a file without
dac_floor_kappa runs with none. Zero kappas give a noiseless ring.

AMI_Init applies the CTLE at the chosen code to the channel's impulse response.
AMI_GetWave applies the same CTLE to a waveform, runs the bang-bang phase loop with the logic's
tracking gear (the acquisition gear is a parameter) and the slicers, and returns the clock
times. AMI_Close frees the model. A missing or garbled parameter makes AMI_Init return 0 with a
message that names it. Ignore_Bits is 10,000, in which the loop settles from any phase.

A board team loads it as any AMI model, for example with pyibis-ami:

.. code-block:: python

    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    from pyibisami.ibis.file import IBISModel

    ibis = IBISModel("rx.ibs")
    config = AMIParamConfigurator(ibis.ami_path.read_text())
    config.set_param_val(["Model_Specific", "ctle_peak"], 3)
    init = config.get_init(62.5e-12, sample_interval, impulse,
                           ami_params=config.input_ami_params)
    model = AMIModel(str(ibis.dll_path))
    model.initialize(init)    # AMI_Init; then model.getWave(wave) for AMI_GetWave

benches/ami_eye.py shows the whole call, which the lane bench makes at each corner. The lane
bench writes the `.ami` and `.ibs` files from the parameters that it measures at its own
corner, builds the channel's impulse response to the pad loaded by the `.ibs` termination and
C_comp, calls AMI_Init through pyibis-ami at the trained code and measures the eye over the
lane's own bits, as it measures the transistors'. The AMI rows of section 4.2 compare the two.

7 Logic Layout
==============

`rx_logic` goes through the stock OpenROAD-flow-scripts on the asap7 platform by
`flow/run`. Synthesis uses the slow Liberty, and the flow repairs timing at the slow and the
fast corner. The data path and the phase loop run on clk1g alone, with `update` as an enable,
and every register-to-register path is timed within one clk1g period. The constraints
(flow/constraint.sdc, in ps and fF) hold refclk at 500 MHz and clk1g at 1 GHz from the analog
slice, with refclk asynchronous to clk1g. data16 and edge16 arrive from the demux at most
420 ps after the clk1g edge and hold at least 250 ps after it, because the blocks bench
measures the demux's outputs settled 590 ps or more before the next edge and held 254 ps or
more after it at tt, ss and ff. `word` changes on a clk1g edge and `word_clk` rises on the next
one, and both leave within 700 ps of their edges. The crossings between refclk and clk1g are
cut by clock groups, so the one-period bound that doc/logic.rst section 9 asks of the code
buses that cross is not constrained in this release. The flow bench times the routed block at
each corner alone, with the flow's extracted parasitics and a derate of 5 % early and late. Its
figures are given below (flow bench, the logic's layout, `signoff sim signoff/rx.toml flow`).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (flow, the logic's layout)
     - Slow (SS, 0.63 V)
     - Fast (FF, 0.77 V)
   * - Worst setup slack, 5 % derate
     - +0.005 ns
     - +0.463 ns
   * - Worst hold slack, 5 % derate
     - +0.045 ns
     - +0.015 ns
   * - Routing violations
     - 0
     -
   * - Cells, cell area, core area, utilisation
     - 7,289, 938 µm², 1,720 µm², 55 %
     -

Before the data path moved onto clk1g, setup missed by 1.62 ns at the slow corner on the path
from the clk500 word through the phase detector's popcounts and the filter's sum into `fine`
(doc/notes/flow-vote-path.md). The votes are now counted on each 16-bit half as it arrives, the
older half's counts are held, and the vote of the newer half selects among integrator and fine
sums that the filter makes from registers, so the loop's latency is unchanged. The flow bench
takes 3,082 CPU seconds and 1,373 s of wall time in its run, against the plan's 10 CPU minutes.

The routed block is shown below, drawn from the flow's GDS by `make layout-plot`.

.. image:: logic_layout.png

8 Plots
=======

The channel's insertion loss is shown below. The channel is the project's own model of a
trace between 50 Ω ports, with 15 dB of loss at 8 GHz, and no compliance with a standard is
claimed.

.. image:: channel_loss.png

The bathtub below is the model's statistical estimate at tt and the peaking code trained from
10 % above, with 1 mVrms input noise and 0.01 UIrms RJ, then with 0.2 UIpp SJ at 20 MHz added,
then with the sampling-phase error that the logic left over 100,000 updates with the ring's
noise on, the conditions of the stretch BER row. It comes from the blocks bench's run at tt
(`make bathtub-plot`) and is an estimate, not a measured rate.

.. image:: bathtub_tt.png

9 Open Items
============

Five rows of the specification and of the project stand in `signoff/pending`. The two end-code failures of logic_failures are out of
reach on this front end, as the analysis and three recorded attempts show, and the rest of that
row fails with the ring's noise on. lane_start_phase waits for the slicers' kickback to be
neutralised. The phase error, the jitter tolerance and the frequency row that miss with the
ring's noise on wait for a quiet reference and a loop designed for the measured noise. The table
below gives them, from the clean-clone CI run of 24e38ea. In the clean-clone run of `.ci/run` at commit c561e99 the flow bench took 23 CPU
minutes against the plan's 10, and 40 in the run of 24e38ea beside the other benches (flow_cpu_budget in `signoff/pending`). The
clean-clone runs of `.ci/run` at commits 24e38ea, 5516636 and a1b0254 took 29.4, 29.2 and 32.4 minutes against the aim of 30 (ci_wall_time in `signoff/pending`)
(doc/notes/ci-wall-time.md).

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Row
     - Best figure
     - Reason
   * - logic_failures (specification)
     - 2 failed checks
     - The logic bench's channel_short and channel_long cases expect the CTLE search to end on
       code 0 and code 15. The least code is flat and the greatest code equalises twice the
       trace, so no trace that the loop still locks on ends the search at either end
       (doc/notes/logic-end-code-attempt-1.md to -3.md). With the ring's noise on, 15 of 19 cases fail,
       every case that needs the loop to hold lock.
   * - phase_error (own row)
     - 0.282 UI rms at tt and ff
     - The tracking gear can't follow the DAC's and the ring's walk (section 4.6,
       doc/notes/ring-noise-loop.md). Without noise the logic's phase still sits 0.060 UI
       from the eye's best height at tt, since the loop centres on the crossings
       (doc/notes/tracking-phase-offset.md).
   * - acquisition_frequency (specification)
     - 0.053 % at ff (0.041 % at tt, 0.021 % at ss)
     - With the ring's noise on, the loop loses lock and the frequency over the last 2 µs
       follows the DAC's walk. Without noise it reads 0.00002 %.
   * - jitter_tolerance (own row)
     - 0 UIpp at 20 MHz
     - The tracking run without SJ already misses 1e-12, so no SJ amplitude meets it.
   * - lane_start_phase (own row)
     - -0.051 UI at ss
     - The slicers' kickback moves the lane's eye 0.04 UI from the model's. The model carries
       it only with the kick in its slicer samples, which pushed the logic's tracking dither
       over its budget. Open until the kick is neutralised in the slicer
       (doc/notes/lane-start-phase-kickback.md).
