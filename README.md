# hemmer-tap

hemmer-tap is a 2 Gb/s NRZ receiver slice on SKY130 (1.8 V ±5 %, −40 to
125 °C). It takes the signal from the pad to a 16-bit word at 125 MHz over a
short and a long board channel. Its equaliser is a continuous-time 3-tap
transversal filter with fixed tap polarities (+, −, +) whose one-UI tap delays
are two cascaded sections, each a replica of a stage of the CDR's ring
oscillator, so the 500 ps spacing tracks the recovered clock over corners.
Every block of the analog lane is hand-written SPICE on the kit's devices, and
the filter is drawn (`layout/ctf.py`) and simulated from its extracted
netlist. The logic (calibration, frequency and phase loops, tap search, PRBS,
registers) is synthesisable SystemVerilog, taken through the kit's stock
OpenROAD flow. A C++ link model around the Verilated logic trains the lane,
and the transistor lane runs the logic's phase loop through ngspice's
d_cosim.

```
 bench TX ─ pad ─ channel ─ AC ─┬──────────── hemmer_tap_afe (analog top, analog/afe.spice) ───────────────┐
 800 mVppd  200 fF  long/  100 nF│ rx_pad ─ term ═ MIM ─ inbuf ─ ctf ────────────► 8 × slicer ─► deser ─► d8,e8 ┼─► hemmer_tap_logic
 into 100 Ω         short       │ 200 fF   ct = vdd/4   1.2 V   ▲ 3 taps (+,−,+)   ▲ 8 clocks    ▲ ck2  250 MHz │   (logic/): 1:2, cal,
 80 ps edges                    │          └ replica + cal cmp  │ vbn vbp band      │             │              │   FLL, CDR, taps, PRBS,
                                │                               └── ring (4 × cml_stage, 8 bands, fine[8:0])   │   registers, 125 MHz word
                                │                                     └─ 8 × clkbuf ─┘ └─ div4 ─► ck2, ck4 ────┼─► word clock
                                │ bias: V/R reference plus a temperature-rising share for the ring             │
                                └───────────────────────────────────────────────────────────────────────────────┘
```

## Results

The datasheet, `doc/datasheet.md`, characterises both channel modes with
every figure's run, and gives the pins, registers, blocks and open items.
The table below gives every row of the specification and the project's own
rows at the typical, slow and fast corners, from the clean-clone CI run of
commit b471eed, but for the short channel's transistor lane, which is run
C2 (`make lane-short` on commit 6e05f1b, the filter and phase loop before
this design's). Each row says where its figure comes from. **Extracted** means transistors,
with the filter simulated from its drawn layout's extraction and every other
block from its schematic with estimated wire loads. **Schematic** means
blocks that do not hold the filter. **Model** means the C++ link simulator
around the Verilated logic, fed by transistor runs of the blocks at the same
corner with the filter extracted. **Flow** means the logic's routed layout
with its extracted parasitics. Bits are counted through the deserialiser.
A transistor run of a few hundred bits proves no low error rate, and
ngspice's devices are silent in transient. Error counts from the model are
estimates with no noise in the decisions. Its margins and eyes at 1e-12 are
estimates from the statistical eye of random data with 2 ps rms random
jitter, the slicers' drawn offsets and, where said, the clock edges drawn at
run E1's 14.23 ps sigma. The sign-off command's own tables call a run
"schematic" while any block in it is simulated from its schematic. In the
runs marked extracted here it takes the filter from its folded extraction.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| PRBS7 errors over the long channel, transistor lane with the logic's loop | 0 in ≥ 127 bits | 0 in 144 (lock flag 147 bits after the data's start) | 0 in 144 (lock flag 147 bits after the data's start) | 0 in 144 (lock flag 146 bits after the data's start) | extracted |
| eye at the slicer inputs, long channel | ≥ 100 mVppd and ≥ 0.45 UI at slow | 140.7 mVppd, 0.880 UI | 108.5 mVppd, 0.808 UI | 159.2 mVppd, 0.819 UI | extracted |
| eye width (stretch) | ≥ 0.55 UI at slow | – | 0.808 | – | extracted |
| PRBS7 errors over the short channel, transistor lane with the logic's loop (a make target, run C2, the earlier design) | – | 0 in 160 | 0 in 144 | 0 in 144 | extracted |
| eye at the slicer inputs, short channel (the same) | – | 273.7 mVppd, 0.900 UI | 270.7 mVppd, 0.915 UI | 249.5 mVppd, 0.873 UI | extracted |
| energy of the analog lane | ≤ 45 pJ/bit at tt | 13.3 | 10.8 | 16.2 | extracted |
| return loss at the logic's calibrated code | ≥ 20 dB | 25.5 (code 15) | 25.4 (code 28) | 25.7 (code 4) | schematic |
| boost of input buffer and filter at 1 GHz, lowest-boost codes | ≤ 1 dB | −4.12 | −4.93 | −4.15 | extracted |
| boost of input buffer and filter at 1 GHz, highest-boost codes with DC gain ≥ 0.1 V/V | ≥ 9 dB | 20.2 (tap 2 = 5, 0.124 V/V) | 16.4 (tap 2 = 3, 0.153 V/V) | 21.4 (tap 2 = 7, 0.120 V/V) | extracted |
| the same, the drawn filter alone (`signoff/ctf.toml`) | ≥ 9 dB | 19.4 | 14.8 | 20.7 | extracted |
| tap spacing, worst of pairs 1–2 and 3–4; fails at ss, 1.71 V, −40 °C and ff, 125 °C (datasheet section 5.8) | 450–550 ps | 475.4 | 539.0 | 521.8 | extracted sections, schematic ring |
| untrimmed slicer offset, sigma of 40 samples | ≤ 15 mV at tt | 8.24 | – | – | schematic |
| training time, both channels at ±300 ppm | ≤ 300 µs | 157.8 | 162.9 | 151.6 | model |
| errors after training, four runs | 0 | 0 | 0 | 0 | model (10^6 bits a run, no noise) |
| bits after training, fewest of four runs | ≥ 10^6 | 10^6 | 10^6 | 10^6 | model |
| margin at 1e-12 (stretch), random data, clock edges drawn | ≥ 0.2 UI | **0.183** | **0.097** | 0.213 | model estimate |
| the same without the edges; on PRBS7 with them | – | 0.212; 0.236 | 0.122; 0.181 | 0.218; 0.250 | model estimate |
| the same over the short channel, clock edges drawn | – | 0.310 | 0.296 | 0.313 | model estimate |
| model against transistors, eye height | ≤ 20 % | 10.9 % | 9.7 % | 9.2 % | model and extracted |
| long / short channel loss at 1 GHz | 16–16.5 / 4–4.5 dB | 16.25 / 4.25 | same | same | channel models |
| logic bench failures, cases; reset test | 0; ≥ 5; 0 unknown | 0 of 291 cases, 1 listed miss; 0 | – | – | model (synthetic folder), Icarus |
| flow: violations and antenna nets after detailed routing | 0 | 0; 0 | – | – | flow |
| flow: setup and hold slack, 5 % derate | ≥ 0 ns | – | +0.617, +0.321 | +1.128, +0.095 | flow (slow: ss 1.60 V 100 °C; fast: ff 1.95 V −40 °C) |
| project: unclocked register pins | 0 | 0 of 741 | – | – | flow |
| project: inbuf and filter offset, 40 samples | ≤ 12 mV | 9.49 (11.53 on the schematic, run P12) | – | – | extracted |
| project: tap search's eye against the best, long / short | ≥ 90 % | 98.1 / 95.5 | 95.2 / 99.5 | 100.0 / 98.4 | model |
| project: model pulse against transistors, time and peak | ±10 ps, ±5 % | +2.2 ps, −0.29 % | +4.4 ps, −0.45 % | +0.9 ps, −0.38 % | model and extracted |
| project: random data's eye at 1e-12, long preset, chosen tap 1 | ≥ 100 mVppd at tt | 118.5 | – | – | model fed by extracted steps |
| project: the filter drawn: DRC, LVS; area | 0 errors, match | 0 errors (KLayout and Magic), 299 devices and 24 ports matched; 169.3 × 243.8 µm, 41,281 µm² | | | layout |
| project: the logic routed: area | – | 6,508 cells, 60,603 µm² of cells, 68 % of the core | | | flow |

The boost is the gain of the input buffer and the filter together, from
the buffer's input, at 1 GHz relative to DC, so it includes the buffer's
roll-off.

Bold figures miss their limit and stand in `signoff/pending` with their
reasons and attempts. The datasheet's section 10 says what was run and
what was not. The review table is `doc/design_review.rst`, and the
design failures met are in `doc/design-notes.md`. The blocks are described
in the datasheet's section 6. The drift run is in `doc/drift.md` and the
crossed corners in `doc/cross_corners.md`. The design notes of the blocks
before the filter's rework stay in `doc/blocks/`.

![Long and short channel loss](doc/channel_loss.png)
![Eye at the slicer inputs, long channel, tt, extracted filter, the clean-clone CI run of commit 1e1bf13](doc/eye_tt.png)
![Eye at the slicer inputs, short channel, tt, extracted filter, run C2 on the earlier design](doc/eye_short_tt.png)
![Bathtubs on the link model, tt block folder of run C1 on the earlier design](doc/bathtub_tt.png)
![Training trace on the link model, long channel, +300 ppm, tt block folder of the clean-clone CI run of commit 1e1bf13](doc/training_tt.png)
![The filter's layout](doc/ctf_layout.png)
![The logic's routed layout, the clean-clone CI run of commit b471eed](doc/logic_routed.png)

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (they
install what is missing through `tools/setup.sh`):

    make lane    # the typical-corner lane: block runs, training on the model, the transistor lane with the logic's loop
    make test    # unit tests, the channel test, `signoff run` on every configuration in signoff/

The project needs these tools of the machine: ngspice (with XSPICE and
d_cosim), Verilator, Icarus Verilog, Yosys and OpenROAD with its stock flow
under `$FLOW_HOME`, Magic, Netgen, KLayout and a Python with its `klayout`
module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, cmake and g++,
python3 with numpy, matplotlib and scikit-rf (`tools/setup.sh` installs
the last three where they are missing), and the sign-off command `signoff`.
`signoff` is the project's sign-off: it runs the benches at the typical,
slow and fast corners and holds every figure to the specification's locked
limits (`signoff/hemmer_tap.limits.toml`), and signs the drawn filter off
on its own configuration (`signoff/ctf.toml`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every check that
failed stands in `signoff/pending` with its reason, which CI prints.

`make release` runs `signoff run --release` on every configuration in
`signoff/`: the release bars, under which nothing may stand open. The lane
and blocks benches print a progress line every 30 s (ngspice runs done of
those planned, model trainings done, the lane transient's simulated time
against its stop time), which `make lane`, `make blocks` and
`make lane-short` show as the bench runs.

Recorded make targets outside the check, failures kept: `make lane-short`
(the transistor lane over the short channel, `CORNER=tt`, `slow` or `fast`),
`make touchstone` (each channel's 4-port S-parameters from the project's
ngspice AC runs, written through scikit-rf to `build/channel/long.s4p` and
`short.s4p`, for other link tools), `make drift` (train
at one temperature end, hold to the other, through the model),
`make cross-corners` (the blocks at seven crossed corners, and the model
trained at each from that corner's block runs), `make cdr-compare` (the
phase loop of an earlier commit and today's side by side in Verilator),
`make review-runs` (the deserialiser's margins and
review R1's full-amplitude steps), `make logic-training` (whole training on
a behavioural ring in Icarus), `make flow` (the logic's flow alone),
`make layout` and `make layout-png` (the filter's GDS, extraction and
picture), `make plots` (every committed PNG from the runs that made them,
which it makes first where they are missing).

## Layout of the repository

| folder | what |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block; `afe.spice` (the analog top) and `ring.spice` are levels above the leaf cells |
| `layout/` | `ctf.py` (the filter drawn with klayout.db), `fold.py` (Magic's extraction with parallel unit copies folded), `node_caps.py` (wiring a node), `png.py` |
| `logic/` | `hemmer_tap_logic` and its modules in SystemVerilog, one a file; Icarus tests in `logic/tests/` |
| `flow/` | the logic's stock OpenROAD flow: `config.mk`, the constraints, the routing hooks, the per-corner report, `flow.py` (the `flow` bench) and `picture.py` |
| `model/` | `measure/` (eye, error count, return loss) and `link/` (the link model around the Verilated logic, its statistical eye, the logic bench, the drift run), with unit tests |
| `channel/` | `make_channel.py` and the long and short channel models it writes, `touchstone.py` (their Touchstone files), `plot_loss.py` |
| `benches/` | `lane.py` (the `blocks` and `lane` command benches), `lane_deck.py` (the lane and front-end decks), `model_frontend.py`, `deck_run.py` (one block deck run and its figures), `cosim/` (the logic's d_cosim top), `logic.sh`, `offset.sp`, `path_offset.sh`, `ctf_alone.sp`, `blocks/*.sp` (block decks), plot scripts |
| `signoff/` | the two configurations, the locked limits' copy, the pending list |
| `tests/` | the channel test; inputs the project writes in `tests/cases/`; planted faults in `tests/faults/` |
| `tools/` | set-up, corner headers for design runs, the drift, cross-corner and review sweeps, the CI time table |
| `doc/` | the datasheet, the review table, the design notes, the drift and cross-corner results, the older block notes, plots |

## Check time

CI (`.ci/run`) runs `make test` and prints the machine's processor, its
wall time, its CPU time and each bench's share. The budget is 170
CPU-minutes on the slowest machine seen, a Xeon at 2.0 GHz, which took 1.6
times the CPU time of an AMD EPYC for the same benches. Every record of a
check's time names its processor. The clean-clone run of commit b471eed,
with an empty HOME and alone on an AMD EPYC of 8 cores, ended `ci: 4
passed, 0 failed` in 1,303 s and 125.9 CPU-minutes. The runs of commits
674aa3f and 33a3b77, with the same benches (documents and one comment
changed), took 128.8 CPU-minutes in 1,390 s and 142.3 in 1,464 s on the
same machine, 13 % apart. The following table gives each part's share
beside the earlier runs.

| part | b471eed, AMD EPYC, alone | 353e34a, AMD EPYC, alone | 1e1bf13, AMD EPYC, shared | aed7fa6, Xeon 2.0 GHz |
|---|---|---|---|---|
| blocks, three corners | 34.6 | 42.3 | 61.1 | 56.8 |
| lane, three corners (144 bits compared a corner) | 48.0 | 49.2 | 66.4 | 60.6 |
| flow (the logic's stock OpenROAD flow, slow and fast in one run, 2 threads) | 20.9 | 24.3 | 31.4 | 21.8 |
| model_frontend (tt) | 1.9 | 2.5 | 3.1 | 3.1 |
| the rest, not printed by a bench: build and unit tests, channel test with the Touchstone files, the filter's layout, extraction and sign-off, offset and path_offset (40 samples each), the logic bench, the four fault runs | 20.5 | 21.4 | 26.0 | 26.4 |
| total CPU-minutes | 125.9 | 139.7 | 187.9 | 168.7 |
| wall time | 1,303 s | 1,407 s | 3,045 s | 1,761 s |

The run of commit 1e1bf13 shared the machine with `make release`, so two
whole checks ran 16 benches on 8 cores and every part took more CPU time
than alone. From commit 353e34a to b471eed the block decks take shorter
settling and coarser steps where their figures stay within a small part of
their rows' margins, the ring table runs on KLU, and the spacing deck holds
the ring still (design notes, the check's time 17 to 23). On the Xeon the
same benches took 1.6 times the AMD EPYC's CPU time, so this check may come
to about 201 there, over the 170, which no run has measured. The check's
time stands in the pending list as `ci_cpu` and the flow's as `flow_cpu`.

The run's last lines were `SIGNOFF PASS ctf: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS hemmer_tap: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (34 of 34 binding rows met), and the four planted faults
were caught. The release check (`make release`, in a clean clone of the
same commit, after the CI run) ended `SIGNOFF PASS ctf: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS hemmer_tap: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`.

## Runs behind the figures

- `blocks` (each corner): channel loss, the termination's calibration table
  and return loss, the ring table in one run (`ring_table.sp`), the filter's
  boost and tap spacing, the filter's steps at half amplitude, of which the
  model takes twice (`ctf_step.sp`: the whole filter at each gain select's
  preset with tap 1 at 0, 11, 21 and 31, and each tap alone at gain
  select 0), the summer's load with no tap on and with each tap alone
  (`ctf_load.sp`), the clock edges, the centre-tap settling and the front
  end's steps over both channels (`fe_step.sp`); they write the model's
  parameter folder, and the model (`build/model/bin/link`) trains four times
  (both channels, ±300 ppm, 10^6 bits after training each), scans tap 1,
  compares its pulse with the transistors' and prints the margin and eye at
  1e-12 from the statistical eye of random data, with the clock edges drawn
  at run E1's sigma (seed 1) and without them, beside the PRBS7 figures.
- `lane` (each corner): the block runs one long-channel training needs and
  the training on the model at +300 ppm (far end fast); then the whole lane
  on transistors (`benches/lane_deck.py`, KLU) with `hemmer_tap_logic` in
  d_cosim starting from the trained codes and integral: a ring pass (18 ns,
  transmitter idle) whose settled ring period scales the model's ring table
  in the trained band, a second training on it, and the data pass, PRBS7
  from the bench transmitter through the long channel with the logic
  closing the phase loop. Bits are compared from the deserialiser's first
  full word of data (at least 127), and the lock flag must rise before the
  run ends.
- `make lane-short` (outside the check, run C2): the same lane over the
  short channel at the short preset, with the filter's steps at both
  presets (the model's logic starts from the long preset's codes), the
  logic in d_cosim in the short mode, and the model's eye at the lane's
  codes beside the transistors'.
- `model_frontend` (tt): the front end's and the whole filter's steps at
  the long preset on transistors feed the model, which prints random
  data's eye at 1e-12 at the tap-1 code the logic's rule chooses (the row
  that the circuit fault on the input buffer moves).
- `logic` (no corner): the Icarus reset test and the logic bench
  (`build/model/bin/logic_bench`) on the synthetic parameter folder.
- `flow` (no corner; its slow and fast corners in one run): `flow/flow.py`
  takes `hemmer_tap_logic` through the kit's stock OpenROAD flow and prints
  the router's violations, the nets that break the antenna rules after the
  last detailed routing, the slack at each corner, the unclocked register
  pins from `check_setup`, the area and the cells. Antennas are repaired
  after detailed routing, setup is repaired after global routing too, and
  the constraints hold slews to 0.5 ns. The flow's own `make lvs` gives no
  result as installed (KLayout refuses the tie cell's `short` resistors in
  the kit's netlist), and is not run.
- `offset` and `path_offset` (tt, 40 mismatch samples each).
- `signoff/ctf.toml` (kind analog): the filter's layout by `layout/ctf.py`,
  DRC in the kit's KLayout deck and Magic's rules, LVS by Netgen, Magic's
  capacitance extraction folded by `layout/fold.py`, and the highest boost
  on the filter alone (`benches/ctf_alone.sp`) at the three corners.
