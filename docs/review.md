# Review table

Each finding of the design reviews of the plan, with the test or run that
answers it in this project, its figure, and its status. Figures name their
run; all are from the schematic (transistors with estimated wire loads)
unless a row says otherwise. "Blocks" is the `blocks` bench of
`signoff/hemmer_tap.toml` (`benches/lane.sh blocks`), run by `signoff run` at
the typical, slow and fast corners.

## First review (architecture revision 1, findings R1–R8)

| finding | test or run | figure | status |
|---|---|---|---|
| R1 delay sections limit instead of delaying | `benches/blocks/ctf_step.sp` in blocks: each tap path's step at the lane's amplitude (0.7 Vppd) and at half of it; figure `r1_step_gap_pct`, must be ≤ 5 % | FILL | FILL |
| R2 the transistor lane cannot be in steady state for its 127 bits | the lane prints bits before lock and bits compared; the blocks bench prints the ring's error at the model's code | open-loop lane: `ring_err_ppm` printed (ring at the code nearest 500 MHz found by ring runs) | not built yet: needs the logic's lock flag and the model's codes (next issue); listed in `signoff/pending` as `review_r2` |
| R3 a 1.2 V centre tap leaves no usable trim switch | centre tap at vdd/4 with NMOS switches; return loss at the calibrated code at every corner (`rl_min_db`), and the capacitance the termination adds at the pad at both end codes (`term_pad_cap_code0_ff`, `term_pad_cap_code31_ff`) | FILL | FILL |
| R4 one retiming phase cannot serve eight slicers | `benches/blocks/deser.sp` in blocks: real slicers at 1 mV and 300 mV, setup and hold margins (`r4_setup_ps`, `r4_hold_ps`), at slow and fast | FILL | FILL |
| R5 a constant-gm bias hides its spread | V/R bias for the ring's tail and fine DAC (`analog/bias.spice`, `analog/ring.spice`); the cross-corner sweep make target | – | not built yet: the cross-corner sweep comes with corners (next issue); listed as `review_r5` |
| R6 tap spacing depends on step amplitude | `benches/blocks/ctf_spacing.sp`: worst of pairs 1–2 and 3–4 at a small and a full step, ring at the code found for 500 MHz (`tap_spacing_ps`) | FILL | FILL |
| R7 complementary clock buffers put half the phases 60 ps off | eight single-edge clkbufs; `benches/blocks/clock_edges.sp` in blocks: the eight edges at the slicer pins (`r7_edge_err_max_ps`, limit ±10 ps) | FILL | FILL |
| R8 the coupling caps' common mode settles slower than training | `cm_fast` in term; `benches/blocks/term_cm.sp` in blocks: the centre tap from 0 V with the board's 100 nF caps (`r8_ct_settle_us`, limit 32 µs at slow) | FILL | FILL |

## Second review (cases from reading the plan and the specification)

| case | test or run | figure | status |
|---|---|---|---|
| 1 the band is chosen once, and the fine range left may not cover drift | the code search takes the band that puts 500 MHz nearest the middle of its fine range (`benches/lane.py`, `ring_table`); the ring note gives the drift at a fixed code over temperature | FILL | partly built; the run that trains at one extreme and holds lock to the other needs the logic and the model: `second_review_1` in `signoff/pending` |
| 2 offset of the input buffer and filter is in no budget | FILL | FILL | FILL |
| 3 with a silent far end, bring-up can report lock and a tap search | the rule goes into the logic's description: lock needs a minimum count of transitions, and the PRBS checker counts an all-zero history as errors; a silent-line case in the logic bench | – | not built yet: `second_review_3` in `signoff/pending` |
| 4 the calibration comparator works near 0.45 V, where an NMOS-input slicer may not decide | the termination's comparator is a PMOS-input StrongARM inline in `analog/term.spice`; `benches/blocks/term_cal.sp` takes `cal_q` at each of the 32 codes from the transistor replica and comparator at the real `cal_clk` rate (15.625 MHz), and the code search uses it | FILL | fixed |
