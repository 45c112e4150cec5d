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

The table below gives the figures of the slice as built. The frontend, blocks, mismatch and lane
figures come from the runs of `make wire-load-study` at the corners' own wire load of 0.15 fF,
that is `signoff sim signoff/rx.toml BENCH --corner tt,ss,ff --at wire_cap=0.15e-15` for each
bench, made on this machine from the sources of this commit, and the ring start from
`signoff sim signoff/rx.toml ringstart --corner tt,ss,ff`. Every figure is a schematic simulation
in ngspice, with the model and logic where a row says so. No layout exists.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors through pads and channel (lane, schematic) | 0 | 0 | 0 | 0 |
| Bits compared (lane, schematic) | 320 | 332 | 332 | 254 or more |
| Eye height at the slicer input, slicers loading it (lane, schematic) | 161 mV | 127 mV | 198 mV | 70 mVppd or more at ss |
| Eye width at the slicer input (lane, schematic) | 0.78 UI | 0.73 UI | 0.86 UI | 0.45 UI or more at ss |
| Energy, termination to 16-bit outputs (lane, schematic) | 0.204 pJ/bit | 0.160 pJ/bit | 0.277 pJ/bit | 1.0 pJ/bit at tt |
| CTLE boost at 8 GHz, least peaking code (frontend, schematic) | 0.34 dB | 0.41 dB | 0.26 dB | 3 dB or less at ss |
| CTLE boost at 8 GHz, greatest peaking code (frontend, schematic) | 18.4 dB | 16.7 dB | 18.2 dB | 12 dB or more at ss, 13 dB or more at ff |
| CTLE boost step from peaking code 7 to 8 (frontend, schematic) | 0.76 dB | 0.48 dB | 1.09 dB | 0.3 dB or more |
| Input return loss, worst up to 8 GHz (frontend, schematic) | 11.7 dB | 9.4 dB | 13.2 dB | 9 dB or more at tt |
| Offset at the slicer input before trim, sigma over 20 seeds and 8 slicers (mismatch, schematic) | 4.89 mV | 4.83 mV | 4.80 mV | 8 mV |
| CTLE and slicer shares of that sigma (mismatch, schematic) | 1.49, 4.44 mV | 1.29, 4.46 mV | 1.66, 4.26 mV | |
| Resolve time, 10 mV beyond each slicer's offset, worst (mismatch, schematic) | 31.6 ps | 42.0 ps | 23.9 ps | 100 ps at ss |
| Ring start from the equal-output state, real clock loads (ringstart, schematic) | 2.44 ns | 2.34 ns | 1.87 ns | 1000 ns |
| Ring span over bands and fine codes (blocks, schematic) | 1.79 to 6.59 GHz | 1.93 to 6.09 GHz | 1.88 to 7.43 GHz | 3.6 GHz or less to 4.4 GHz or more |
| Largest fine DAC step (blocks, schematic) | 0.031 % | 0.029 % | 0.029 % | 0.1 % |
| Frequency error after lock, worse of 10 % above and below, 300 ppm (blocks, model and logic) | 0.00002 % | 0.00002 % | 0.00001 % | 0.05 % |
| Time to lock, worse of the two starts (blocks, model and logic) | 14.0 µs | 13.9 µs | 13.9 µs | 40 µs |
| Model eye height against the transistors (lane) | 0.9 % | 3.8 % | 0.6 % | 20 % |
| Model eye width against the transistors (lane) | 6.0 % | 8.0 % | 4.1 % | 20 % |
| BER estimate, 0.2 UIpp SJ at 20 MHz, 0.01 UIrms RJ, 1 mVrms noise (blocks, model) | below 1e-40 | below 1e-40 | below 1e-40 | 1e-12 (stretch) |

A transient of 400 UI cannot show a low error rate, so the bit counts above prove only that
those bits were right. The BER figure is the model's statistical estimate with the noise and
jitter named in its row, clipped at 1e-40. The AMI rows are not built yet. The mismatch bench
draws a threshold offset of 20 mV/√fins for each of the 220 transistors of the two CTLE stages,
their bias and the eight slicers with their SR latches, from 20 fixed seeds.

The lane is trained before its transient. The blocks runs feed the model, the real `rx_logic`
trains on it in Icarus, the whole slice settles at the trained code, the model's ring curve is
corrected from that settled frequency, and the logic trains again. The transistor lane then
starts from the trained band, fine code with its fraction and CTLE code, with `cdr_pd` and
`cdr_filter` of `lane_loop` running in d_cosim on the transistor clk1g. The same runs gave the
figures below. The last three rows are held by rows of the project's own.

| Lane figure (schematic, with the model and logic) | tt | ss | ff | Row |
|---|---|---|---|---|
| Trained band, fine code and peaking code | 11, 678.64, 3 | 12, 409.56, 2 | 11, 304.81, 6 | |
| Fine codes the loop visited over the compared bits | 677 to 679 | 408 to 411 | 289 to 319 | |
| Loop latency from the sampling instant, from the kicks' delay | 1.75 updates | 5.25 updates | 1.25 updates | |
| Mean slicer-input differential | -2.1 mV | -1.3 mV | -1.3 mV | |
| CPU seconds of the bench, and of the whole-slice runs a UI | 1301, 1.72 | 1325, 1.76 | 1421, 1.88 | |
| Ring frequency against the corrected model | 0.013 % | 0.036 % | 0.006 % | ±0.03 % |
| Phase drift over the compared bits | -0.028 UI | -0.099 UI | 0.018 UI | ±0.1 UI |
| Sampling phase less the trained phase, first compared bit | -0.055 UI | -0.063 UI | -0.165 UI | ±0.05 UI |

The lane runs were made three at a time beside four other simulations on 8 cores. In the CI
run of `.ci/run`, beside the mismatch runs, the lane bench took 1,528, 1,481 and 1,586 CPU
seconds at tt, ss and ff, 2.0 to 2.2 a UI, above the plan's 1,500 at tt and ff, and this is
listed in `signoff/pending`. The
start phase misses its row at every corner. The clocked slicers' kickback dents the
slicer-input eye at the sampling instant, which the model does not carry
(doc/notes/lane-start-phase-kickback.md). The ring misses its row at ss, where the ring supply
still settles after the whole-slice settling run (doc/notes/lane-settle-fit.md). Both rows are
listed in `signoff/pending`. The loop latency is taken from the delay at which the loop's kicks
follow the votes of about twenty clk1g cycles, so it is a coarse figure.

The blocks were also run at five crossings of the supply, temperature and passive ranges, and
the trained lane at the worst of them (ss devices with passives at 0.8), which carried 328
bits without error with an eye of 131 mV and 0.87 UI (`signoff sim signoff/rx.toml lane
--corner ss --at res_scale=0.8 --at cap_scale=0.8`, schematic). The ring's reach and the CTLE's
boost failed there first and were mended in `ring_dac` and `ctle_stage`. The crossings and
their rows stand in `signoff/rx_crossed.toml`, and doc/crossed_corners.rst gives the figures.
With every local wire load doubled to 0.3 fF, every row of the specification that was measured
still holds, and the largest move among them is the slicers' resolve time, 7.0 ps longer at ss.
The mismatch bench stopped at ff there, and the lane's own ring and drift rows miss at ff
(doc/wire_load.rst).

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
| `make test` | the same build, then the pytest tests, `signoff run signoff/rx.toml` and `signoff run signoff/rx_crossed.toml` |

`make lane` prints every lane figure and then exits non-zero, because `signoff sim` counts the
rows `ami_eye_height` and `ami_eye_width` as not measured (the IBIS-AMI model that prints them is
not built yet) and the start-phase row is missed at tt. Every other lane row is measured and met
by that command, and every row that it misses is listed in `signoff/pending`.

`make wire-load-study` runs the frontend, blocks, mismatch and lane benches at 0.15 and 0.3 fF of
wire load and writes the table of doc/wire_load.rst. It takes about two CPU hours and is not
part of CI.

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
| `benches/` | the frontend, blocks, mismatch, lane, logic and ringstart benches, the block runs, the training harness, measurement code, the wire-load table and plots |
| `model/` | the channel model, and the NumPy model of the slice (eye, statistical eye, ring, cycle model) |
| `signoff/` | the sign-off configuration, the configuration of the crossed corners, the locked limits and the pending list |
| `doc/` | design review, logic description, crossed corners, wire-load study, design notes and plots |
| `tests/` | pytest tests, the logic's unit tests (`tests/rtl`), fault patches and the inputs that they use |
