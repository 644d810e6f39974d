# hemmer-tap

hemmer-tap is a 2 Gb/s NRZ receiver slice on SKY130 (1.8 V ±5 %, −40 to
125 °C): it takes the signal from the pad to 8+8 bits at 250 MHz (the logic's
last 1:2 to a 16-bit word at 125 MHz comes with the logic), over a short and
a long board channel. Its equaliser is a continuous-time 3-tap transversal
filter with fixed tap polarities (+, −, +) whose one-UI tap delays are two
cascaded sections, each a replica of a stage of the CDR's ring oscillator, so
the 500 ps spacing tracks the recovered clock over corners. Every block of
the analog lane is hand-written SPICE on the kit's devices.

```
 bench TX ─ pad ─ channel ─ AC ─┬──────────────── hemmer_tap_afe (analog/afe.spice) ────────────────────┐
 800 mVppd  200 fF  long/  100 nF│ rx_pad ─ term ═ MIM ─ inbuf ─ ctf ──────────► 8 × slicer ─► deser ─► d8,e8 ┼─► logic (next)
 50 Ω/side          short       │ 200 fF   ct = vdd/4   1.2 V   ▲ 3 taps (+,−,+)  ▲ 8 clocks    ▲ ck2  250 MHz │
 80 ps edges                    │          └ replica + PMOS-input comparator  │   │             │              │
                                │                          vbn vbp band ──────┘   │             │              │
                                │                          ring (4 × cml_stage, 8 bands, fine DAC)             │
                                │                            └─ 8 × clkbuf (one per crossing) ┘ └ div4 ─► ck2, ck4
                                │ bias: V/R reference (f ∝ 1/RC), every tail current                           │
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

@RESULTS@

Open items stand in `signoff/pending`, which CI prints. The review table is
`doc/design_review.rst`; design failures met are in `doc/design-notes.md`;
block notes in `doc/blocks/`; the drift run in `doc/drift.md`.

![Long and short channel loss](doc/channel_loss.png)

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (they
install what is missing through `tools/setup.sh`):

    make lane    # the typical-corner lane: block runs, then PRBS7 over the long channel on transistors
    make test    # C++ unit tests, the channel test, `signoff run` on every configuration in signoff/

CI (`.ci/run`) runs `make test`.

The project needs these tools of the machine: ngspice (with XSPICE), the
SKY130 kit under `$PDK_ROOT`, cmake and g++, python3 with numpy, and the
sign-off command `signoff`. `signoff` is the project's sign-off: it runs the
benches at the typical, slow and fast corners and holds every figure to the
specification's locked limits (`signoff/hemmer_tap.limits.toml`). Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every check
that failed stands in `signoff/pending` with its reason, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block; `afe.spice` (the analog top) and `ring.spice` are levels above the leaf cells |
| `channel/` | `make_channel.py` and the long and short channel models it writes |
| `benches/` | `lane.sh` (the `blocks` and `lane` command benches), `lane.py`, `lane_deck.py`, `tx.py` (bench transmitter), `offset.sp` (slicer mismatch deck), `blocks/*.sp` (block decks) |
| `model/measure/` | C++ eye, error-count and return-loss tools with their unit tests |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `sim/behavioural/` | behavioural stand-ins that closed the lane harness first; no sign-off bench uses them |
| `tests/` | the channel test; inputs the project writes in `tests/cases/` |
| `doc/` | review table, design notes, block notes, plots |

## Runs behind the figures

- `make lane` is `signoff sim signoff/hemmer_tap.toml lane --corner tt`: the
  code-finding block runs, then the lane deck (`benches/lane_deck.py`) in two
  passes: 15 ns with the transmitter idle while the ring, kicked by `.ic`,
  runs and its phase is read; then 330 PRBS7 bits at 2 Gb/s from the bench
  transmitter (`benches/tx.py`) through the long channel into the analog top,
  started so that the eye centre meets the data slicers' clocks; at most 400
  bits of transient in all. The bits out of the deserialiser are compared
  with those sent by `build/model/bin/errors`; the eye by `eye`.
- The blocks bench prints the review's figures at each corner (R1 step gap,
  R4 deserialiser setup and hold, R7 clock edges, R8 centre-tap settling) and
  the ring's band table.
- `doc/eye_tt.png` is made by `benches/plot_eye.py` from S-tt's lane run;
  `doc/channel_loss.png` by `channel/plot_loss.py` from
  `benches/blocks/channel_loss.sp`.
