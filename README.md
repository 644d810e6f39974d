# hemmer-tap

hemmer-tap is a 2 Gb/s NRZ receiver slice on SKY130 (1.8 V ±5 %, −40 to
125 °C). It takes the signal from the pad to a 16-bit word at 125 MHz over a
short and a long board channel. Its equaliser is a continuous-time 3-tap
transversal filter with fixed tap polarities (+, −, +) whose one-UI tap delays
are two cascaded sections, each a replica of a stage of the CDR's ring
oscillator, so the 500 ps spacing tracks the recovered clock over corners.
Every block of the analog lane is hand-written SPICE on the kit's devices; the
logic (calibration, frequency and phase loops, tap search, PRBS, registers) is
synthesisable SystemVerilog; a C++ link model around the Verilated logic
trains the lane, and the transistor lane runs the logic's phase loop through
ngspice's d_cosim.

```
 bench TX ─ pad ─ channel ─ AC ─┬──────────── hemmer_tap_afe (analog top, analog/afe.spice) ───────────────┐
 800 mVppd  200 fF  long/  100 nF│ rx_pad ─ term ═ MIM ─ inbuf ─ ctf ────────────► 8 × slicer ─► deser ─► d8,e8 ┼─► hemmer_tap_logic
 50 Ω/side          short       │ 200 fF   ct = vdd/4   1.2 V   ▲ 3 taps (+,−,+)   ▲ 8 clocks    ▲ ck2  250 MHz │   (logic/): 1:2, cal,
 80 ps edges                    │          └ replica + cal cmp  │ vbn vbp band      │             │              │   FLL, CDR, taps, PRBS,
                                │                               └── ring (4 × cml_stage, 8 bands, fine[8:0])   │   registers, 125 MHz word
                                │                                     └─ 8 × clkbuf ─┘ └─ div4 ─► ck2, ck4 ────┼─► word clock
                                │ bias: V/R reference plus a temperature-rising share for the ring             │
                                └───────────────────────────────────────────────────────────────────────────────┘
```

## Results

The table below gives every row of the specification and the project's own
rows at the typical, slow and fast corners. Figures are from the
**schematic** (transistors with estimated wire loads; no layout is drawn
yet) or from the **model** (the C++ link simulator around the Verilated
logic, fed by transistor block runs at the same corner), as each row says,
and each names its run. **CI** is the whole `.ci/run` on a clean clone
recorded in the closing note of the session that wrote this table; **D** is
a design run named in `doc/design-notes.md`. Bits are counted through the
deserialiser after the logic's lock flag; a transistor run of a few hundred
bits proves no low error rate, and ngspice's devices are silent in transient
(no noise). Error counts from the model are estimates with no noise in the
decisions; the margin assumes 2 ps rms random jitter at 1e-12.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| PRBS7 errors over the long channel, transistor lane with the logic's loop | 0 in ≥ 127 bits | 0 in 176 (lock after 122 bits) | **no lock flag in 400 bits** | 0 in 176 (lock after 121 bits) | schematic, CI |
| eye at the slicer inputs after lock, long channel | ≥ 100 mVppd, ≥ 0.45 UI at slow (extracted filter) | 108.1 mVppd, 0.78 UI | **no figure** | 108.0 mVppd, 0.68 UI | schematic, CI |
| energy of the analog lane | ≤ 45 pJ/bit at tt | 13.1 | – | 15.9 | schematic, CI |
| return loss at the logic's calibrated code | ≥ 20 dB | 24.97 (code 15) | 24.85 (code 28) | 25.24 (code 4) | schematic, CI block runs |
| filter boost at 1 GHz, lowest-boost codes | ≤ 1 dB | −4.7 | −4.3 | −6.8 | schematic, CI |
| filter boost at 1 GHz, highest-boost codes with DC gain ≥ 0.1 V/V | ≥ 9 dB | 17.9 (tap 2 = 4, 0.112 V/V) | 11.2 (tap 2 = 0, 0.216 V/V) | **none ≥ 0.1 V/V** | schematic, CI |
| tap spacing, worst of pairs 1–2 and 3–4 | 450–550 ps | 482.0 | 454.0 | 549.99 | schematic, CI |
| untrimmed slicer offset, sigma of 40 samples | ≤ 15 mV at tt | 8.24 | – | – | schematic, CI |
| training time, both channels at ±300 ppm | ≤ 300 µs | 139.9 | 144.8 | 133.9 | model, D-emu |
| errors after training, four runs | 0 | 0 | 0 | 0 | model, D-emu (10^6 bits a run, no noise) |
| bits after training, fewest of four runs | ≥ 10^6 | 10^6 | 10^6 | 10^6 | model, D-emu |
| margin at 1e-12, 2 ps rms jitter (stretch) | ≥ 0.2 UI | 0.19 | 0.10 | 0.20 | model estimate, D-emu |
| model against transistors, eye height | ≤ 20 % | **22.9 %** | **no lane figure** | **45.6 %** | model and schematic, CI |
| long / short channel loss at 1 GHz | 16–16.5 / 4–4.5 dB | 16.25 / 4.25 | same | same | channel models |
| logic bench failures, cases; reset test | 0; ≥ 5; 0 unknown | 0 of 278 cases; 0 | – | – | model (synthetic folder), Icarus |
| project: inbuf and filter offset, 40 samples | ≤ 12 mV | **19.4** | – | – | schematic, `signoff sim` |
| project: tap search's eye against the best, long / short | ≥ 90 % | 96.2 / **81.0** | **86.6** / 95.3 | 98.9 / **78.6** | model, D-emu |
| project: model pulse against transistors, time and peak | ±10 ps, ±5 % | **+22.9 ps, +9.9 %** | **+18.9 ps**, +4.7 % | **+24.9 ps, +15.6 %** | model and schematic, D-emu |
| logic flow rows | see the specification | not built | | | – |

CI is the clean-clone `.ci/run` of 2026-12-20 on this revision before its
last documentation and pending-list commits (the closing note gives its
outcome). D-emu is the same run's block-run folders at each corner carried
on through the blocks bench's model steps after that run's blocks bench had
stopped (two filter step runs lost to the machine's memory, and at fast the
missing highest-boost code, which the bench now reports as an unmeasured row
and goes on). Bold figures miss their limit and stand in `signoff/pending`.

Open items stand in `signoff/pending`, which CI prints. The review table is
`doc/design_review.rst`; design failures met are in `doc/design-notes.md`;
block notes in `doc/blocks/`; the drift run in `doc/drift.md`.

![Long and short channel loss](doc/channel_loss.png)
![Eye at the slicer inputs after lock, tt, CI run](doc/eye_tt.png)
![Training trace on the model, long channel, +300 ppm, tt folder of the CI run](doc/training_tt.png)

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (they
install what is missing through `tools/setup.sh`):

    make lane    # the typical-corner lane: block runs, training on the model, the transistor lane with the logic's loop
    make test    # unit tests, the channel test, `signoff run` on every configuration in signoff/

CI (`.ci/run`) runs `make test` and prints its wall time, its CPU time and
each bench's share.

The project needs these tools of the machine: ngspice (with XSPICE and
d_cosim), Verilator, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, cmake
and g++, python3 with numpy and matplotlib, and the sign-off command
`signoff`. `signoff` is the project's sign-off: it runs the benches at the
typical, slow and fast corners and holds every figure to the specification's
locked limits (`signoff/hemmer_tap.limits.toml`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every check that
failed stands in `signoff/pending` with its reason, which CI prints.

Recorded make targets outside the check, failures kept: `make drift` (train
at one temperature end, hold to the other, through the model),
`make cross-corners`, `make review-runs` (the deserialiser's margins),
`make logic-training` (whole training on a behavioural ring in Icarus),
`make plots` (every committed PNG from the runs that made them).

## Layout of the repository

| folder | what |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block; `afe.spice` (the analog top) and `ring.spice` are levels above the leaf cells |
| `logic/` | `hemmer_tap_logic` and its modules in SystemVerilog, one a file; Icarus tests in `logic/tests/` |
| `model/` | `measure/` (eye, error count, return loss) and `link/` (the link model around the Verilated logic, the logic bench, the drift run), with unit tests |
| `channel/` | `make_channel.py` and the long and short channel models it writes |
| `benches/` | `lane.py` (the `blocks` and `lane` command benches), `lane_deck.py` (the lane and front-end decks), `deck_run.py` (one block deck run and its figures), `cosim/` (the logic's d_cosim top), `logic.sh`, `offset.sp`, `path_offset.sh`, `blocks/*.sp` (block decks), plot scripts |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `tests/` | the channel test; inputs the project writes in `tests/cases/`; planted faults in `tests/faults/` |
| `tools/` | set-up, corner headers for design runs, the drift, cross-corner and review sweeps, the CI time table |
| `doc/` | review table, design notes, drift results, block notes, plots |

## Runs behind the figures

- `blocks` (each corner): channel loss, the termination's calibration table
  and return loss, the ring table in one run (`ring_table.sp`), the filter's
  boost and tap spacing, each tap path's steps at both gain selects, the clock
  edges, the centre-tap settling and the front end's steps over both channels
  (`fe_step.sp`); they write the model's parameter folder, and the model
  (`build/model/bin/link`) trains four times (both channels, ±300 ppm, 10^6
  bits after training each), scans tap 1 and compares its pulse with the
  transistors'.
- `lane` (each corner): the block runs one long-channel training needs, the
  training on the model at +300 ppm, then the transistor lane
  (`benches/lane_deck.py`): the transmitter idle while the ring, kicked by
  `.ic`, starts (12 ns), then PRBS7 at +300 ppm from the bench transmitter
  through the long channel into the analog top, with `hemmer_tap_logic` in
  d_cosim starting from the trained codes and integral and closing the phase
  loop; bits are compared from the lock flag on, at most 400 bits of
  transient in all.
- `logic` (no corner): the Icarus reset test and the logic bench
  (`build/model/bin/logic_bench`) on the synthetic parameter folder.
- `offset` and `path_offset` (tt, 40 mismatch samples each).
