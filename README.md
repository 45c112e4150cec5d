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
capacitors and estimated wire loads. The logic is placed and routed by the kit's stock OpenROAD
flow, and an IBIS-AMI model in C++ is checked against the transistors at each corner.

```
 bench TX ─ TX pad ─ channel ─┬─ term (RX pad, 50 Ω) ─ ctle_stage ─ ctle_stage ─┬─ 4 data slicers ─ SR ─ demux ─ data16
 0.8 Vppd   200 fF   15 dB    └─ vcm_bias          ctle_bias                   └─ 4 edge slicers ─ SR ─ demux ─ edge16
                     at 8 GHz                                                          ▲ 8 phases            clk1g
                                                             ring_dac ─► ring ─► clk_buf ┘      divider ─┘
                                                                ▲ band, fine        rx_logic ◄─ refclk 500 MHz
```

## 1 Results

The table below gives the figures of the slice as built, at the specification's rows. Every
figure but the seeded ring-noise row, which names its own run, comes from the sign-off in the clean-clone run of `.ci/run` at commit 24e38ea on this
machine, whose benches are those of `signoff sim signoff/rx.toml lane blocks tracking ring
mismatch frontend --corner tt,ss,ff`, the logic bench and the flow; the commits after it change
no bench's figures, and the runs of 5516636 and a1b0254 gave the same figures to the last digit
(doc/notes/ci-wall-time.md gives their wall times). Every analog figure is a schematic simulation in ngspice, with the model and logic
where a row says so. The flow figures come from the logic's layout. doc/datasheet.rst gives
every figure with its run, the power by block, the crossed corners, the wire-load study and the
IBIS-AMI model.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors through pads and channel (lane, schematic) | 0 | 0 | 0 | 0 |
| Bits compared (lane, schematic) | 336 | 320 | 328 | 254 or more |
| Eye height at the slicer input, slicers loading it (lane, schematic) | 155 mV | 124 mV | 199 mV | 70 mVppd or more at ss |
| Eye width at the slicer input (lane, schematic) | 0.78 UI | 0.73 UI | 0.86 UI | 0.45 UI or more at ss |
| Energy, termination to 16-bit outputs (lane, schematic) | 0.204 pJ/bit | 0.160 pJ/bit | 0.277 pJ/bit | 1.0 pJ/bit at tt |
| CTLE boost at 8 GHz, least peaking code, gain code 010 (frontend, schematic) | 0.34 dB | 0.41 dB | 0.26 dB | 3 dB or less at ss |
| CTLE boost at 8 GHz, greatest peaking code, gain code 010 (frontend, schematic) | 18.4 dB | 16.7 dB | 18.2 dB | 12 dB or more at ss |
| Input return loss, worst up to 8 GHz (frontend, schematic) | 11.7 dB | 9.4 dB | 13.2 dB | 9 dB or more at tt |
| Offset at the slicer input before trim, sigma over 20 seeds and 8 slicers (mismatch, schematic) | 4.89 mV | 4.83 mV | 4.81 mV | 8 mV |
| Resolve time, 10 mV beyond each slicer's offset, worst (mismatch, schematic) | 31.5 ps | 42.0 ps | 23.9 ps | 100 ps at ss |
| Largest fine DAC step (blocks, schematic) | 0.031 % | 0.029 % | 0.029 % | 0.1 % |
| Fine DAC monotonic at every code, largest DNL, numerical floor (ring, schematic) | yes, 0.069, 0.055 LSB | yes, 0.091, 0.079 LSB | yes, 0.056, 0.059 LSB | monotonic (own) |
| Frequency error after lock, 10 % above and below, 300 ppm, ring noise on (blocks, model and logic) | 0.041 % | 0.021 % | 0.052 % | 0.05 % |
| Time to lock, worse of the two starts, ring noise on (blocks, model and logic) | 17.43 µs | 17.26 µs | 24.57 µs | 40 µs |
| Model eye height and width against the transistors (lane) | 3.0, 6.0 % | 5.6, 8.0 % | 0.1, 3.6 % | 20 % |
| AMI eye height and width against the transistors (lane) | 2.5, 5.5 % | 5.2, 8.0 % | 0.2, 3.6 % | 20 % |
| BER estimate at the eye middle, 0.2 UIpp SJ at 20 MHz, 0.01 UIrms RJ, 1 mVrms noise and the loop model's phase error as its mean and rms (blocks, model) | 10^-1.16 | 10^-1.19 | 10^-1.09 | 1e-12 (stretch) |
| Eye height and width at 1e-12, 1 mVrms noise and 0.01 UIrms RJ, at the peaking code that the tracking run trained to with the noise on (tracking, model) | closed (code 1) | 139 mV, 0.59 UI (code 8) | 72 mV, 0.54 UI (code 4) | |
| Width left at 1e-12 after the jitter budget's terms (tracking, model and logic) | -0.32 UI | -0.32 UI | -0.31 UI | positive (plan) |
| Ring's own and DAC's phase walk κ, vring carried as a node of its own (blocks, schematic) | 0.85, 4.62 ps/√ns | 1.02, 4.82 ps/√ns | 0.81, 4.52 ps/√ns | |
| Ring's κ from seeded sources to ground, three 200 ns runs, 8 cycles of memory, against the impulse sensitivity's prediction (make ring-noise at revision 387da91, schematic; not rerun with vring and five time constants) | 1.95, 1.99 ps/√ns | | | within 30 % (plan) |
| Phase noise at 1 MHz from 4 GHz, ring alone and with the DAC (blocks, schematic) | -79.4, -64.4 dBc/Hz | -77.7, -63.9 dBc/Hz | -79.8, -64.6 dBc/Hz | |
| Ring's power from the supply and figure of merit on it, core power (blocks, schematic) | 73.8 µW, 162.8 dB, 29.8 µW | 63.1 µW, 161.8 dB, 23.6 µW | 96.7 µW, 161.9 dB, 40.1 µW | 165 dB or less (own) |
| Sampling-phase error over 100,000 updates, rms and peak, ring noise on (tracking, model and logic) | 0.282, 0.50 UI | 0.284, 0.50 UI | 0.282, 0.50 UI | 0.020 UI rms (own) |
| BER estimate with the logic's phase error as its mean and rms, and the count of independent samples (tracking, model and logic) | 10^-1.18, 16,448 | 10^-1.20, 16,250 | 10^-1.30, 17,243 | |
| Jitter tolerance at 20 MHz, the SJ amplitude that keeps the BER estimate at 1e-12 (tracking, model and logic) | 0 UIpp | 0 UIpp | 0 UIpp | 0.2 UIpp (own, the specification's SJ) |
| Tracking dither without noise (tracking, model and logic) | 0.039 UIpp | 0.036 UIpp | 0.032 UIpp | |
| Loop latency, sampling instant to the ring's frequency, from the measured fine kick (blocks, schematic and model) | 3.78 ns | 3.80 ns | 3.67 ns | |
| Loop model's best proportional step and its rms error (blocks, model) | 0.72 %, 0.214 UI | 0.68 %, 0.211 UI | 0.78 %, 0.220 UI | |
| Logic bench: failed checks, cases, unknown outputs after reset, ring noise on (logic, model) | 15, 19, 0 | | | 0, 6 or more, 0 |
| Routing violations of the logic (flow, layout) | 0 | | | 0 |
| Setup and hold slack, slow corner, 5 % derate (flow, layout) | +0.005, +0.045 ns | | | 0 ns or more |
| Setup and hold slack, fast corner, 5 % derate (flow, layout) | +0.463, +0.015 ns | | | 0 ns or more |

A transient of 400 UI cannot show a low error rate, so the bit counts above prove only that
those bits were right. ngspice's transients are noiseless, so the ring's and the DAC's noise is
measured apart by the blocks bench, from a .noise run of `ring_dac` and from the ring's impulse
sensitivity in short runs, and carried by the model. With it, the logic's tracking gear loses the
phase: the loop model's best step still leaves 0.21 to 0.22 UI rms, and the BER estimate, the
model's statistical figure with the noise and jitter named in its row, is far from 1e-12. The
frequency row misses at ff with the noise on and moves from run to run with any change of the
noise inputs (0.152 % at tt in an earlier run), and the logic bench fails every case that
needs the loop to hold lock (doc/notes/ring-noise-loop.md). The blocks bench's one-LSB fine kicks
show that each fine leg dumps its drain's charge into vring when it turns on, four times the
static step's phase (doc/notes/ring-dac-leg-charge-dump.md). The transistor lane runs noiseless in CI and
trains on a noiseless model. With seeded sources of the measured noise in its transient (`make
lane-noise`, schematic lane with the model and logic), one run at tt carried its 336 bits without error, but its phase drifted 0.23 UI
and three of its own rows missed (doc/notes/lane-noise-today.md). The routed logic meets setup and hold at both corners with
every data path register on clk1g (doc/notes/flow-vote-path.md). The lane's ring row reads
0.022 % at ff against its 0.03 %, where the loop still toggles the fine DAC's five-bit carry and
so its legs' charge dump (doc/notes/lane-ring-major-carry.md).
These rows stand open in `signoff/pending` with their figures. The logic bench's two end-code
cases can't pass on the measured front end, whose least peaking code is flat and whose greatest
code equalises twice the trace, and the locked limits record them as out of reach with three
attempts (doc/notes/logic-end-code-attempt-1.md to -3.md). The lane's own start-phase row reads -0.037,
-0.052 and -0.030 UI against ±0.05 UI, because the slicers' kickback moves the lane's eye by
0.04 UI from the model's, and it stays open until the kick is neutralised in the slicer
(doc/notes/lane-start-phase-kickback.md).

![Slicer-input eye at tt](doc/lane_eye_tt.png)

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

`make lane` prints every lane figure at tt and judges the lane's rows there.

`make lane-noise` runs the lane at tt, ss and ff with seeded trrandom sources of the ring's and
the DAC's noise in its transient, at the densities that the bench's own block runs measure.
`make ring-noise` runs the blocks bench at tt and then the cross-check of the ring's noise, with
seeded sources in 200 ns transients of the clocking block over eight seeds (doc/ring_noise.rst,
whose figures come from an earlier run with three seeds). `make jtol` searches the jitter
tolerance of the model with the real rx_logic at 1, 4, 10, 20 and 40 MHz on the parameters of a
tracking run at tt and writes doc/jitter_tolerance.rst and its plot. None of
the three is part of CI.

`make wire-load-study` runs the frontend, blocks, mismatch and lane benches at 0.15 and 0.3 fF of
wire load and writes the table of doc/wire_load.rst. It takes about two CPU hours and is not
part of CI.

`.ci/run` installs the system packages it uses and runs `make test`. The Python packages are
pinned in `requirements.txt`. scikit-rf is served and is used as the specification names it.
cocotb 2.1 runs the logic in Verilator and Icarus, and pyibis-ami 10.1.0 loads the IBIS-AMI model as a board
team would. `make ami` builds the model's library with the system compiler, and the stock
OpenROAD-flow-scripts at `FLOW_HOME` place and route the logic.

## 4 Layout of the Repository

The folders below hold the sources.

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells, netlisted by make into `build/cells/` |
| `spice/` | hand-written SPICE of the levels above the leaf cells |
| `rtl/` | the receiver logic `rx_logic` in SystemVerilog, and `lane_loop`, its phase loop for the lane |
| `flow/` | the logic's flow script, configuration and constraints for the stock OpenROAD flow |
| `ami/` | the IBIS-AMI model in C++, with its example `.ami` and `.ibs` files |
| `benches/` | the frontend, blocks, tracking, ring, mismatch, lane, logic, flow and ringstart benches, the block runs, the training harness, the AMI writer and loader, measurement code, the wire-load table and plots |
| `model/` | the channel model, and the NumPy model of the slice (eye, statistical eye, ring, cycle model) |
| `signoff/` | the sign-off configuration, the configurations of the crossed corners and of the lane with noise, the locked limits and the pending list |
| `doc/` | datasheet, design review, logic description, crossed corners, wire-load study, design notes and plots |
| `tests/` | pytest tests, the logic's unit tests (`tests/rtl`), fault patches and the inputs that they use |
