=====================================
hemmer-tap design review table
=====================================

1. Scope
========

This table holds each finding of the design reviews of hemmer-tap: the plan's
review (R1 to R8), the second review's four cases, and the review of the first
transistor lane (R9 to R22). Each row gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it with its
figure. Figures name their run and are from the schematic (transistors with
estimated wire loads) unless the row says model. The runs are named in
section 3.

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
     - ``ctf_step.sp`` in the blocks bench, the largest gap between each tap path's step at the lane's amplitude and at half of it (``r1_step_gap_pct``, at most 5 %): tt 20.8 %, slow 4.1 %, fast 3.2 % at gain select 0 (1.2 %, 0.4 %, 0.3 % at gain select 1) with this revision's ring and the filter before its rework (blocks bench's runs, CI run of 2026-12-20); missed at tt, pending
   * - R2
     - The transistor lane cannot reach steady state within its 127 bits.
     - serious
     - Transmitter idle while the ring starts; the logic starts from the model's codes and integral with the loop closed; bits counted after the lock flag.
     - Lane bench: ``bits_before_lock``, ``bits``, ``start_phase_error_ui``: tt: 122 bits before lock, start phase error +0.003 UI, 176 bits compared, 0 errors; slow: no lock flag in 400 bits with a start phase error of −0.004 UI, pending (lane bench, CI run of 2026-12-20)
   * - R3
     - A 1.2 V centre tap leaves no usable trim switch.
     - serious
     - Centre tap at vdd/4 with NMOS switches, MIM coupling to the inbuf, replica switches at the centre tap's voltage.
     - Blocks bench: return loss at the calibrated code (``rl_min_db``, row at least 20 dB) and the pad capacitance at both end codes (budget 150 fF): return loss at the logic's calibrated code 24.97 / 24.85 / 25.24 dB at tt / slow / fast (codes 15, 28, 4); pad capacitance at codes 0 / 31: tt 128.5 / 81.3 fF, slow 155.1 / 104.4 fF, fast 120.3 / 77.9 fF (blocks bench's runs, CI run of 2026-12-20); the 150 fF budget missed at slow, code 0, pending
   * - R4
     - One retiming phase cannot serve eight slicers 250 ps apart.
     - serious
     - Two-group capture, then 1:2.
     - ``deser.sp`` in the blocks bench at 1 mV and 300 mV (setup and hold at least 100 ps): setup and hold at 1 mV / 300 mV: tt 697 / 356 and 792 / 262 ps, slow 591 / 393 and 712 / 273 ps, fast 779 / 320 and 848 / 252 ps, no bit wrong (``make review-runs``, 2026-12-20); moved out of the check since no row reads it
   * - R5
     - A constant-gm bias hides its spread from the three corners.
     - serious
     - V/R bias for the ring's tail and fine DAC, so the frequency goes as 1/(R·C).
     - ``make cross-corners``: the band and fine code for 500 MHz and the divider's start at each cross corner: the crossed corners were run by ``make cross-corners`` on the blocks before this revision's ring; its rerun on this revision is open (``cross_corners`` in the pending list)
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
     - ``term_cm.sp`` in the blocks bench (``r8_ct_settle_us``, at most 32 µs); the logic bench checks that calibration starts after ``cm_fast``: 13.8 / 16.2 / 10.3 µs at tt / slow / fast (blocks bench, CI run); the logic bench's trainings start calibration at 32.05 µs after 32.01 µs of ``cm_fast`` (synthetic folder)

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
     - not in this revision: the filter's rework (summer and degeneration) is built in the work tree and met +2.7 dB at tt in design runs, short of +5 dB; it did not land with this revision
     - ``ctf_ac.sp`` prints the 1 GHz gain; the lane's ``eye_height_mv`` at slow: eye at the slicer inputs after lock at tt 108.1 mVppd, 0.78 UI (lane bench, CI run); no figure at slow (no lock); pending
   * - R11
     - The highest-boost figure came from near-cancellation (DC gain 0.014 V/V).
     - moderate
     - The highest boost is taken over codes whose DC gain is at least 0.1 V/V.
     - Blocks bench: ``ctf_boost_max_db`` with ``ctf_dc_gain`` and ``ctf_gain_1g_db``: tt 17.9 dB at tap 2 = 4 (DC gain 0.112 V/V, −1.1 dB at 1 GHz), slow 11.2 dB at tap 2 = 0 (0.216 V/V); at fast no tap-2 code keeps 0.1 V/V (best 0.075 V/V), so the row has no figure there and is pending (blocks bench, CI run of 2026-12-20)
   * - R12
     - Tap spacing tracked the ring only to −9 % and +7.5 %.
     - serious
     - not in this revision: the sections' capacitance matched to the ring's whole load is part of the filter's rework that did not land
     - ``tap_spacing_ps`` at the three corners and the cross corners: tt 482.0, slow 454.0, fast 549.99 ps (CI run): the ±25 ps target is missed at slow and fast; cross corners not rerun
   * - R13
     - The trained code cannot hold over temperature.
     - serious
     - See R17.
     - ``make drift``: 12 of 12 drift runs hold (tt, ss and ff, trained at −40 °C and held to 125 °C and the other way, ±300 ppm; ring tables from the schematic at three temperatures, other parameters synthetic; model, 3.8 million bits after training, ``doc/drift.md``)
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
     - the tap search takes the centre of the error-free range and flags ``tap_edge``; tap 1's reach is not extended in this revision (the filter's rework did not land)
     - Blocks bench: the model's eye at every tap-1 code, the range and the chosen code (project row: the chosen code's eye at least 90 % of the best): the tap search's code against the best code's eye (model on the tt, slow and fast folders of the CI run): long channel 96.2 / 86.6 / 98.9 %, short channel 81.0 / 95.3 / 78.6 %; the long channel's range touches code 31 at tt and slow, the short channel's touches 0; pending
   * - R19
     - The model counted the input buffer twice.
     - serious
     - The front end's pulse ends at the inbuf's input; tap responses are step derivatives; every block enters once.
     - Blocks bench: the model's pulse against a transistor pulse at the same codes (peak time within 10 ps, peak within 5 %): the model's pulse peak against the transistors' at the long preset, tap 1 = 16: time +22.9 / +18.9 / +24.9 ps, peak +9.9 / +4.7 / +15.6 % at tt / slow / fast (CI run); pending: the filter's taps do not add
   * - R20
     - The ring table would be run six times a CI run.
     - moderate
     - Nine codes only in the bands next to 500 MHz, the end codes elsewhere, all in one ngspice run.
     - ``ring_table.sp``; ``.ci/run`` prints each bench's ngspice runs: one ``ring_table.sp`` run a corner for about 30 codes and a fine step, 152 to 217 CPU seconds (against 97 to 110 s a code in single runs); agreement with single runs within 0.1 %
   * - R21
     - Bang-bang dither with the loop's real latency.
     - moderate
     - One register from the word to ``fine``; the ring settles to a fine step within a word; Kp of one LSB.
     - ``ring_table.sp`` prints the settling; the lane prints the fine code a word and the dither: a one-LSB fine step settles in 3.4 / 5.4 / 3.5 ns at tt / slow / fast (``ring_table.sp``, CI run; one carry step at tt, 127 to 128, takes 8.1 ns in a design run); the model's dither on the long channel 0.11 to 0.14 UIpp (pending); the lane's figure is in the closing note
   * - R22
     - CI does not fit its time, even on 8 cores.
     - serious
     - The check held to 200 CPU-minutes; fewer and shorter ngspice runs.
     - ``.ci/run`` prints its CPU-minutes and each bench's time: the lane bench took 51.5 CPU-minutes at tt (CI run of 2026-12-20); the whole check is over its 200 CPU-minute budget in this revision and stands in the pending list as ``ci_cpu_budget``; ``.ci/run`` prints the total and each bench's share

3. Runs
=======

The runs named in the table are these.

The CI run of 2026-12-20 is ``.ci/run`` on a clean clone of this
revision's commit before its last documentation and pending-list commits,
with an empty HOME, on 8 cores that other runs loaded too; the tt, slow and
fast blocks figures of the model come from that run's block run folders,
with the two ``ctf_step`` runs that its first pass lost to the machine's
memory run again in the same folders. ``make review-runs``, ``make drift``
and ``make cross-corners`` are the recorded sweeps of the same day; a design
run is named in ``doc/design-notes.md``.
