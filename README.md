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

The table below gives the figures of the slice as built. Each names the run that made it. All
figures are from schematic simulations in ngspice; no layout exists and no model figure is
reported yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 bit errors through pads and channel, tt | 0 of 0 bits | 0, with 254 bits or more | `signoff run`, bench lane, tt |
| Eye height at the slicer input, tt | – | | bench lane, tt |
| Eye width at the slicer input, tt | – | | bench lane, tt |
| Energy per bit, termination to 16-bit outputs, tt | – | 1.0 pJ/bit | bench lane, tt |
| CTLE boost at 8 GHz, least / greatest peaking code, ss | 0.31 / 15.8 dB | 3 dB or less / 12 dB or more | bench frontend, ss |
| CTLE boost at 8 GHz, greatest peaking code, ff | 15.5 dB | 13 dB or more (plan) | bench frontend, ff |
| Input return loss up to 8 GHz, tt | 11.7 dB | 9 dB or more | bench frontend, tt |
| Ring start from the equal-output state, tt | 1.64 ns | 1000 ns | bench ringstart, tt |

Rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## 2 Sign-off

The project needs the `signoff` command (`signoff help`), which judges every row of
`signoff/rx.toml` at the typical, slow and fast corners. Only a run that ends `SIGNOFF PASS` is
signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.
The limits in `signoff/rx.limits.toml` are a locked copy and are never edited here.

## 3 Set-up and Use

On a fresh machine with the ASAP7 kit under `PDK_ROOT`, ngspice, xschem and `signoff`, two
commands do all the set-up.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the cells, kit inverters and channel, and runs the lane at tt, printing its figures |
| `make test` | the same build, then the pytest tests and `signoff run signoff/rx.toml` |

`.ci/run` installs the system packages it uses and runs `make test`. The Python packages are
pinned in `requirements.txt`. scikit-rf is served and is used as the specification names it.
pyibis-ami is served (10.1.0 was listed) but not installed yet, because the IBIS-AMI model is not built.

## 4 Layout of the Repository

The folders below hold the sources.

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells, netlisted by make into `build/cells/` |
| `spice/` | hand-written SPICE of the levels above the leaf cells |
| `benches/` | the frontend, lane and ringstart benches, their measurement code and plots |
| `model/` | the channel model (scikit-rf RLGC trace and its SPICE writer) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, logic requirements, design notes and plots |
| `tests/` | pytest tests and the inputs that they use |
