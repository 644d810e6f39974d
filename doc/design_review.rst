=====================================
hemmer-tap design review table
=====================================

1. Scope
========

This table holds each finding of the design reviews of hemmer-tap: the plan's
review (R1 to R8), the second review's four cases, the review of the first
transistor lane (R9 to R22), and the review of the self-training lane and of
the plan for the layout and the flow (R23 to R32), and the review of the drawn
filter, the routed logic and the plan past the specification (R33 to R42),
and the review of the datasheet's words (R43). Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it with its figure. Figures name their run and say whether they come
from the schematic (transistors with estimated wire loads), the extracted
filter (its drawn layout's folded extraction, every other block schematic)
or the model. The runs are named in section 3.

2. Findings
===========

2.1 Review of the plan
----------------------

The plan's review found eight cases, listed below with the runs that answer them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - R1
     - The delay sections limit instead of delaying, so taps 1 and 2 carry clipped copies of the data.
     - serious
     - Sections with a degenerated input pair of gain near 1 (section 1 at 0.5); every stage within 1 dB of linear at the largest input.
     - ``ctf_step.sp``, the largest gap between each tap path's step at the lane's amplitude and at half of it (``r1_step_gap_pct``, at most 5 %): 4.25 / 4.96 / 4.34 % at tt / slow / fast after the filter's rework (clean-clone CI run of 2026-12-20); the D2 and D3 design runs gave 5.02 % at slow, so the margin there is under 0.1 %; the whole filter at its four tap-1 codes, against its largest value: 5.55 / 6.76 / 6.16 % (D3), largest at tap 1 = 31. The model takes twice the half-amplitude step, since the full step's compression put its pulse 5.5 % low at slow (design notes, link model 8); the bench now runs the full step for the taps alone at gain select 0 only (gain select 1 gave 0.3 to 1.0 % in D3), to hold the check's time (design notes, the check's time 8); on the extracted filter the taps alone give 5.76 / 5.93 / 6.49 % (R1r, ``make review-runs``, where the full step moved to hold the check's time, R28), over the 5 % (pending, ``review_r1``)
   * - R2
     - The transistor lane cannot reach steady state within its 127 bits.
     - serious
     - Transmitter idle while the ring starts; the logic starts from the model's codes and integral with the loop closed; bits counted after the lock flag.
     - Lane bench: ``bits_before_lock``, ``bits``, ``start_phase_error_ui``: lock after 131 / 131 / 130 bits, start phase error −0.003 / +0.007 / −0.029 UI, 144 bits compared with 0 errors at tt / slow / fast (D2 lane runs); at slow in the CI run before, no lock flag in 400 bits (design notes, the lane 17)
   * - R3
     - A 1.2 V centre tap leaves no usable trim switch.
     - serious
     - Centre tap at vdd/4 with NMOS switches, MIM coupling to the inbuf, replica switches at the centre tap's voltage.
     - Blocks bench: return loss at the calibrated code (``rl_min_db``, row at least 20 dB) and the pad capacitance at both end codes (budget 150 fF): return loss at the logic's code 25.5 / 25.4 / 25.7 dB at tt / slow / fast (codes 15, 28, 4); pad capacitance at code 0: 108.3 / 132.9 / 101.9 fF, at code 31: 61.1 / 82.0 / 59.1 fF after the cm_fast switches were made smaller (D2); met
   * - R4
     - One retiming phase cannot serve eight slicers 250 ps apart.
     - serious
     - Two-group capture, then 1:2.
     - ``deser.sp`` in the blocks bench at 1 mV and 300 mV (setup and hold at least 100 ps): setup and hold at 1 mV / 300 mV: tt 697 / 356 and 792 / 262 ps, slow 591 / 393 and 712 / 273 ps, fast 779 / 320 and 848 / 252 ps, no bit wrong (``make review-runs``, 2026-12-20); moved out of the check since no row reads it
   * - R5
     - A constant-gm bias hides its spread from the three corners.
     - serious
     - V/R bias for the ring's tail and fine DAC, so the frequency goes as 1/(R·C).
     - ``make cross-corners``, run K1 on commit cd6c9fe with the drawn filter (``doc/cross_corners.md``; the same ring and divider figures as on commit 58c227f): a band and fine code within 600 ppm of 500 MHz at all six crossed corners (band 7 fine 188 at ss_cold to band 1 fine 297 at ff_hot), and the divider starts at the ring's lowest and highest codes everywhere; the ring's top code at ff_hot, 947.6 MHz, is above the divider's 900 MHz budget, though the divider starts there too (``cross_ff_hot_ring_top`` in the pending list)
   * - R6
     - Tap spacing moves with step amplitude by more than its budget.
     - moderate
     - Section capacitors scaled for 500 ps linear delay; both pairs measured at a small and a full step.
     - ``ctf_spacing.sp`` (``tap_spacing_ps``, row 450 to 550 ps): tt 482.0 ps, slow 454.0 ps, fast 549.99 ps (blocks bench, CI run of 2026-12-20); the row holds, by 0.01 ps at fast
   * - R7
     - Complementary clock buffers put half the sampling phases 60 ps off.
     - serious
     - Eight clock buffers, one per ring crossing, rising edges only.
     - ``clock_edges.sp`` in the blocks bench (``r7_edge_err_max_ps``, budget 10 ps), and a fixed-seed mismatch run: 0.91 / 1.08 / 0.80 ps at tt / slow / fast without mismatch (blocks bench, CI run); under mismatch see R9
   * - R8
     - The coupling capacitors' common mode settles slower than training.
     - moderate
     - ``cm_fast`` held by the sequencer for 32 µs after reset.
     - ``term_cm.sp`` in the blocks bench (``r8_ct_settle_us``, at most 32 µs); the logic bench checks that calibration starts after ``cm_fast``: the centre tap settles in 17.3 / 20.4 / 13.2 µs at tt / slow / fast (C1, schematic; 13.8 / 16.2 / 10.3 µs in the CI run behind commit 661043b, before commit eaed5db made the ``cm_fast`` switches smaller); the logic bench's trainings start calibration at 32.05 µs after 32.01 µs of ``cm_fast`` (synthetic folder); the datasheet states the delay from power-up to the release of reset (section 3.7: none, with ``rst_n`` low from power-up, since ``cm_fast`` rises with reset and holds 32 µs after its release)

2.2 Second review
-----------------

The second review found four cases by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - 1
     - The band is chosen once and the fine range left may not hold the temperature drift.
     - serious
     - See R13 and R17.
     - See R13 and R17.
   * - 2
     - The input buffer and filter's offset was in no budget.
     - serious
     - A project row of 12 mV sigma at the slicer inputs beside the slicer's 8 mV; re-measured after R9.
     - ``path_offset`` bench, 40 mismatch samples at tt: 55 mV sigma before the mult fix, 19.4 mV after it (``signoff sim`` of ``path_offset`` at tt, 2026-12-20); over the 12 mV row, pending
   * - 3
     - With a silent far end, bring-up could report lock and a tap search.
     - serious
     - Lock needs transitions and each data slicer seen at both levels; the PRBS checker counts an all-zero history as errors.
     - Logic bench, silent line over all 256 offset-sign patterns: no lock and ``no_signal`` set in all 256 patterns (logic bench, synthetic folder, model)
   * - 4
     - The calibration comparator works near 0.45 V, where an NMOS-input slicer may not decide.
     - serious
     - A PMOS-input StrongARM comparator.
     - ``term_cal.sp``: the comparator decides at each code at the real ``cal_clk`` rate: the calibrated code's resistance within 0.73 % of 50 Ω at tt, slow and fast (``term_cal.sp`` in the blocks bench, CI run)

2.3 Review of the first transistor lane
----------------------------------------

The review of the landed lane found fourteen cases, R9 to R22.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - R9
     - Mismatch of every ``m=N`` device was one draw for all N copies, √N too large.
     - serious
     - ``mult=N`` beside every ``m=N`` on the kit's devices.
     - ``offset``, ``path_offset`` and a fixed-seed clock-edge mismatch run, before and after: slicer offset 8.24 mV sigma before and after (its devices carry no ``m``); path offset 55 to 19.4 mV sigma; clock edges under mismatch, tt, seeds 1 to 8: the largest edge error a seed 15.3 to 32.1 ps (one sample before the fix: −23 to +35 ps), over the 10 ps budget and pending
   * - R10
     - The filter lost about 1 dB at 1 GHz at every code, so the eye at slow was 80 mVppd.
     - serious
     - the filter's rework: band-switched section degeneration, matched gm cells and summer; +1.7 dB at 1 GHz at tt at the highest-boost codes, short of the +5 dB target, since the summer's output range caps the taps' gain (design notes, input buffer and filter 15)
     - ``ctf_ac.sp`` prints the 1 GHz gain (``ctf_gain_1g_db``: 1.72 / 0.29 / 2.00 dB at tt / slow / fast, D2); the lane's eye at the slicer inputs after lock: 137.8 / 112.3 / 147.5 mVppd at tt / slow / fast on the schematic (D2 lane runs), under the 150 mVppd target at slow that leaves room for the extracted filter; the +5 dB target stays pending
   * - R11
     - The highest-boost figure came from near-cancellation (DC gain 0.014 V/V).
     - moderate
     - The highest boost is taken over codes whose DC gain is at least 0.1 V/V.
     - Blocks bench: ``ctf_boost_max_db`` with ``ctf_dc_gain`` and ``ctf_gain_1g_db``: 20.5 dB at tap 2 = 5 (0.115 V/V), 20.1 dB at tap 2 = 3 (0.102 V/V), 19.9 dB at tap 2 = 7 (0.128 V/V) at tt / slow / fast (D2); met
   * - R12
     - Tap spacing tracked the ring only to −9 % and +7.5 %.
     - serious
     - the sections' MIM at 0.246 times the ring cell's plus a fixed 31 fF for the device load a section lacks (section 1 plus 46 fF), and band-switched degeneration (design notes, input buffer and filter 12 and 16)
     - ``tap_spacing_ps`` at the three corners: 482.6 / 513.9 / 518.9 ps at tt / slow / fast (D2), inside the 475 to 525 ps target; at the crossed corners (``make cross-corners`` on the circuits of commit 58c227f) 450.9 to 549.9 ps at five and 614.0 ps at ss_cold, where the sections lag the ring (design notes, input buffer and filter 21); on the drawn filter's extraction (K1) 421.2 to 622.0 ps, outside 450 to 550 ps at ss_cold, ff_hot, ss_high and ff_low (design notes, characterisation 2; the ``cross_*_tap_spacing`` keys and ``cross_spacing_budget`` in the pending list)
   * - R13
     - The trained code cannot hold over temperature.
     - serious
     - See R17.
     - ``make drift``: 12 of 12 drift runs hold (tt, ss and ff, trained at −40 °C and held to 125 °C and the other way, ±300 ppm; ring tables from the schematic at three temperatures, the other parameters from C1's blocks-bench folders of each corner; model, 3.83 million bits after training, least spare 12.1 % of the fine range; run H1, ``doc/drift.md``; the run before it took synthetic parameters at ss and ff)
   * - R14
     - CI time before the larger half of the check exists.
     - moderate
     - The budget of the architecture's section 7; faults aimed at short benches; sweeps in make targets.
     - ``.ci/run`` prints its wall time, CPU time and each bench's share: see R22
   * - R15
     - PRBS7 can hold the lock flag off past the lane's bit budget.
     - serious
     - Lock after 8 words holding at least 32 transitions.
     - Logic bench, PRBS7 at all 16 word offsets (words to lock at most 9): words to lock 7 at all 16 word offsets (logic bench, synthetic folder, model)
   * - R16
     - Slicer offsets make a silent line look locked.
     - serious
     - Lock also needs each data slicer seen at 0 and at 1; otherwise ``no_signal``.
     - Logic bench, silent line over 256 offset-sign patterns: 256 of 256 patterns: no lock, ``no_signal`` set (logic bench)
   * - R17
     - R13's first fix did not size the fine range.
     - serious
     - a 9-bit fine DAC steered between vbn and the supply (LSB 603 to 645 ppm) and a temperature-rising share of the ring's bias: drift at a fixed code 1.39 % (tt), 1.73 % (ss), 0.20 % (ff) from one temperature end to the other; fine range at least 36.1 % against the 16.3 % the rule asks
     - Blocks bench prints the spare on each side of the lock code; ``make drift``: spare below / above the lock code: tt 21.4 / 13.1 %, slow 15.0 / 16.5 %, fast 20.5 / 15.3 %; LSB at most 651 ppm; band step at most 10.7 % (``ring_table.sp`` in the blocks bench, CI run); ``make drift``: 12 of 12 runs hold
   * - R18
     - The centre of the error-free tap-1 range is far from the best code.
     - serious
     - the tap search takes the centre of the error-free range and flags ``tap_edge``; the short preset took tap 2 = 5, which put the best tap-1 code near mid range, and takes tap 2 = 7 on the extracted filter, where tap 2 = 5 gave 87.8 % at tt (P4; design notes, link model 14)
     - Blocks bench: the model's eye at every tap-1 code, the range and the chosen code (project row: the chosen code's eye at least 90 % of the best): long channel 100 / 100 / 100 %, short channel 93.0 / 93.2 / 96.6 % at tt / slow / fast (model on the D2 folders); on the extracted filter with tap 2 = 7, long 97.8 / 96.7 / 100 % and short 95.0 / 98.5 / 99.2 % (M3); met
   * - R19
     - The model counted the input buffer twice.
     - serious
     - The front end's pulse ends at the inbuf's input; tap responses are step derivatives; every block enters once.
     - Blocks bench: the model's pulse against a transistor pulse at the same codes (peak time within 10 ps, peak within 5 %), long preset, tap 1 = 16, a code between the whole filter's steps at 11 and 21: time +2.6 / +3.9 / −7.1 ps, peak −1.0 / −1.1 / −1.1 % at tt / slow / fast (D3); +1.9 / +1.9 / −7.1 ps and −0.96 / −1.07 / −1.09 % in the clean-clone CI run of commit 21e7072; with the taps' steps summed (D2) the time was +14.9 / +16.9 / +6.9 ps, since the taps do not add (design notes, link model 3, 7 and 8). On the extracted filter the transistor pulse's peak fell on the front-end deck's 20 ps grid (+7.9 / +13.9 / −8.1 ps, P4); with the peak time from a parabola through its samples +2.5 / +4.5 / +1.3 ps on 5 ps steps (M3), within 1 ps of that on the 20 ps steps the deck keeps (design notes, link model 13). Lane bench: the model's eye against the transistor lane's, 12.8 / 11.6 / 6.0 % apart (D3 lane), 13.1 / 11.4 / 6.0 % in that CI run
   * - R20
     - The ring table would be run six times a CI run.
     - moderate
     - Nine codes only in the bands next to 500 MHz, the end codes elsewhere, all in one ngspice run; the codes the model locks on read after 12 ns of settling; the lane scales the table by its own ring at the trained codes
     - ``ring_table.sp``; ``.ci/run`` prints each bench's ngspice runs; the settling and the lane's scale are design notes, the lane 17
   * - R21
     - Bang-bang dither with the loop's real latency.
     - moderate
     - One register from the word to ``fine``; the ring settles to a fine step within a word; Kp of one LSB counted in quarter LSBs; the integral's fraction reaches the DAC as a sigma-delta carry; 127 words of settling on the chosen tap-1 code
     - ``ring_table.sp`` prints the settling: a one-LSB fine step settles in 3.4 / 5.4 / 3.5 ns at tt / slow / fast; the model's dither on the four trainings: 0.082 to 0.106 / 0.082 to 0.090 / 0.090 to 0.101 UIpp at tt / slow / fast (D3 folders, 10^6 bits each; 0.081 to 0.103 on the D2 folders), 0.060 to 0.075 on the synthetic folder; over 0.08 on the transistor folders, pending
   * - R22
     - CI does not fit its time, even on 8 cores.
     - serious
     - The check held to 200 CPU-minutes: one ring run a corner and bench, a windowed termination calibration, one step deck whose cases run in turn on one filter with the ring held still, shorter clock-edge, ring-table and lane runs, one ngspice run at a time in a bench
     - ``.ci/run`` prints its CPU-minutes and each bench's time: 188.8 CPU-minutes and 2762 s of wall time in the clean-clone CI run of commit 21e7072 (the lane 109.4, blocks 60.4), within the budget; the run before, with the step deck's fourteen filter transients a gain select, took 226.0 (design notes, the check's time 8 and 9)

2.4 Review of the self-training lane
------------------------------------

The review of the self-training lane and of the plan for what remained found
ten cases, R23 to R32.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - R23
     - The model's margin left out the clock edges' mismatch (15.3 to 32.1 ps largest edge error a seed).
     - serious
     - The model draws the eight edge offsets at the sigma of run E1, 14.23 ps, with seed 1, each seed's eight less their mean. The clock buffers' input pairs are not sized up: at slow the margin without the edges is itself under 0.2 UI (0.118 UI on the extracted filter), so the buffers cannot bring the stretch row to 0.2 there; at tt the edges take 0.018 UI (pending, ``review_r23_margin``).
     - Blocks bench prints ``model_margin_ui`` with the edges, ``model_margin_no_edges_ui``, ``model_edge_sigma_ps`` and ``model_edge_seed``: with / without the edges 0.191 / 0.209, 0.093 / 0.118, 0.215 / 0.217 UI at tt / slow / fast (P4, extracted filter, model, random data at 1e-12, 2 ps rms jitter); 0.210 / 0.216, 0.152 / 0.180, 0.205 / 0.192 on the schematic (B1)
   * - R24
     - ``link train`` asked for 10^7 bits printed ``bits = 0`` and exited 0: the event loop stopped at a fixed 2 ms.
     - serious
     - The time limit follows the bits asked (2 ms for the training, then 1.1 UI a bit); fewer bits compared than asked exits 1 with both counts.
     - Unit tests of the limit's function and of a run held short on purpose (``--time-limit-us``); on B1's tt folder, long channel, +300 ppm, seed 7: 10^7 bits compared, 0 errors; held to 2 ms: 3,685,632 bits received, none compared, exit 1 (model)
   * - R25
     - No circuit fault moved a row of the model.
     - serious
     - A short command bench ``model_frontend`` (the front end's and the whole filter's steps at the long preset, tt) whose row ``model_eye_long`` holds random data's eye at 1e-12 at the chosen tap-1 code to the specification's 100 mVppd; the fault ``inbuf_gain_select_bit``.
     - M1, the bench on the schematic: 120.3 mVppd in 191.7 CPU s; M2, with the fault's patch applied to a copy: 65.8 mVppd, the row fails (model fed by transistor steps); the clean-clone CI run of commit 1378a84: 119.1 mVppd at tap 1 = 22 on the extracted filter, 65.7 with the fault, caught
   * - R26
     - The check would not fit its time once the filter is extracted (230.7 CPU-minutes in a clean-clone run).
     - serious
     - The lane compares the deserialiser's words from the first full word of data (128 bits or more) with the loop closed from the trained codes, the lock flag still required; see R28.
     - L1 to L3, the lane bench on the schematic: 17.6 / 19.2 / 19.9 CPU-minutes at tt / slow / fast against about 34 to 44, 0 errors in 152 / 144 / 144 bits; the clean-clone CI run of commit 1378a84, extracted filter, flow and four faults: 167.3 CPU-minutes in 1,807 s on 8 cores (lane 59.0, blocks 53.5, flow 24.0), within the 170; 0 errors in 144 bits a corner
   * - R27
     - The tap-1 search met the end of its DAC at slow (range 16 to 31).
     - moderate
     - None needed on the extracted filter: the best tap-1 code at slow is 20, eleven codes from 31, so tap 1's full scale stays.
     - Blocks bench, long channel, model on the extracted filter's steps: best 20 / 20 / 19, error-free 13 to 29, 15 to 29, 12 to 26 at tt / slow / fast (P4)
   * - R28
     - Magic's extraction writes every unit copy as its own device, and the filter's decks would outgrow the check.
     - serious
     - ``layout/fold.py`` folds Magic's extraction into ``m=N mult=N`` devices (1,146 into 300) and keeps its 2,609 capacitors, which the sign-off command accepts as the filter's netlist; KLU on every transient deck that holds the filter and on the lane's; the spacing deck at 5 ps steps; the lane's ring table in its lock band alone; review R1's full-amplitude steps moved to ``make review-runs``.
     - ctf_spacing at tt on the extraction: 240.9 CPU s on KLU against 322.9 on Sparse, 116.7 at 5 ps steps, every spacing within 0.01 ps (design notes, the check's time 11 and 12); the check's total, 167.3 CPU-minutes (the clean-clone CI run of commit 1378a84)
   * - R29
     - Tap spacing on the extracted filter had 15 to 30 fF of room a node.
     - serious
     - Section nodes drawn within 31 fF of their estimates (19.8 to 28.7 fF over), the dummy buses on s1 and s3 drawn as s2's, and each section's fixed MIM cut by a share of its node's excess (a whole cut left tt at 428.9 ps; three attempts in the design notes, filter layout 7). The summer's outputs carry 89.1 / 101.5 fF against about 40 (pending, ``ctf_output_wiring``).
     - Blocks bench ``tap_spacing_ps`` on the extracted filter: 472.6 / 539.5 / 521.2 ps at tt / slow / fast (P4), inside the row's 450 to 550 ps, outside the 500 ± 25 ps target at slow (``review_r12``); the lane's eye at slow 110.6 mVppd (P5)
   * - R30
     - A flow timing ``ck2`` and ``ck4`` alone would leave the reference clock's 23 registers untimed.
     - serious
     - ``refclk`` defined at 8 ns, asynchronous to the related ``ck2`` and ``ck4`` group; the flow bench prints the unclocked register pins from ``check_setup``, a project row held at 0.
     - ``flow.unclocked_pins`` = 0 of 741 register clock pins; refclk timed at 44 endpoints a corner; with refclk's clock deleted, ``check_setup`` counts 23 (flow runs F4 and F5, design notes, logic flow); 0 of 741 and 44 endpoints in the clean-clone CI run of commit 1378a84
   * - R31
     - A circuit fault planted in the drawn filter cannot move a row.
     - moderate
     - The fault on the model is planted in the input buffer, which stays schematic: its gain-select switch driven by ``gsel`` in place of ``gselb``.
     - See R25
   * - R32
     - The margin at 1e-12 was taken on PRBS7's 127 patterns.
     - moderate
     - The model's margin and eye at 1e-12 come from the statistical eye of random data (every cursor's distribution, the drawn offsets and edges, 2 ps rms jitter), printed beside the PRBS7 figures; the stretch row takes the statistical one.
     - Unit test, a two-cursor triangle pulse against its closed form: the rate within 10^-6 and the bathtub within 0.005 ps; the long channel's eye at 1e-12, random / PRBS7: 119.2 / 155.5, 81.6 / 116.0, 132.9 / 178.9 mVppd at tt / slow / fast (P4, model on the extracted filter's steps); 95.2 against the review's 95.6 mVppd at slow on the schematic (B1); the datasheet gives every eye with its pattern, random data at 1e-12 or PRBS7, on both channels (sections 5.2, 5.3 and 5.6, run C1: short channel 263.6 / 270.9 / 242.0 against 277.5 / 285.4 / 255.4 mVppd)

2.5 Review of the drawn filter, the routed logic and revision 5
---------------------------------------------------------------

The review of the drawn filter, the routed logic and the plan past the
specification found ten cases, R33 to R42. Five of them belong to the
adaptive mode and the drawn blocks that come after the release, and stand
here as not built yet with the part that will carry each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - R33
     - The setup miss at slow (-0.32 ns, from the registered vote bits through the word's sign and the choice's fan-out to 42 state bits) was called out of reach without its analysis.
     - serious
     - Every outcome of a word is worked out from the registers: the integral register holds the integral that the word's fine code uses, with its two saturated outcomes summed ahead, and the fraction's top bits are added for both carries out of its low ten bits and chosen by that carry. The seed, host write and hold fold into one next state for each sign, and the sign chooses among the three through two multiplexers in a module kept whole through synthesis; the vote sum maps alone in a kept module of its own (design notes, logic flow 17 to 22 and 29). The flow repairs setup after global routing, holds slews to 0.5 ns (logic flow 28), buffers every port with a buf_4, places the host port's address and read data pins side by side, and repairs towards 0.5 ns (logic flow 29).
     - The flow bench in the clean-clone CI run of commit b471eed: setup +0.617 ns at slow (the host's read; the worst path between registers +0.73 ns in F60, the same logic and settings) and +1.128 at fast, hold +0.321 / +0.095 ns, 0 routing violations, 0 antenna nets, 0 of 741 register clock pins unclocked, so the +0.5 ns of room is met; the reworked loop's fine code, fraction carry and lock flag equal the loop of commit 4e48837 at every word of 4 × 200,000 (V9, V12), ``make logic-training`` prints its lines (V11, V14), the logic bench 0 failures in 291 cases (V13), and the transistor lane in that CI run 0 errors in 144 bits at every corner with lock 147 / 147 / 146 bits. Before it, the clean-clone CI run of commit 1e1bf13: setup +0.146 ns at slow and +0.951 at fast, hold +0.327 / +0.089 ns, 0 routing violations, 0 antenna nets, 0 unclocked register pins; F50 gave +0.146 ns on the same logic; the Verilator side by side of the old and new loop over 4 × 200,000 words (V6, V8): the integral equal to the old one a word earlier except at host writes and seed loads, fine within 1 LSB (2 at a few drift words), the lock flag equal at every word; the logic bench 0 failures in 291 cases; the model's dither moved by -0.011 to +0.003 UIpp a training, training times and errors unchanged at every corner on both channels (M4, M6); drift 12 of 12 held (H3); the transistor lane 0 errors in 144 bits at every corner with lock 147 / 147 / 146 bits (L5) and 147 / 147 / 146 bits in the CI run
   * - R34
     - The check's CPU time follows the machine (107.2 CPU-minutes on an AMD EPYC, 168.7 to 184.8 on a Xeon at 2.0 GHz), and the work past the specification adds to it.
     - serious
     - The budget stays 170 CPU-minutes on the slowest machine seen. ``.ci/run`` prints the processor (``lscpu``'s model name) and the core count beside its CPU time, and ``tools/bench_times.py`` names the processor above each bench's share. The pricing of the adaptive mode's new runs comes with that mode.
     - The clean-clone CI run of commit 1e1bf13 printed ``CI machine: AMD EPYC, 8 cores`` and 187.9 CPU-minutes in 3,045 s (blocks 61.1, lane 66.4, flow 31.4, model_frontend 3.1, the rest 26.0) with the release run beside it on the same cores; the clean-clone CI run of commit 353e34a, alone on the same machine: 139.7 CPU-minutes in 1,407 s (blocks 42.3, lane 49.2, flow 24.3); after the block decks' cuts (runs C10 to C29, about 19 CPU-minutes by estimate) the clean-clone CI run of commit b471eed, alone: 125.9 CPU-minutes in 1,303 s (blocks 34.6, lane 48.0, flow 20.9); about 201 on the Xeon by the machines' ratio, not measured there, and the budget stays pending (``ci_cpu``)
   * - R35
     - ``make cross-corners`` ran the blocks alone, so nobody knew whether 622 ps of spacing at ss_cold costs the link or only the budget.
     - moderate
     - The target makes at each crossed corner the block runs that a training folder needs, as the blocks bench makes them, and trains the model there on both channels at +300 and -300 ppm with the clock edges drawn, printing the training time, the errors in 10^6 bits and the margin at 1e-12.
     - K2 (``make cross-corners`` on commit 1f73d4b, the filter before the path offset's repair): training within 151.6 to 162.9 us and 0 errors in 10^6 bits in all 24 trainings; margin at 1e-12 over the long channel 0.142 / 0.127 / 0.195 / 0.150 / 0.192 / 0.194 UI at ss_cold / ff_hot / ss_high / ff_low / sf / fs (model estimate, random data, clock edges drawn, 2 ps rms jitter), so the spacing costs margin and budget but not the link's training or its errors; the 12 failing block checks of K1 again; ``doc/cross_corners.md``
   * - R36
     - A drawn ring stage would stop tracking the drawn sections (about 20 fF more a node, the tt spacing about 450 ps).
     - serious
     - Not built yet: comes with the drawn ring stage (more drawn blocks, after the adaptive mode), which cuts the ring's fixed MIM by each node's drawn excess.
     - Not built yet
   * - R37
     - Adaptation would walk every code to an end on a silent line.
     - serious
     - Not built yet: comes with the adaptive mode's logic, whose updates run only while ``line_active`` and the lock flag hold.
     - Not built yet
   * - R38
     - The release could not pass while the path offset stood at 12.31 mV against 12, a row that one of its attempts had met.
     - moderate
     - Tap 1's pairs and the dummy rows at W 1 / L 0.35 with 1.47 kohm of degeneration a slice, Gm 1 % under the old pair's at tt, and each section's fixed MIM cut by the added gate load; no drain load is added on the summer's output (design notes, input buffer and filter 22 to 28).
     - ``path_offset``: 9.49 mV sigma over 40 samples at tt on the extracted filter (the clean-clone CI run of commit 1e1bf13, as run P11), 11.53 mV on the schematic with the same seeds (P12), against 12.28 / 12.31 mV before (P14 schematic, P8 extracted); the slow eye on transistors 107.7 mVppd and 0.806 UI (the same CI run, extracted), against 110.8 mVppd before; the filter's own sign-off passes with 14.8 to 20.7 dB of highest boost. Each layout draws the extracted samples afresh (pending, ``path_offset_draw``), so the model draws the path's offset at 11.53 mV
   * - R39
     - A drawn slicer would hide the slicer's planted fault.
     - moderate
     - Not built yet: comes with the drawn slicer (more drawn blocks), whose layout script draws from its netlist so that the fault's build rebuilds it.
     - Not built yet
   * - R40
     - ``make lane`` ran about ten minutes without a line.
     - minor
     - The lane and blocks benches print a progress line every 30 s (ngspice runs done of those planned, model trainings done, the lane transient's simulated time against its stop time, from a line a word clock that the logic in d_cosim prints into the deck's log); ``make lane``, ``make blocks`` and ``make lane-short`` follow the run's log (design notes, the check's time 15).
     - L15, ``make lane`` at tt: a line every 30 s for 24.8 minutes on a shared machine, and every figure of C1 at tt
   * - R41
     - The model sums the taps' own steps off the presets' codes, 6 to 22 % optimistic on the eye.
     - serious
     - Not built yet: comes with the adaptive mode's model, which measures the whole filter's steps over the codes the adaptation reaches.
     - Not built yet
   * - R42
     - The stretch margin is judged on one draw of the offsets and edges.
     - moderate
     - Not built yet: comes with the adaptive mode's model, whose blocks bench prints the margin's least, median and share at or above 0.2 UI over 40 seeds.
     - Not built yet

2.6 Review of the datasheet's words
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - R43
     - The words read as half the far end's swing, called the buffer-and-filter boost the filter's, and filed failing crossed-corner spacing under budgets.
     - moderate
     - Reworded in the datasheet and README.
     - K3, extracted: 430.1 ps at ff, 1.89 V, 125 °C

3. Runs
=======

The runs named in the table are these. A design run ran outside the check;
each is told in full in ``doc/design-notes.md`` where the table points.

Characterisation runs
---------------------

C1 is ``signoff sim signoff/hemmer_tap.toml blocks`` and ``lane`` at tt,
slow and fast on commit 52f89bb, each with its own output folder, nine
runs side by side on 8 cores; its blocks and long lanes gave the figures
of the clean-clone CI run of commit 1378a84 wherever the README recorded them, and
its three short lanes failed in their training (design notes, short-channel
lane 1). C2 is the short lane (``make lane-short``) at tt, slow and fast on
commit 6e05f1b, the fix: 0 errors in 160 / 144 / 144 bits, eye 273.7 /
270.7 / 249.5 mVppd (extracted). K1 is ``make cross-corners`` and H1
``make drift``, both on commit cd6c9fe, H1 with C1's blocks-bench folders at
every corner. The datasheet's section 5 gives
their figures.

The release checks are ``signoff run signoff/ctf.toml --release`` and
``signoff run signoff/hemmer_tap.toml --release``, once each on a clean clone
of commit 106b214 with the build and layout made first: ``SIGNOFF PASS ctf:
5 passed; not applicable: lock, lef, rebuilt, goals`` and ``SIGNOFF FAIL
hemmer_tap (not signed off): 1 passed; failed: spec; not applicable: lock,
logic, liberty, arcs, reference, rebuilt, goals``, its spec failing on
``setup_slow`` (-0.3234 ns) and ``path_offset`` (12.31 mV) alone, 31 of 33
rows met, and its three faults caught.

Runs of the release
-------------------

B3 is ``signoff sim signoff/hemmer_tap.toml blocks`` at tt, slow and fast on
commit 9166e5e, the baseline whose parameter folders the loop's model runs
used. F20 to F24 are the flow bench on the loop's commits 9e88158, fda0808,
a620faf, 3841e1d and 0c3b04a with the flow of commit 9166e5e; F30 to F39
the antenna repair's runs on the logic of commit 9166e5e; F40 to F49 trial
folders on the merged logic (a larger repair margin, a slew limit, the
repair after global routing), and F50 the flow bench on commit 6d92f13
(design notes, logic flow 17 to 28). V1 to V8 are ``make cdr-compare``,
the old and new loop side by side in Verilator; M4 and M6 the model's
twelve trainings on B3's folders with the old and the new logic; H2 to H4
drift runs (H3 is ``make drift``, ``doc/drift.md``); L5 the lane bench at
tt, slow and fast on commit a620faf (design notes, logic flow 22). P7 to
P14 are the path-offset runs of the fourth to sixth attempts, B10 to B12
blocks and front-end runs and L10 to L14 lanes on them (design notes, input
buffer and filter 22 to 28). K2 is ``make cross-corners`` on commit
1f73d4b with the model trained at each crossed corner. K3 is ``python3
tools/cross_corners.py ff_hot_high`` on commit eb1ad7d, the same steps at
the seventh crossed corner alone (design notes, characterisation 4). L15
is ``make lane`` at tt with the progress lines (design notes, the check's time 15). F51 to
F60 are trial folders of the flow on the reworked phase loop (the sign's
choice kept, the carry select, the kept vote sum, port buffers, the host
pins side by side, the repair margin); V9 and V12 ``make cdr-compare``
against the loop of commit 4e48837, V11 and V14 ``make logic-training``,
and V10 and V13 the logic bench on them (design notes, logic flow 29). C10
to C29 are single decks and benches at one corner before and after the
block decks' cuts (design notes, the check's time 17 to 22).

CI b471eed is the clean-clone CI run of commit b471eed, alone on an AMD EPYC
of 8 cores. It ended ``SIGNOFF PASS ctf: 6 passed; not applicable: lef, rebuilt, goals`` and ``SIGNOFF PASS hemmer_tap: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals``, 34 of 34 binding rows met and the four faults caught, in 1,303 s and 125.9 CPU-minutes. The release run of that commit, ``make release`` in a second clean clone after it, ended with the same two lines in 1,215 s.

CI 1e1bf13 is the clean-clone CI run of commit 1e1bf13, and the release
run is ``make release`` in a second clean clone of the same commit, side by
side on the same machine. CI 1e1bf13 ended ``SIGNOFF PASS ctf: 6 passed; not applicable: lef, rebuilt, goals`` and ``SIGNOFF PASS hemmer_tap: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals``, 34 of 34 rows met and the four faults caught, in 3,045 s and 187.9 CPU-minutes; the release run ended with the same two lines.

Clean-clone CI runs
-------------------

The clean-clone CI run of commit aed7fa6, after a model change that left
every printed figure as it was, took 1,761 s and 168.7 CPU-minutes (blocks
56.8, lane 60.6, flow 21.8, model_frontend 3.1, the rest 26.4), within the
170, with the same last lines, faults and figures.

The clean-clone CI run of commit 6c43626, the same but for documents, took
1,877 s and 175.6 CPU-minutes (blocks 59.7, lane 63.0, flow 21.1,
model_frontend 3.0, the rest 28.8), with the same last lines, faults and
figures.

The clean-clone CI run of commit 9d5285f is ``.ci/run`` on a clean clone of
that commit with an empty HOME, on an otherwise idle machine of 8 cores:
``ci: 4 passed, 0 failed`` in 1,893 s and 184.8 CPU-minutes (blocks 63.3,
lane 65.9, flow 23.9, model_frontend 3.3, the rest 28.4), over the 170
(``ci_cpu`` in the pending list). Its last lines were those of the run of
commit 1378a84 below, with the same two rows open and the same four faults
caught by the same figures, and its blocks and lanes printed all 351
figures of C1 unchanged.

The clean-clone CI run of commit 1378a84 is ``.ci/run`` on a clean clone
of that commit with an empty HOME, on an otherwise idle machine of 8 cores:
``ci: 4 passed, 0 failed`` in 1,807 s and 167.3 CPU-minutes (blocks 53.5,
lane 59.0, flow 24.0, model_frontend 3.3, the rest 27.5). Its last lines
were ``SIGNOFF PASS ctf: 5 passed; not applicable: lock, lef, rebuilt,
goals`` and ``SIGNOFF OPEN hemmer_tap (not signed off): 1 passed; open:
spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt,
goals``, with 31 of 33 rows met (``setup_slow`` -0.32 ns and
``path_offset`` 12.31 mV pending) and the four planted faults caught:
``logic_vote_swap`` by ``logic_failures`` (12 failures), ``slicer_pair_size``
by ``slicer_offset`` (507.6 mV), ``inbuf_gain_select_bit`` by
``model_eye_long`` (65.7 mVppd) and ``layout_hop_via`` by the filter's LVS.
Its filter is the folded extraction of the drawn layout in every bench
that holds it. The run of commit f108e9b before it, the same but for the
logic fault's patch, which no longer applied to the new phase loop, ended
SIGNOFF FAIL in 1,810 s and 166.8 CPU-minutes (design notes, logic flow
16).

The clean-clone CI run of commit 21e7072 is ``.ci/run`` on a clean clone of
that commit with an empty HOME, on an otherwise idle machine; its step deck
holds the ring still (design notes, the check's time 9), which the D3 runs
did not. The figures of commit 0093490's run, which only removed sources
left unconnected, were the same.

The CI run of 2026-12-20 is ``.ci/run`` on a clean clone of that day's
revision before its last documentation and pending-list commits, with an
empty HOME, on 8 cores that other runs loaded too; the tt, slow and fast
blocks figures of the model come from that run's block run folders, with
the two ``ctf_step`` runs that its first pass lost to the machine's memory
run again in the same folders.

Schematic design runs
---------------------

D2 is the design runs of 2026-12-20 on the reworked filter and termination
(the circuits of commit eaed5db): the blocks bench at tt by ``signoff sim
signoff/hemmer_tap.toml blocks --corner tt``, and at slow and fast by
``python3 benches/lane.py blocks`` on the corner headers that
``tools/corner_header.sh`` writes (without the sign-off tool's
``.spiceinit``); the model's steps of all three then ran again on those
folders with the merged logic and the short preset at tap 2 = 5.

D3 is the design runs of 2026-12-20 on the model of commit 4e50458, which
takes the whole filter's steps (twice the half-amplitude step) and the
summer's load: the blocks and lane benches at tt, slow and fast by
``python3 benches/lane.py blocks`` and ``lane`` on the corner headers that
``tools/corner_header.sh`` writes (without the sign-off tool's
``.spiceinit``), all six side by side on 8 cores. The circuits are those of
D2; at slow and fast the blocks bench's tap spacing, boost and return loss
of D3 lie within 0.2 ps, 0.1 dB and 0.1 dB of D2's. At tt its tap spacing
(473.8 ps) differs from D2's ``signoff sim`` run (482.6 ps), whose set-up
differs by the tool's ``.spiceinit``.

B1 is the blocks bench at tt, slow and fast on commit 720b2b6 (schematic),
the model's margins with and without the drawn clock edges (design notes,
link model 11).

E1 is ``clock_edges.sp`` at tt, band 4 fine 285, seeds 1 to 8 with
mismatch, on the leaf cells of the blocks bench: the clock edges' sigma,
14.23 ps (design notes, link model 10).

M1 and M2 are the bench ``model_frontend`` at tt on commit 720b2b6
(schematic), M2 on a copy with the fault ``inbuf_gain_select_bit`` applied
by hand (design notes, link model 12).

L1 to L3 are the lane bench (``signoff sim``) at tt, slow and fast on the
lane of commit 724fb3e, which compares the deserialiser's words from its
first full word of data (schematic; design notes, the check's time 10).
L4 is the lane bench at tt on the extracted filter with the logic of the
flow's commit 257016f, merged with commit d0bd0cd (design notes, logic
flow 10).

Extracted-filter design runs
----------------------------

X2 and X3 are Magic's extractions of the filter's layouts of commits
19a2e38 and 1d67788, read by ``layout/node_caps.py`` (design notes, filter
layout 3 and 9).

P3 is design runs of the spacing deck at band 4 fine 285, band 7 fine 208
and band 1 fine 261 on the cut MIMs (design notes, filter layout 7).

P4 is the blocks bench at tt, slow and fast on commit e61c44e, extracted
filter; P5 the lane bench at tt, slow and fast on the same commit (design
notes, filter layout 8 and 12).

P6 is ``signoff run signoff/ctf.toml -j 1`` on the layout of commit 5a34f6c,
the filter's own sign-off (design notes, filter layout 13).

R1r is ``make review-runs`` (``tools/review_r1.py``) on commit 1ec5b65's
layout: each tap alone at full code, at the lane's full step and at half of
it (design notes, filter layout 14).

S0 to S5 are design runs at tt on P4's cells that traced the model's pulse
time on the extracted filter; T1 and W1 are design runs of the step deck on
P4's cells at gain select 1 that chose the short preset's tap 2; M3 is the
blocks bench at tt, slow and fast on commit 3b13e12, extracted filter
(design notes, link model 13 and 14).

Logic flow runs
---------------

F1 to F5 took the logic through the stock OpenROAD flow on the way to
commit 7a1cd13, F5 being the command bench ``flow`` on that commit; F6 to
F16 are trial runs in folders outside the bench on the logic of commit
257016f, F17 the bench on commit 9606f60 and F18 the settings kept, in a
trial folder, on the merged logic (design notes, logic flow).

B2 is the blocks bench at tt (``signoff sim``) on the flow branch's commit
030b8f6, which merged the flow's logic with commit d0bd0cd, extracted
filter; its training trace is ``doc/training_tt.png``, and L4's eye
``doc/eye_tt.png``.
