# selfclock-receiver

selfclock-receiver is a 16 Gb/s NRZ receiver slice on the ASAP7 predictive FinFET kit at 0.7 V. A
50 Ω termination feeds a two-stage CML CTLE with source-degenerated peaking, whose peaking and
low-frequency gain are set by code. Eight StrongARM slicers sample at quarter rate from an
eight-phase ring oscillator, one set for data and one for edges, and transistor demultiplexers
deliver 16 data and 16 edge bits at 1 GHz. The slice is pre-layout: every block is a transistor
schematic with ideal resistors and capacitors and estimated wire loads.

```
 bench TX ─ TX pad ─ channel ─┬─ term (RX pad, 50 Ω) ─ ctle_stage ─ ctle_stage ─┬─ 4 data slicers ─ SR ─ demux ─ data16
 0.8 Vppd   200 fF   15 dB    └─ vcm_bias          ctle_bias                   └─ 4 edge slicers ─ SR ─ demux ─ edge16
                     at 8 GHz                                                          ▲ 8 phases            clk1g
                                                             ring_dac ─► ring ─► clk_buf ┘      divider ─┘
                                                                ▲ band, fine (from the logic, not built yet)
```

## 1 Results

The table below gives the figures of the slice as built. Every figure comes from a schematic
simulation in ngspice, made by `signoff run signoff/rx.toml` in `.ci/run` on a clean clone. No
layout exists and no model figure is reported yet.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors through pads and channel (lane) | 0 | 0 | 0 | 0 |
| Bits compared (lane) | 332 | 328 | 292 | 254 or more |
| Eye height at the slicer input, slicers loading it (lane) | 204 mV | 223 mV | 118 mV | 70 mVppd or more at ss |
| Eye width at the slicer input (lane) | 0.86 UI | 0.88 UI | 0.75 UI | 0.45 UI or more at ss |
| Energy, termination to 16-bit outputs (lane) | 0.204 pJ/bit | 0.160 pJ/bit | 0.277 pJ/bit | 1.0 pJ/bit at tt |
| CTLE boost at 8 GHz, least peaking code (frontend) | 0.24 dB | 0.29 dB | not run | 3 dB or less at ss |
| CTLE boost at 8 GHz, greatest peaking code (frontend) | 16.8 dB | 15.8 dB | not run | 12 dB or more at ss |
| Input return loss, worst up to 8 GHz (frontend) | 11.7 dB | 9.4 dB | not run | 9 dB or more at tt |
| Ring start from the equal-output state (ringstart) | 1.64 ns | 1.66 ns | 1.56 ns | 1000 ns |

The lane runs its ring open loop at one fine code, because the clock recovery logic is not built
yet. It measures the ring with its own loads, picks the band and fine code nearest 4 GHz, and
starts from the recorded state. The same runs gave the figures below.

| Lane figure | tt | ss | ff |
|---|---|---|---|
| Band and fine code | 8, 289 | 8, 341 | 7, 109 |
| Ring frequency over the compared bits | 3.9993 GHz | 3.9952 GHz | 4.0000 GHz |
| Phase drift over the compared bits | 0.05 UI | 0.32 UI | -0.02 UI |
| Sampling phase from the eye centre at the first compared bit | -0.04 UI | -0.23 UI | -0.30 UI |
| Mean slicer-input differential | -1.4 mV | 0.1 mV | -1.4 mV |
| Simulated bits, all runs of the bench | 560 | 560 | 599 |
| CPU seconds | 1385 | 1133 | 1470 |

The CTLE runs at peaking code 0110 and gain code 010 in the lane. The slice holds 1,081
transistors by netlist count (front end 36, slicers 152, clocking 140, demux 753), and the lane
bench adds 23 kit inverters that drive the codes. The lane's CPU time is above the 900 s a corner
that the plan budgets, and this is listed in `signoff/pending`. Rows of the specification that
are not met or not built yet are listed there too, with their reasons, and CI prints the list.

![Slicer-input eye at tt](doc/lane_eye_tt.png)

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
