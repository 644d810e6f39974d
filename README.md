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

Every figure below is from the **schematic** (transistors with estimated
wire loads; no layout is drawn yet) and names its run: **R1** is the first
whole `signoff run signoff/hemmer_tap.toml` (2026-12-20, 8 cores; its tt runs
failed on a bench-script fault since fixed, see the design notes), **S-tt**
the `signoff sim` runs of the `lane` and `blocks` benches at tt after that
fix, **S-slow** the `blocks` bench at slow the same way. Bits are counted
through the deserialiser; a transistor run of a few hundred bits proves no
low error rate, and ngspice's devices are silent in transient (no noise).

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| PRBS7 errors over the long channel, whole lane on transistors | 0 in ≥ 127 bits | 0 in 296 | 0 in 296 | 0 in 296 | S-tt; R1 |
| eye height at the slicer inputs, long channel | ≥ 100 mVppd at slow (extracted filter) | 107 | **80 (unmet)** | 116 | S-tt; R1 |
| eye width at the slicer inputs, long channel | ≥ 0.45 UI at slow (stretch 0.55) | 0.88 | 0.75 | 0.79 | S-tt; R1 |
| energy of the analog lane | ≤ 45 pJ/bit at tt | 12.9 | 10.6 | 15.9 | S-tt; R1 |
| return loss at the pad, 10 MHz–1 GHz, calibrated code | ≥ 20 dB | 25.0 (code 14) | 24.8 (code 27) | 25.3 (code 3) | S-tt; S-slow; R1 |
| filter boost at 1 GHz, lowest-boost codes | ≤ 1 dB | −4.7 | −4.3 | −6.2 | S-tt; S-slow; R1 |
| filter boost at 1 GHz, highest-boost codes | ≥ 9 dB | 22.8 (tap 2 = 3) | 11.0 (tap 2 = 0); 8.2 at tap 2 = 3 | 10.4 (tap 2 = 3) | S-tt; design run of `ctf_ac.sp` at slow; S-slow; R1 |
| tap spacing, worst of pairs 1–2 and 3–4, small and full step | 450–550 ps | 481.8 | 453.7 | 537.3 | S-tt; S-slow; R1 |
| untrimmed slicer offset, sigma of 40 mismatch samples | ≤ 15 mV at tt | 8.2 | – | – | R1 |
| long / short channel loss at 1 GHz | 16–16.5 / 4–4.5 dB | 16.25 / 4.25 | same | same | S-tt |
| inbuf + filter offset at the slicer inputs, sigma of 40 samples (project row, second review case 2) | ≤ 12 mV | **55 (unmet)** | – | – | R1 |
| link-model rows: training time, errors after training, bits, margin; model agreement | see the specification | not built | | | – |
| logic bench and reset test; the logic's flow | see the specification | not built | | | – |

The lane runs with the ring open-loop and with codes that the bench script
finds from transistor block runs at each corner (termination code from the
replica and comparator, band and fine code for 500 MHz from ring runs, tap 1
from front-end pulse runs at the long-channel preset tap 0 = 15, tap 2 = 4).
The highest-boost codes are taps 0 and 1 at full scale with the tap-2 code
that gives the most boost while the filter's DC gain stays positive; the
blocks bench searches that code at each corner since S-slow, where tap 2 = 3
(the code the bench then held fixed) gave 8.2 dB. CPU time of the lane: 1.99 s a simulated bit (S-tt, both passes, 392 bits of
transient). Wall time of the whole of CI (`.ci/run` on a clean clone, 8
cores, 2026-12-20): 2291 s, of which `signoff run`'s spec check 2277 s.

Open items stand in `signoff/pending`, which CI prints: every row and part
not built yet (the logic, the link model, the filter's layout, the flow, the
four faults) and the misses above. The review table is `doc/design_review.rst`;
design failures met are in `doc/design-notes.md`; block notes in
`doc/blocks/`.

![Long and short channel loss](doc/channel_loss.png)
![Eye at the slicer inputs, tt](doc/eye_tt.png)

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
