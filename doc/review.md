# Review table

Each finding of the design reviews of the plan, with the test or run that
answers it in this project, its figure, and its status. Figures name their
run; all are from the schematic (transistors with estimated wire loads)
unless a row says otherwise; R1, S-tt and S-slow are the runs that the
README's results table names. "Blocks" is the `blocks` bench of
`signoff/hemmer_tap.toml` (`benches/lane.sh blocks`), run by `signoff run` at
the typical, slow and fast corners.

## First review (architecture revision 1, findings R1–R8)

| finding | test or run | figure | status |
|---|---|---|---|
| R1 delay sections limit instead of delaying | `benches/blocks/ctf_step.sp` in blocks: each tap path's step at the lane's amplitude (0.7 Vppd) and at half of it; `r1_step_gap_pct`, the largest difference, must be ≤ 5 % | tt 3.2 %, slow 4.1 %, fast 9.5 % (S-tt, S-slow, R1) | sections degenerated (gain 0.5 in section 1, 1 after); met at tt, missed at fast: open, listed as `review_r1_fast` |
| R2 the transistor lane cannot be in steady state for its 127 bits | the lane prints bits before lock and bits compared; the blocks bench prints the ring's error at the model's code | open-loop lane: `ring_err_ppm` printed (ring at the code nearest 500 MHz found by ring runs) | not built yet: needs the logic's lock flag and the model's codes (next issue); listed in `signoff/pending` as `review_r2` |
| R3 a 1.2 V centre tap leaves no usable trim switch | centre tap at vdd/4 with NMOS switches; return loss at the calibrated code at every corner (`rl_min_db`), and the capacitance the termination adds at the pad at both end codes (`term_pad_cap_code0_ff`, `term_pad_cap_code31_ff`, budget ≤ 150 fF) | return loss tt 25.0 dB, slow 24.8 dB, fast 25.3 dB; pad capacitance at codes 0 / 31: tt 128.5 / 81.3 fF, slow 155.1 / 104.4 fF, fast 120.3 / 77.9 fF | fixed for return loss; the pad-capacitance budget (≤ 150 fF) is missed by 5 fF at slow, code 0: listed as `review_r3_pad_cap` |
| R4 one retiming phase cannot serve eight slicers | `benches/blocks/deser.sp` in blocks: eight real slicers at 1 mV and 300 mV, least setup and hold margin of the capture flops (`r4_setup_ps`, `r4_hold_ps`, budget ≥ 100 ps) and bits wrong | setup / hold: tt 695 / 264 ps, 590 / 275 ps, fast 775 / 256 ps; 0 bits wrong | fixed (two-group capture) |
| R5 a constant-gm bias hides its spread | V/R bias for the ring's tail and fine DAC (`analog/bias.spice`, `analog/ring.spice`); the cross-corner sweep make target | – | not built yet: the cross-corner sweep comes with corners (next issue); listed as `review_r5` |
| R6 tap spacing depends on step amplitude | `benches/blocks/ctf_spacing.sp`: worst of pairs 1–2 and 3–4 at a small and a full step, ring at the code found for 500 MHz (`tap_spacing_ps`; budget 500 ± 25 ps, binding 450–550 ps) | tt 481.8 ps, slow 453.7 ps, fast 537.3 ps | binding row met at each corner; the ±25 ps budget is missed at fast (and see slow) |
| R7 complementary clock buffers put half the phases 60 ps off | eight single-edge clkbufs; `benches/blocks/clock_edges.sp` in blocks: the eight edges at the slicer pins (`r7_edge_err_max_ps`, budget ±10 ps) | tt 0.92 ps, slow 1.08 ps, fast 0.80 ps (no mismatch; one fixed-seed mismatch sample at tt spread the edges from −23 to +35 ps, `doc/blocks/clock.md`) | fixed for the nominal design; mismatch of the edges is not in the model yet |
| R8 the coupling caps' common mode settles slower than training | `cm_fast` in term; `benches/blocks/term_cm.sp` in blocks: the centre tap from 0 V with the board's 100 nF caps (`r8_ct_settle_us`, limit 32 µs at slow) | tt 13.8 µs, slow 16.2 µs, fast 10.3 µs | fixed |

## Second review (cases from reading the plan and the specification)

| case | test or run | figure | status |
|---|---|---|---|
| 1 the band is chosen once, and the fine range left may not cover drift | the code search takes the band that puts 500 MHz nearest the middle of its fine range (`benches/lane.py`, `ring_code`); `benches/blocks/ring.sp` at a fixed code (band 4, fine 88) at −40, 27 and 125 °C | the case holds: +7.1 % / −8.5 % at a fixed code (tt process), against about ±2.7 % that the fine range can hold around the chosen code | still open, listed (`ring_drift`, `second_review_1`): a bias current rising with temperature, or the logic re-stepping the band when fine reaches an end |
| 2 offset of the input buffer and filter is in no budget | the project's row `path_offset` (`benches/path_offset.sh`, 40 mismatch samples at tt): DC offset of inbuf + ctf at the long-channel codes, at the slicer inputs, budget 12 mV sigma beside the slicer's 8 mV | the case holds: 55 mV sigma (R1), against an eye of 107 mV at tt | still open, listed (`hemmer_tap:spec:path_offset`, `second_review_2_cause`) |
| 3 with a silent far end, bring-up can report lock and a tap search | the rule goes into the logic's description: lock needs a minimum count of transitions, and the PRBS checker counts an all-zero history as errors; a silent-line case in the logic bench | – | not built yet: `second_review_3` in `signoff/pending` |
| 4 the calibration comparator works near 0.45 V, where an NMOS-input slicer may not decide | the termination's comparator is a PMOS-input StrongARM inline in `analog/term.spice`; `benches/blocks/term_cal.sp` takes `cal_q` at each of the 32 codes from the transistor replica and comparator at the real `cal_clk` rate (15.625 MHz), and the code search uses it | the calibrated code's resistance within 1 % of 50 Ω at tt, slow and fast (`term_cal.sp`); cal_q changes once over the 32 codes at each corner | fixed |
