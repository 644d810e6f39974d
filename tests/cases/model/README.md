# Inputs of the link model's tests

## 1. Contents

These inputs are written by the project for the link model's unit tests
(`model/link/tests`) and for the logic bench (`benches/logic.sh`), which runs on the synthetic folder; the transistor folders are written by the blocks and lane benches at each corner and are not committed. The table
below lists them.

| path | what it is |
|---|---|
| `make_synthetic.py` | the generator of `synthetic/`, from formulas |
| `synthetic/` | a parameter folder in the block benches' layout, from `make_synthetic.py` |

## 2. The synthetic folder

`synthetic/` is not from any transistor run. Each of its files says so in
its first lines, and `model.txt` gives `corner = synthetic`. The generator
sets these values.

| part | value |
|---|---|
| long channel | causal skin and dielectric loss, 16 dB at 1 GHz, 4 ns bulk delay, a pad and termination pole at 4 GHz |
| short channel | 4 dB at 1 GHz, 1 ns bulk delay, an echo of −6 % 0.45 ns late from a via stub |
| front-end pulse | one UI from the 800 mVppd transmitter with 80 ps edges, half of it across the far end's 50 Ω, 2 ps points |
| tap paths | gains 1.4, −1.6 and 0.55 at full code, 60 ps plus 0, 1 and 2 UI of delay, two to four real poles; gain select 1 halves each |
| step amplitude | 0.2 V at the inbuf input |
| slicers | delay 30 ps, clock edges within ±4 ps with no mismatch drawn on them (σ 0, seed 1), offsets 8 mV σ each and 12 mV σ shared, seed 1 |
| comparator | `cal_q` 1 below code 14, 0 from code 14 up |
| ring | 350 MHz × 1.1^band × (1 + 0.3x − 0.03x²), x = fine / 511; nine codes in bands 2 and 3, the end codes elsewhere; fine settling 2 ns |

Run `python3 tests/cases/model/make_synthetic.py` to write the folder again.
The tests check figures worked by hand from these formulas, so a change to
the generator needs the tests' hand values checked too.

## 3. Damaged folders

The refusal tests copy `synthetic/` into the build tree and damage one file
each (a missing pulse, a garbled number, a value out of range, an unknown or
missing key, a missing comparator code, a ring table that does not rise, a
file cut short). Each read must fail with a message that names the file and,
where the fault is on a line, the line.
