# selfclock-receiver

selfclock-receiver is a 16 Gb/s NRZ receiver slice on the ASAP7 predictive FinFET kit at 0.7 V. A
50 Ω termination feeds a two-stage CML CTLE with source-degenerated peaking, whose peaking and
low-frequency gain are set by code. Eight StrongARM slicers sample at quarter rate from an
eight-phase ring oscillator, one set for data and one for edges, and transistor demultiplexers
deliver 16 data and 16 edge bits at 1 GHz. The SystemVerilog logic `rx_logic` makes the 32-bit
word at 500 MHz, acquires the ring's frequency against a 500 MHz reference, closes the bang-bang
phase loop and searches the CTLE's peaking code. A NumPy model of the slice, fed by block
simulations at each corner, trains the logic, and the transistor lane starts from what the logic
found. The slice is pre-layout: every block is a transistor schematic with ideal resistors and
capacitors and estimated wire loads.

```
 bench TX ─ TX pad ─ channel ─┬─ term (RX pad, 50 Ω) ─ ctle_stage ─ ctle_stage ─┬─ 4 data slicers ─ SR ─ demux ─ data16
 0.8 Vppd   200 fF   15 dB    └─ vcm_bias          ctle_bias                   └─ 4 edge slicers ─ SR ─ demux ─ edge16
                     at 8 GHz                                                          ▲ 8 phases            clk1g
                                                             ring_dac ─► ring ─► clk_buf ┘      divider ─┘
                                                                ▲ band, fine        rx_logic ◄─ refclk 500 MHz
```

## 1 Results

The table below gives the figures of the slice as built. Every figure comes from one run of
`signoff sim signoff/rx.toml frontend blocks lane --corner tt,ss,ff` on this machine, made from
the sources of this commit, and the ring start from `signoff sim signoff/rx.toml ringstart` at
each corner. Lane, frontend and ringstart figures are schematic simulations in ngspice. No
layout exists.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors through pads and channel (lane, schematic) | 0 | 0 | 0 | 0 |
| Bits compared (lane, schematic) | 320 | 332 | 332 | 254 or more |
| Eye height at the slicer input, slicers loading it (lane, schematic) | 176 mV | 168 mV | 197 mV | 70 mVppd or more at ss |
| Eye width at the slicer input (lane, schematic) | 0.81 UI | 0.81 UI | 0.86 UI | 0.45 UI or more at ss |
| Energy, termination to 16-bit outputs (lane, schematic) | 0.204 pJ/bit | 0.160 pJ/bit | 0.277 pJ/bit | 1.0 pJ/bit at tt |
| CTLE boost at 8 GHz, least peaking code (frontend, schematic) | 0.24 dB | 0.29 dB | 0.19 dB | 3 dB or less at ss |
| CTLE boost at 8 GHz, greatest peaking code (frontend, schematic) | 16.8 dB | 15.8 dB | 15.5 dB | 12 dB or more at ss, 13 dB or more at ff |
| Input return loss, worst up to 8 GHz (frontend, schematic) | 11.7 dB | 9.4 dB | 13.2 dB | 9 dB or more at tt |
| Ring start from the equal-output state, real clock loads (ringstart, schematic) | 1.62 ns | 1.63 ns | 1.55 ns | 1000 ns |
| Largest fine DAC step (blocks, schematic) | 0.027 % | 0.024 % | 0.028 % | 0.1 % |
| Frequency error after lock, worse of 10 % above and below, 300 ppm (blocks, model and logic) | 0.00001 % | 0.00002 % | 0.00002 % | 0.05 % |
| Time to lock, worse of the two starts (blocks, model and logic) | 13.9 µs | 14.0 µs | 13.9 µs | 40 µs |
| Model eye height against the transistors (lane) | 2.0 % | 8.5 % | 0.1 % | 20 % |
| Model eye width against the transistors (lane) | 5.3 % | 8.2 % | 4.5 % | 20 % |
| BER estimate, 0.2 UIpp SJ at 20 MHz, 0.01 UIrms RJ, 1 mVrms noise (blocks, model) | below 1e-40 | below 1e-40 | below 1e-40 | 1e-12 (stretch) |

A transient of 400 UI cannot show a low error rate, so the bit counts above prove only that
those bits were right. The BER figure is the model's statistical estimate with the noise and
jitter named in its row, clipped at 1e-40. The AMI rows are not built yet.

The lane is trained before its transient. The blocks runs feed the model, the real `rx_logic`
trains on it in Icarus, the whole slice settles at the trained code, the model's ring curve is
corrected from that settled frequency, and the logic trains again. The transistor lane then
starts from the trained band, fine code with its fraction and CTLE code, with `cdr_pd` and
`cdr_filter` of `lane_loop` running in d_cosim on the transistor clk1g. The same runs gave the
figures below. The last three rows are held by rows of the project's own.

| Lane figure (schematic, with the model and logic) | tt | ss | ff | Row |
|---|---|---|---|---|
| Trained band, fine code and peaking code | 8, 289.31, 5 | 8, 348.64, 4 | 6, 265.94, 9 | |
| Fine codes the loop visited over the compared bits | 288 to 291 | 345 to 351 | 264 to 267 | |
| Loop latency from the sampling instant, from the kicks' delay | 3.75 updates | 1.25 updates | 1.75 updates | |
| Mean slicer-input differential | -2.0 mV | -1.3 mV | -1.3 mV | |
| CPU seconds of the bench, and of the whole-slice runs a UI | 1500, 2.37 | 1408, 2.14 | 1501, 2.32 | |
| Ring frequency against the corrected model | 0.013 % | 0.007 % | 0.009 % | ±0.03 % |
| Phase drift over the compared bits | -0.009 UI | 0.003 UI | 0.006 UI | ±0.1 UI |
| Sampling phase less the trained phase, first compared bit | -0.047 UI | -0.049 UI | -0.152 UI | ±0.05 UI |

The CI run of `.ci/run` on a clean clone gave the same figures, with the lane bench at 1,188,
1,079 and 1,201 CPU seconds at tt, ss and ff. The start phase misses its row at ff. The clocked slicers' kickback dents the slicer-input eye
at the sampling instant, which the model does not carry (doc/notes/lane-start-phase-kickback.md),
and the row is listed in `signoff/pending`. The loop latency is taken from the delay at which
the loop's kicks follow the votes of about twenty clk1g cycles, so it is a coarse figure.

The logic bench closes `rx_logic`'s loops around the model made from the blocks runs at tt
(tests/cases/model_params_tt.json). Its cases and their results are given in doc/logic.rst.
Every case passes but channel_short, which is listed in `signoff/pending` with its reason.
The slice holds 1,081 transistors by netlist count, and the lane bench adds the kit inverters
that drive the codes.

![Slicer-input eye at tt](doc/lane_eye_tt.png)

![Training from 10 % above at tt](doc/training_tt.png)

![Channel insertion loss](doc/channel_loss.png)

## 2 Sign-off

The project needs the `signoff` command (`signoff help`), which judges every row of
`signoff/rx.toml` at the typical, slow and fast corners. Only a run that ends `SIGNOFF PASS` is
signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.
The limits in `signoff/rx.limits.toml` are a locked copy and are never edited here.

## 3 Set-up and Use

On a fresh machine with the ASAP7 kit under `PDK_ROOT`, ngspice, xschem, Icarus Verilog,
Verilator and `signoff`, two commands do all the set-up.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the cells, kit inverters, channel and logic lint, and runs the lane at tt, printing its figures |
| `make test` | the same build, then the pytest tests and `signoff run signoff/rx.toml` |

`make lane` prints every lane figure and then exits non-zero, because `signoff sim` counts the
rows `ami_eye_height` and `ami_eye_width` as not measured: the IBIS-AMI model that prints them is
not built yet. Every other lane row is measured by that command.

`.ci/run` installs the system packages it uses and runs `make test`. The Python packages are
pinned in `requirements.txt`. scikit-rf is served and is used as the specification names it.
cocotb 2.1 runs the logic in Icarus. pyibis-ami is served (10.1.0 was listed) but not installed
yet, because the IBIS-AMI model is not built.

## 4 Layout of the Repository

The folders below hold the sources.

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells, netlisted by make into `build/cells/` |
| `spice/` | hand-written SPICE of the levels above the leaf cells |
| `rtl/` | the receiver logic `rx_logic` in SystemVerilog, and `lane_loop`, its phase loop for the lane |
| `benches/` | the frontend, blocks, lane, logic and ringstart benches, the block runs, the training harness, measurement code and plots |
| `model/` | the channel model, and the NumPy model of the slice (eye, statistical eye, ring, cycle model) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, logic description, design notes and plots |
| `tests/` | pytest tests, the logic's unit tests (`tests/rtl`), fault patches and the inputs that they use |
