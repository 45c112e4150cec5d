=====================================
Crossed Corners
=====================================

The locked corners pair the slow process with low supply, 125 °C and passives at 1.2 of
nominal, and the fast process with high supply, -40 °C and passives at 0.8. The ring's current
is mirrored from VDD less a PMOS VSG across an ideal 125 kΩ resistor, so it is larger hot than
cold, rises with VDD and moves with the resistor's spread, and neither locked corner is the
slowest or the fastest case of the ring. The block benches were therefore run at five crossings
of the ranges of the specification (supply 0.7 V ±5 %, -40 to 125 °C, passives ±20 %), and the
trained lane at the worst of them. Two blocks missed there, the ring's reach and the CTLE's
boost, and both were mended in the cells. Every figure below is a pre-layout figure.

1 Crossings
===========

The crossings are defined in the table below. They are the corners of the configuration
`signoff/rx_crossed.toml`, which includes no locked limits and holds the project's own rows for
the cases that failed here. CI runs it beside `signoff/rx.toml`, with the frontend and ringstart
benches and the ring bench, which is the blocks bench's ring and DAC runs alone without the
loaded runs either side of the code near the target (`python3 benches/blocks.py --part
reach`), since the rows there judge the ring's reach and not the model's training. The figures below come from the runs named with them, which ran the whole
blocks bench. ff_hot_high, the fastest case of the ring, was
added after a review of the first band change (doc/design_review.rst, CR1).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 14 14 14

   * - Crossing
     - Process
     - VDD (V)
     - Temp (°C)
     - res_scale
     - cap_scale
     - wire_cap (fF)
   * - slow_cold
     - ss
     - 0.665
     - -40
     - 1.2
     - 1.2
     - 0.15
   * - fast_hot_low
     - ff
     - 0.665
     - 125
     - 0.8
     - 0.8
     - 0.15
   * - ff_hot_high
     - ff
     - 0.735
     - 125
     - 0.8
     - 0.8
     - 0.15
   * - ss_passives_low
     - ss
     - 0.665
     - 125
     - 0.8
     - 0.8
     - 0.15
   * - ff_passives_high
     - ff
     - 0.735
     - -40
     - 1.2
     - 1.2
     - 0.15

2 Runs
======

The figures come from the runs below, each run once on this machine. Runs B, D, F, R, LF and LB
were made with the first sizes of `ring_dac` and `ctle_stage` and the first ringstart deck,
run V2 with the second band sizes, and the others with the sources as committed.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Run
     - Command
     - Source of its figures
   * - F, R
     - `signoff sim signoff/rx_crossed.toml frontend` and `ringstart`, first sizes
     - schematic
   * - B
     - `signoff sim signoff/rx_crossed.toml blocks`, first sizes
     - schematic; lock and frequency error from the model and logic; eye from the model
   * - D
     - the command of B for fast_hot_low and ss_passives_low with a ring target out of reach
       printed instead of raised, first sizes
     - as B
   * - LF, LB
     - `signoff sim signoff/rx.toml frontend` and `blocks --corner tt,ss,ff`, first sizes
     - as F and B
   * - V2
     - `signoff sim signoff/rx_crossed.toml blocks` and `signoff sim signoff/rx.toml blocks
       --corner tt,ss,ff`, band segments of 16 to 128 fins
     - as B
   * - CB
     - `signoff sim signoff/rx_crossed.toml blocks frontend ringstart -j 5 --corner
       slow_cold,fast_hot_low,ss_passives_low,ff_passives_high,ff_hot_high`
     - as F, R and B
   * - LS, LB2
     - `signoff sim signoff/rx.toml frontend ringstart --corner tt,ss,ff` and
       `signoff sim signoff/rx.toml blocks --corner tt,ss,ff`
     - as F, R and B
   * - CL
     - `signoff sim signoff/rx.toml lane --corner ss --at res_scale=0.8 --at cap_scale=0.8`
     - schematic lane, with the model and logic

3 Results
=========

The table below gives each figure at the crossings and, for comparison, at the locked corners,
from runs CB, LS and LB2. Every row of both configurations holds. The limits are those of the
specification's rows and of the project's own rows, and most of them are judged at one locked
corner only. The training on the model rescales the ring table so that it starts 10 % off at
the logic's reset code, so the lock figures do not depend on the ring's reach, which its own
rows hold.

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 8 8 8 6 6 6 16

   * - Figure
     - slow_cold
     - fast_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt
     - ss
     - ff
     - Limit
   * - CTLE boost at 8 GHz, least peaking code, gain code 010 (dB)
     - 0.45
     - 0.33
     - 0.34
     - 0.18
     - 0.60
     - 0.34
     - 0.41
     - 0.26
     - 3 or less at ss
   * - CTLE boost at 8 GHz, greatest peaking code, gain code 010 (dB)
     - 19.6
     - 15.2
     - 15.8
     - 13.2
     - 23.0
     - 18.4
     - 16.7
     - 18.2
     - 12 or more at ss and both slow crossings, 13 or more at ff
   * - CTLE boost step from peaking code 7 to 8 (dB)
     - 0.59
     - 0.86
     - 0.90
     - 0.71
     - 0.76
     - 0.76
     - 0.48
     - 1.09
     - 0.3 or more
   * - Input return loss, worst up to 8 GHz (dB)
     - 9.35
     - 13.20
     - 13.19
     - 13.27
     - 9.20
     - 11.67
     - 9.39
     - 13.16
     - 9 or more at tt
   * - Ring start from the equal-output state (ns)
     - 4.14
     - 1.54
     - 1.38
     - 1.86
     - 2.87
     - 2.44
     - 2.34
     - 1.87
     - 1000
   * - Slicer sampling delay (ps)
     - 6.15
     - 5.11
     - 4.61
     - 6.33
     - 4.73
     - 5.23
     - 7.22
     - 4.43
     - 
   * - Slicer resolve time, 10 mV (ps)
     - 31.8
     - 28.8
     - 26.4
     - 37.5
     - 22.0
     - 28.0
     - 37.6
     - 21.9
     - 
   * - Ring, lowest band and code (GHz)
     - 1.05
     - 2.86
     - 3.25
     - 2.48
     - 1.34
     - 1.79
     - 1.93
     - 1.88
     - 3.6 or less
   * - Ring, highest band and code (GHz)
     - 4.62
     - 8.37
     - 9.30
     - 7.63
     - 5.71
     - 6.59
     - 6.09
     - 7.43
     - 4.4 or more
   * - Ring at band 11, fine 256, every clock load (GHz)
     - 2.38
     - 5.10
     - 5.73
     - 4.58
     - 2.97
     - 3.66
     - 3.58
     - 3.95
     - 
   * - Largest band step (%)
     - 17.3
     - 12.6
     - 12.3
     - 13.0
     - 17.1
     - 15.2
     - 13.6
     - 16.4
     - 
   * - Least fine span of a band (%)
     - 23.4
     - 18.0
     - 17.5
     - 18.2
     - 23.5
     - 20.9
     - 19.3
     - 22.9
     - 
   * - Largest fine DAC step (%)
     - 0.039
     - 0.026
     - 0.024
     - 0.027
     - 0.036
     - 0.031
     - 0.029
     - 0.029
     - 0.1
   * - Demux setup before clk1g (ps)
     - 596
     - 600
     - 602
     - 590
     - 606
     - 599
     - 590
     - 606
     - 
   * - Demux hold after clk1g (ps)
     - 256
     - 254
     - 253
     - 254
     - 254
     - 255
     - 254
     - 254
     - 
   * - Time to lock, worse of two starts (µs)
     - 11.6
     - 13.9
     - 13.9
     - 13.9
     - 13.9
     - 14.0
     - 13.9
     - 13.9
     - 40
   * - Frequency error after lock (%)
     - 0.24704
     - 0.00001
     - 0.00002
     - 0.00002
     - 0.00004
     - 0.00002
     - 0.00002
     - 0.00001
     - 0.05
   * - Model eye height at the trained code (mV)
     - 315
     - 153
     - 164
     - 114
     - 234
     - 161
     - 132
     - 199
     - 
   * - Model eye width at the trained code (UI)
     - 0.80
     - 0.89
     - 0.88
     - 0.86
     - 0.84
     - 0.83
     - 0.80
     - 0.91
     -

4 Ring Reach and Headroom
=========================

The table below gives the band and fine code that put the ring at each start frequency, and the
ring's own supply vring there (runs CB and LB2, schematic). Of the bands that hold the target,
the band whose fine code is nearest mid-scale is taken. The headroom is VDD less the highest
vring that either target needs, which is what the DAC's main PMOS mirror keeps across it.

.. list-table::
   :header-rows: 1
   :widths: 22 19 11 19 11 18

   * - Corner
     - 3.6 GHz band, fine
     - vring (V)
     - 4.4 GHz band, fine
     - vring (V)
     - Headroom (mV)
   * - slow_cold
     - 14, 522
     - 0.321
     - 15, 757
     - 0.333
     - 332
   * - fast_hot_low
     - 3, 582
     - 0.216
     - 8, 454
     - 0.231
     - 434
   * - ff_hot_high
     - 0, 475
     - 0.216
     - 5, 565
     - 0.231
     - 504
   * - ss_passives_low
     - 6, 550
     - 0.250
     - 10, 410
     - 0.267
     - 398
   * - ff_passives_high
     - 12, 661
     - 0.300
     - 14, 464
     - 0.310
     - 425
   * - tt
     - 10, 555
     - 0.281
     - 12, 706
     - 0.294
     - 406
   * - ss
     - 10, 651
     - 0.249
     - 13, 425
     - 0.267
     - 398
   * - ff
     - 9, 567
     - 0.300
     - 12, 300
     - 0.310
     - 425

The ring runs from 0.22 to 0.33 V of its own supply over every corner. The least headroom is
332 mV at slow_cold, where the ring needs band 15 for 4.4 GHz.

5 Failures and Causes
=====================

5.1 Ring Reach
--------------

With the first band sizes the ring could not reach 3.6 GHz at fast_hot_low (lowest 4.26 GHz)
or at ss_passives_low (lowest 3.77 GHz), and reached 4.4 GHz at slow_cold with 0.1 % to spare.
The blocks bench stopped at the two crossings, as it must when the start of acquisition is out
of reach.

The cause is the spread of the reference current. The ring current is mirrored from VDD less
VSG across RREF, and at 0.665 V the VSG of the rvt PMOS moves so much with temperature that at
band 8, fine 256 the DAC gave 69 to 74 µA at slow_cold against 104 to 110 µA at ss (runs B and
LB), and the ring followed at 2.61 and 3.93 GHz. RREF's ±20 % adds a factor of 1.27 in
frequency (ss_passives_low against ss), the supply adds 0.17 to 0.31 % a millivolt, and the fast
process at 125 °C adds the rest. At that code the ring spanned 2.1:1 over the first four
crossings, while the locked corners span 1.1:1, because there process and temperature move
the ring in opposite directions.

A wider band range restores the reach. Binary band segments in the reference diode give a
current range of one plus fifteen times the top step, so range and top step grow together.
The segments went first from 8, 16, 32 and 64 fins to 16, 32, 64 and 128, with the fixed diode
NREF0 from 86 to 80 fins. The review of that change found that ff at 0.735 V and 125 °C with
passives at 0.8 is faster than any crossing run so far, and the blocks bench there gave 3.64 GHz
at band 0, fine 0. The segments are now 20, 40, 80 and 160 fins (NREFB0 to NREFB3 with their
switches NSWB0 to NSWB3). The table below gives the ring's span at the three sizes (runs B, D
and LB, run V2, and runs CB and LB2).

.. list-table::
   :header-rows: 1
   :widths: 20 18 18 18 26

   * - Corner
     - Span (GHz), 8 to 64 fins
     - Span (GHz), 16 to 128 fins
     - Span (GHz), 20 to 160 fins
     - Largest band step and least fine span (%), 20 to 160 fins
   * - slow_cold
     - 1.81 to 4.41
     - 1.23 to 4.63
     - 1.05 to 4.62
     - 17.3, 23.4
   * - fast_hot_low
     - 4.26 to 8.23
     - 3.21 to 8.43
     - 2.86 to 8.37
     - 12.6, 18.0
   * - ff_hot_high
     - no run
     - 3.64 to 9.35
     - 3.25 to 9.30
     - 12.3, 17.5
   * - ss_passives_low
     - 3.77 to 7.45
     - 2.80 to 7.66
     - 2.48 to 7.63
     - 13.0, 18.2
   * - ff_passives_high
     - no run
     - 1.57 to 5.73
     - 1.34 to 5.71
     - 17.1, 23.5
   * - tt
     - 2.88 to 6.32
     - 2.06 to 6.60
     - 1.79 to 6.59
     - 15.2, 20.9
   * - ss
     - no run
     - 2.19 to 6.15
     - 1.93 to 6.09
     - 13.6, 19.3
   * - ff
     - no run
     - 2.15 to 7.41
     - 1.88 to 7.43
     - 16.4, 22.9

The largest band step is now 12 to 17 %, against the plan's 4 %, while each band's fine range
still spans 17.5 % or more, so adjacent bands overlap by 5 % of the frequency or more and the
band search sees no gap. A band whose code lands within 16 of an end of the fine range moves
one band and measures again, at most three times. Band 8, fine 256 moved from 3.97 GHz to below
3.6 GHz at tt, so the blocks bench now measures the loaded ring at band 11, fine 256 (3.6 to
4.0 GHz at tt, ss and ff). A reference current that tracks VSG and VDD less, for example a
lower-threshold mirror with a larger RREF, would narrow the spread instead. It was not sized.

5.2 CTLE Boost at ss_passives_low
---------------------------------

The greatest peaking code gave 11.5 dB at 8 GHz at ss_passives_low, short of the 12 dB that
the specification sets at the slow corner. With the passives at 0.8 the RS CS zero moves up by
1.56, and the lower RS with the slow devices' lower gm lowers the ceiling 1 + gm·RS/2, so the
weak points of the locked ff and ss corners meet. The project's row `boost_high_crossed` holds
both ss crossings to 12 dB on the frontend bench.

Scaling the whole CS bank of `ctle_stage` by 1.5 restores the row and keeps its binary weights.
C1 and C2 went from 40 to 60 fF, C3 and C4 from 80 to 120 fF, C5 and C6 from 160 to 240 fF and
C7 and C8 from 320 to 480 fF, and the switches N8 to N15 scale with them (72, 144, 288 and 576
fins) to keep their RC. The table below gives the frontend bench before (runs F and LF) and
after (runs CB and LS).

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Corner
     - Greatest code (dB), before, after
     - Least code (dB), before, after
     - Return loss (dB), before, after
     - Code 7 to 8 (dB), before, after
   * - slow_cold
     - 18.5, 19.6
     - 0.32, 0.45
     - 9.35, 9.35
     - 0.80, 0.59
   * - fast_hot_low
     - 13.2, 15.2
     - 0.23, 0.33
     - 13.2, 13.2
     - 0.90, 0.86
   * - ss_passives_low
     - 11.5, 13.2
     - 0.12, 0.18
     - 13.3, 13.3
     - 0.76, 0.71
   * - ff_passives_high
     - 21.6, 23.0
     - 0.44, 0.60
     - 9.22, 9.20
     - 1.01, 0.76
   * - tt
     - 16.8, 18.4
     - 0.24, 0.34
     - 11.7, 11.7
     - 0.94, 0.76
   * - ss
     - 15.8, 16.7
     - 0.29, 0.41
     - 9.40, 9.40
     - 0.66, 0.48
   * - ff
     - 15.5, 18.2
     - 0.19, 0.26
     - 13.2, 13.2
     - 1.09, 1.09

Every row of the frontend bench then holds at every corner. The least step from code 7 to 8
falls to 0.48 dB at ss against its limit of 0.3 dB.

5.3 Ring Start at slow_cold
---------------------------

The ringstart bench found no operating point at slow_cold, so it gave no start time. The
smallest deck that shows the cause is one `dff_c` with its clock held low at ss and -40 °C. Its
inner nodes see only leakage, and the operating point fails with no shunt and with `.option
rshunt=1e14` but converges with 1e12. It converges at tt, ss and ff with no shunt. The
ringstart deck carried `.option rshunt=1e14` and now carries 1e12, as the lane bench does. The
ring then starts in 4.14 ns at slow_cold (run CB), and the project's
row `ring_start` of the crossed configuration holds it.

5.4 Bench Faults Found and Fixed
--------------------------------

Three faults of the blocks bench showed only at the crossings and are fixed in it.

* The DAC runs swept vring between two levels with a step rounded to 1 µV. At fast_hot_low the
  step rounded up past the span and the sweep held the low level alone. The step now falls
  1 nV short of the span, and both levels are rounded before the runs.
* The clocking runs at the shape codes lasted 3 ns, which at ff_passives_high gave band 0,
  fine 0 (2.3 GHz) too few periods. A run with fewer than six edges after 1 ns now runs again
  for seven of its periods.
* The slicer run's load flop found no operating point at slow_cold, as in 5.3. The run now
  carries `.option rshunt=1e12`.

6 Lane at the Worst Crossing
============================

ss_passives_low is the worst crossing for the lane. Its model eye at the trained code is the
smallest of every corner (114 mV, against 132 mV at the locked ss corner, runs CB and LB2), its
CTLE has the least boost of the slow corners, and its slicers resolve as slowly as at ss
(37.5 ps). slow_cold is second, with the least ring headroom.

The table below gives the trained lane at ss_passives_low (run CL, schematic lane through pads
and channel, trained on the model from that corner's block runs), beside the locked ss corner
from the same sources (`signoff sim signoff/rx.toml lane --corner ss`).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_passives_low
     - ss
     - Limit
   * - Trained band, fine code and peaking code
     - 9, 251.41, 7
     - 12, 409.56, 2
     -
   * - PRBS7 bit errors and bits compared
     - 0 of 328
     - 0 of 332
     - 0 of 254 or more
   * - Eye height at the slicer input (mV)
     - 131
     - 127
     - 70 or more
   * - Eye width at the slicer input (UI)
     - 0.87
     - 0.73
     - 0.45 or more
   * - Energy (pJ/bit)
     - 0.216
     - 0.160
     - 1.0 at tt
   * - Model eye height and width against the transistors (%)
     - 3.8, 2.7
     - 3.8, 8.0
     - 20
   * - Ring against the corrected model (%)
     - 0.030
     - 0.036
     - ±0.03 (own row)
   * - Sampling phase less the trained phase, first compared bit (UI)
     - -0.134
     - -0.063
     - ±0.05 (own row)
   * - Phase drift over the compared bits (UI)
     - -0.055
     - -0.099
     - ±0.1 (own row)

The lane carries PRBS7 without error at the worst crossing, with its eye well inside the
specification's rows. The start phase misses its own row there as it does at the locked corners
(signoff/pending). A transient of 400 UI shows only that the compared bits were right.
