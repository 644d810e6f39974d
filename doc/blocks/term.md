# Design notes: rx_pad, term (calibration comparator inline)

All figures below come from the schematic (transistors, with estimated wire loads).

## Figures (schematic)

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| term_code (last code with cal_q = 1) | 14 | 27 | 3 | term_cal.sp |
| rterm at that code (Ω) | 49.57 | 49.88 | 49.75 | term_cal.sp (DC) |
| rterm_cal_err_pct | −0.86 | −0.24 | −0.50 | term_cal.sp |
| rterm at mid code 16 (Ω), untrimmed | 48.2 (−3.6 %) | 56.9 (+13.9 %) | 40.5 (−19.0 %) | term_cal.sp (DC) |
| largest code step | 1.8 % (code 0) | 1.6 % | 1.8 % (code 0) | term_cal.sp (DC) |
| rl_min_db at the calibrated code | 24.78 | 24.62 | 25.16 | term_rl.sp |
| term_pad_cap_ff at code 0 / 31 | 137.8 / 87.6 | 147.5 / – | – / 81.8 | term_rl.sp |
| rx_pad capacitance per side at 0.45 V (fF) | 199.3 | 216.9 | 181.4 | development AC run |

Design failures met while building this block are in `doc/design-notes.md` (Pad and termination).
