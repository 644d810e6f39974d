# Design notes: rx_pad, term (calibration comparator inline)

All figures below come from the schematic (transistors, with estimated wire loads).

## Failures met and their fixes

1. **The comparator's kickback set the calibration code.** When the StrongARM's
   tail turned on, the input pair kicked the replica node up by 26 mV, but the
   rext node by only 3 mV, because rext has 2 pF of pin capacitance and the
   replica node had about 50 fF. The comparator then said "high" at 4 mV
   below balance.
   Seen in: a probe of term_cal.sp, tt, code 15.
   Fix: a 5 pF MIM on each comparator input, and a smaller pair (6/0.4 um).
   The kick is now about 2.5 mV, and nearly the same on both inputs.
2. **The enable was never released.** The hold-time inverter (0.42/2 um into
   0.2 pF) took about 30 ns, so the 2.3 mA feed stayed on through the whole
   low phase of cal_clk.
   Seen in: term_cal.sp, tt, en_b probe.
   Fix: L = 0.5 um (3–9 ns).
3. **A coarse time step flipped decisions near balance.** With a 200 ps
   maximum step, cal_q was not monotonic (codes 12–14 read 0 and codes 15–16
   read 1, at tt).
   Seen in: term_cal.sp, tt.
   Fix: a 20 ps maximum step in the deck. cal_q is then monotonic at all three
   corners. A run takes 2.5 min of CPU.
4. **The replica's centring offset went the wrong size.** A feed leg 3 %
   shorter moved the balance by 3 %, not the 1 % I intended: the node voltage
   is as sensitive to the feed as to the replica (0.75 each). Seen in: the DC
   code sweep, tt.
   Fix: the feed is 1 % shorter. The last code with cal_q = 1 now lies within
   ±1 % of 50 Ω.
5. **The trim range was off-centre.** With 5.73 × 1 um fixed segments, the
   slow corner balanced at code 29 of 31.
   Seen in: the DC code sweep, slow.
   Fix: 0.89 um segments. The balance is now at code 27 (slow), 14 (tt) and
   3 (fast).
6. **OPEN: the kit's ESD diode model adds a false DC current.** With
   area/perim in um² and um (the units at which its capacitance is right),
   the model's series resistance becomes rs/area ≈ 1e-11 Ω. The 1e11 S that
   this puts in the matrix gives currents of about 8 µA (2^-17 A steps) that
   do not exist. rx_pad alone shows 7.6 µA from 0.43 V into the p-diode, the
   same value at every corner; through 1 MΩ the node falls to 28 mV.
   This pulls the divider-fed centre tap (about 17 kΩ Thevenin) from 0.45 V
   to 0.23–0.30 V at the operating point.
   Seen in: term_cm.sp, all corners, `op`.
   Consequence: ct_final_v and ct_settle_us from term_cm.sp are not valid as
   printed.
   Not fixed. Candidates: a stiffer ct divider (about 10× the current);
   diode instances that keep the area small per instance; or a decision on
   how the project instances the kit diodes.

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
