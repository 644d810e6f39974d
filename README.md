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
logic, fed by transistor block runs at the same corner), as each row says.
They come from the design runs of 2026-12-20 named **D2** (the circuit
rows of the blocks bench) and **D3** (the model and lane rows, on the model
that takes the whole filter's steps) in the review table's section on runs;
the closing note of the session gives the clean-clone CI run's own figures. Bits
are counted through the deserialiser after the logic's lock flag; a
transistor run of a few hundred bits proves no low error rate, and ngspice's
devices are silent in transient (no noise). Error counts from the model are
estimates with no noise in the decisions; the margin assumes 2 ps rms random
jitter at 1e-12.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| PRBS7 errors over the long channel, transistor lane with the logic's loop | 0 in ≥ 127 bits | 0 in 136 (lock after 131 bits) | 0 in 136 (lock after 131 bits) | 0 in 136 (lock after 130 bits) | schematic, D3 lane |
| eye at the slicer inputs after lock, long channel | ≥ 100 mVppd, ≥ 0.45 UI at slow (extracted filter) | 140.9 mVppd, 0.88 UI | 112.7 mVppd, 0.85 UI | 156.0 mVppd, 0.85 UI | schematic, D3 lane |
| energy of the analog lane | ≤ 45 pJ/bit at tt | 13.4 | – | – | schematic, D3 lane |
| return loss at the logic's calibrated code | ≥ 20 dB | 25.5 (code 15) | 25.4 (code 28) | 25.7 (code 4) | schematic, D2 blocks |
| filter boost at 1 GHz, lowest-boost codes | ≤ 1 dB | −4.1 | −4.5 | −4.8 | schematic, D2 blocks |
| filter boost at 1 GHz, highest-boost codes with DC gain ≥ 0.1 V/V | ≥ 9 dB | 20.5 (tap 2 = 5, 0.115 V/V) | 20.1 (tap 2 = 3, 0.102 V/V) | 19.9 (tap 2 = 7, 0.128 V/V) | schematic, D2 blocks |
| tap spacing, worst of pairs 1–2 and 3–4 | 450–550 ps | 482.6 | 513.9 | 518.9 | schematic, D2 blocks |
| untrimmed slicer offset, sigma of 40 samples | ≤ 15 mV at tt | 8.24 | – | – | schematic, `signoff sim` |
| training time, both channels at ±300 ppm | ≤ 300 µs | 157.8 | 162.9 | 151.6 | model, D3 |
| errors after training, four runs | 0 | 0 | 0 | 0 | model, D3 (10^6 bits a run, no noise) |
| bits after training, fewest of four runs | ≥ 10^6 | 10^6 | 10^6 | 10^6 | model, D3 |
| margin at 1e-12, 2 ps rms jitter (stretch) | ≥ 0.2 UI | 0.27 | 0.24 | 0.26 | model estimate, D3 |
| model against transistors, eye height | ≤ 20 % | 12.8 % | 11.6 % | 6.0 % | model and schematic, D3 lane |
| long / short channel loss at 1 GHz | 16–16.5 / 4–4.5 dB | 16.25 / 4.25 | same | same | channel models |
| logic bench failures, cases; reset test | 0; ≥ 5; 0 unknown | 0 of 291 cases, 1 listed miss; 0 | – | – | model (synthetic folder), Icarus |
| project: inbuf and filter offset, 40 samples | ≤ 12 mV | **12.43** | – | – | schematic, `signoff sim` |
| project: tap search's eye against the best, long / short | ≥ 90 % | 100 / 93.9 | 97.0 / 91.0 | 100 / 96.6 | model, D3 |
| project: model pulse against transistors, time and peak | ±10 ps, ±5 % | +2.6 ps, −1.0 % | +3.9 ps, −1.1 % | −7.1 ps, −1.1 % | model and schematic, D3 blocks |
| logic flow rows | see the specification | not built | | | – |

Bold figures miss their limit and stand in `signoff/pending`.

Open items stand in `signoff/pending`, which CI prints. The review table is
`doc/design_review.rst`; design failures met are in `doc/design-notes.md`;
block notes in `doc/blocks/`; the drift run in `doc/drift.md`.

![Long and short channel loss](doc/channel_loss.png)
![Eye at the slicer inputs after lock, tt, D3 lane run](doc/eye_tt.png)
![Training trace on the model, long channel, +300 ppm, tt block folder of D3](doc/training_tt.png)

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (they
install what is missing through `tools/setup.sh`):

    make lane    # the typical-corner lane: block runs, training on the model, the transistor lane with the logic's loop
    make test    # unit tests, the channel test, `signoff run` on every configuration in signoff/

CI (`.ci/run`) runs `make test` and prints its wall time, its CPU time and
each bench's share: 2762 s and 188.8 CPU-minutes (the lane 109.4, blocks
60.4) in the clean-clone run of commit 21e7072, against the architecture's
200 CPU-minutes.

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
  boost and tap spacing, the filter's steps at half amplitude, of which the
  model takes twice (`ctf_step.sp`: the whole filter at each gain select's
  preset with tap 1 at 0, 11, 21 and 31; each tap alone at gain select 0,
  also at full amplitude for review R1), the summer's load with no tap on and
  with each tap alone (`ctf_load.sp`), the
  clock edges, the centre-tap settling and the front end's steps over both
  channels (`fe_step.sp`); they write the model's parameter folder, and the model
  (`build/model/bin/link`) trains four times (both channels, ±300 ppm, 10^6
  bits after training each), scans tap 1 and compares its pulse with the
  transistors'.
- `lane` (each corner): the block runs one long-channel training needs (the
  whole filter's steps at the long preset alone, `ctf_step.sp`) and
  the training on the model at +300 ppm (far end fast); then the whole lane
  on transistors (`benches/lane_deck.py`) with `hemmer_tap_logic` in d_cosim
  starting from the trained codes and integral: a ring pass (18 ns,
  transmitter idle) whose settled ring period scales the model's ring table,
  a second training on it, and the data pass, PRBS7 from the bench
  transmitter through the long channel with the logic closing the phase
  loop; bits are compared from the lock flag on, 136 bits after it.
- `logic` (no corner): the Icarus reset test and the logic bench
  (`build/model/bin/logic_bench`) on the synthetic parameter folder.
- `offset` and `path_offset` (tt, 40 mismatch samples each).
