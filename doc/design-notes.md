# Design notes

Each design failure met while building hemmer-tap, with its cause and fix, and the run that showed it.
All figures are from the schematic (transistors with estimated wire loads) unless an entry says otherwise.
The blocks' own notes (construction, figures, budgets) are in `doc/blocks/`.

## The lane

1. **The ring ran 1.7 % slow in the lane.** The first lane at tt put the
   data slicers' clocks 0.07 UI further from the eye centre every ring period
   (2034 ps against the 2000 ps of its own bench, band 4 fine 86): 65 errors
   in 201 bits. Cause: the afe's 6 fF route estimates on the eight ring nodes
   were not in the ring bench. Fix: those estimates moved into
   `analog/ring.spice`, so the ring bench and the lane carry the same load
   (491.4 MHz in both at band 4 fine 86); the code search now gives band 4
   fine 116 for 500.0 MHz at tt.
2. **A pulse computed from a held step.** The bench transmitter holds its last
   level, so the front end's pulse is taken as the step less the step one UI
   later; the first pulse run read the step itself.
3. **The lane's first full-length transient took 2.4 s of CPU a simulated bit**
   (pulse runs at a 4 ps maximum step). A 20 ps maximum step moved the slicer
   inputs by 0.3 mV (front-end pulse, tt) and cut the time by 3.3; KLU and
   gear integration gained nothing. Most of what remains is the operating
   point (about 80 s a run) and 9 481 equations (BSIM4's internal nodes).
4. **Behavioural stand-ins:** a `.param` named `lo` in a stand-in ring broke
   its PULSE sources; renamed. The stand-ins (sim/behavioural) closed the
   lane harness with 0 errors in 310 bits before any transistor block existed.


5. **The input buffer and filter carry a large untrimmed offset (second
   review, case 2; not fixed yet).** `path_offset` (benches/path_offset.sh,
   40 mismatch samples at tt through the sign-off tool, first whole run) puts
   the DC offset of inbuf + ctf at the long-channel codes at 55 mV sigma at
   the slicer inputs, against a budget of 12 mV beside the slicer's own 8 mV.
   (A first try with a ±60 mV input sweep lost most samples off its ends;
   the sweep is ±400 mV now.) The nominal lane (107 mV eye at tt) does not
   see it. Cause: not yet traced to its devices; the candidates are the
   summer's res_high_po loads and the gm cells' small pairs (W 0.774 units),
   whose offsets reach the output at their own gains while the filter's DC
   gain at these codes is 0.39. Next step: attribute the offset by block,
   then size for matching (or add a trim, which changes the architecture).
   The row stays in `signoff/pending`.
6. **One nf=2 device had no model bin under mismatch.** The filter's dummy
   gm loads were written as W 0.774 with nf=2 (0.387 um fingers); nominal
   runs passed, but under the sign-off tool's mismatch ngspice found no
   model for them. They are single-finger units now, as the gm cells are.
7. **Figures lost to ngspice's interleaved output.** In the first whole run
   a note on standard error landed inside a figure's line on standard output
   (`fig: rterm_25 = 43.Note: ...`), and both benches at tt stopped.
   `benches/run_deck.sh` now keeps the two streams in separate files.
8. **The ring bench's window was short at the slow corner.** Band 0 runs near
   226 MHz at slow, and five periods after 10 ns did not fit in 30 ns, so the
   blocks bench stopped there in the first whole run; the run is 36 ns now.

9. **The highest-boost codes held fixed missed 9 dB at the slow corner.** With
   taps 0 and 1 at full scale and tap 2 at 3 (the code with the most boost at
   tt that keeps a DC gain of 0.06), the filter gave 8.2 dB at 1 GHz over DC
   at slow (S-slow, blocks bench). At slow the sections lose more at 1 GHz,
   so less of tap 2 is needed: tap 2 = 0 gives 11.0 dB with a DC gain of
   0.22 (a `ctf_ac.sp` run at slow). The blocks bench now searches tap 2 at
   each corner for the most boost with a positive DC gain.

10. **The ring started slow under the logic's cosimulation.** The first
   closed-loop lane (tt) ran the ring at 397 MHz through its first pass.
   Cause: d_cosim's outputs are all zero at the operating point, so the bias
   and the ring's swing loop settled at band 0, fine 0, and the swing loop is
   slow to follow the trained codes. Fix: `.ic` holds every control input of
   the analog top at the trained codes for the operating point (period
   2.006 ns against 2.005 ns open-loop).
11. **The compiled logic was never reset.** Verilator's model starts every
   register at zero, and a reset held low from time zero gives no falling
   edge. Fix: the cosim library is built with `--x-initial-edge`.
12. **ngspice sets trtol to 1 once a deck holds XSPICE devices** (1030 time
   points against 537 for 10 ns). Fix: `.option xtrtol=7`; the cosim then
   adds nothing measurable a step.
13. **`vlnggen` named the library after a `.v` source**, so the `.sv` cosim
   top gave a library called `.so`. The build copies the top in as
   `lane_cosim.v`.
14. **The mode pin would overwrite the trained taps.** With `mode` at 1 the
   registers load the short preset over the trained codes (read in
   `regs.sv`); the cosim top ties `mode` to 0.
15. **Bridge vectors wider than 31 bits** shift an `int` in ngspice's bridge,
   so the logic's outputs go out as three vectors whose order the deck reads
   from the generated headers.
16. **The closed-loop lane did not lock in 400 bits at tt** (`signoff sim
   … lane --corner tt`, first run with the trained codes at +300 ppm; start
   phase error +0.098 UI). Cause: the data started at the model's lock phase,
   and the model's pulse at the trained codes sits about 47 ps after the
   transistors' (its eye centre 6.080 ns from the bit's start against
   6.033 ns), since the filter's taps do not add (link model 3). Fix: the data
   starts at the transistor pulse's eye centre at the trained codes plus the
   model's own offset of its lock phase from its eye centre; the model's
   timing error is printed as `model_start_error_ui`.

17. **The closed-loop lane did not lock at slow** (CI run of 2026-12-20,
   and `python3 benches/lane.py lane` at slow on the reworked filter: no lock
   flag in 400 bits, start phase error -0.078 UI). The data slicers made no
   error in 314 bits, but the deserialiser's edge word equalled its data word
   in every bit: every vote said early, the proportional step held fine one
   code under the trained 214, and the integral, at 1/128 LSB a word, could
   not move the codes needed within the run. The ring ran 740 ppm fast of
   the transmitter. Causes, three:
   - the model's far end at +300 ppm is fast (its period is the UI over
     1 + 300e-6), while the lane's transmitter took +300 ppm as a longer UI:
     the two differed by 600 ppm;
   - the ring table read each code 6 ns after the ring's kick, 230 ppm
     before the ring settles (ring_table.sp, slow, fine 214: 500.117,
     500.225, 500.230 and 500.234 MHz after 6, 12, 20 and 40 ns);
   - the simulated ring's rate depends on what else the deck holds, by a few
     hundred ppm (an isolated copy of the filter on its own supply, bias and
     band levels in ring_table.sp moved it +640 ppm, at 20 ps and at 5 ps
     largest steps), so a table read in a small deck need not hold in the
     whole lane.
   Fix: the transmitter sends the model's far end; the table reads the codes
   the model locks on after 12 ns; and the lane first runs its own deck with
   the transmitter idle for 20 ns at the trained integral's whole part,
   scales the model's ring table by the ring's settled rate there
   (`ring_lane_offset_ppm`), trains again and starts the data pass from those
   codes. Two slips on the way, both seen as a lane with no lock: a ring
   pass with static controls in place of the logic started the ring a
   different way, so the data met the clocks 0.42 UI off (start phase error
   -0.423 UI); and the table was read at the fine code the training ended
   on, which carries the proportional step, one code from the integral's.

## Board channels and bench transmitter

1. **The loss lumped as the line has it reflects.** First form: series skin
   impedance and shunt dielectric conductance of the whole line in a short L-C
   ladder (8 sections holding 0.2 ns) behind a T with the rest of the delay.
   Return loss 14.5 dB at 10 MHz, 7.6 dB at 100 MHz, 8.7 dB at 1 GHz, and 13.9 dB
   of loss at 1 GHz where the line has 16.2 dB (`make_channel.py --report`,
   "contrast" table; numpy cascade, no corner). Cause: a line stays near 50 ohm
   with series loss only because its w L is much larger than R; without the
   delay the ladder has no such L, and a lumped section whose series and shunt
   loss are unequal reflects. Fix: every rung's dual as the shunt branch, which
   keeps each section at 50 ohm (return loss 23-32 dB from 10 MHz to 2 GHz), with
   the rungs fitted to the line's total loss, skin and dielectric together.
2. **Six sections and eleven rungs cost 11.2 s per 100 000 steps** (200 ns PRBS7
   through the long channel at a 2 ps step, the deck in "Cost" above). Cause:
   every rung's inductor is one more unknown, for 7 series arms a side. Fix: 4
   sections (the fit leaves 8 rungs above 10 mohm in the long channel): 5.9 s,
   with the fit as good (within 0.2 dB to 3 GHz).
3. **With 4 sections the loss at 1 GHz sat 0.11 dB off the physics** (long,
   16.25 dB model against 16.14 dB physics, `make_channel.py --report`). Cause:
   equal weight over 10 MHz-6 GHz let the fit trade Nyquist for 5-6 GHz. Fix:
   0.3-2 GHz weighted three times: 0.02 dB off.
4. **`wrdata` took a vector named `yl` as a keyword** (`channel_pulse.sp`, tt:
   "Syntax error: bad parameters for "yl""). Cause: `wrdata` parses the plot
   options, and ngspice accepts abbreviations (`yl` = ylimit, `xl` = xlimit;
   checked on a three-line deck). `benches/run_deck.sh` did not stop on it: its
   error filter looks for lines that start with "error". Fix: vectors named
   `vd_long`, `vd_short`.
5. **`benches/tx.py` wrote PWL times going backwards** with no idle UI and t0 = 0:
   the first edge's ramp started 50 ps before zero. Fix: a ramp cut by t = 0
   starts at its value there.

## Measurement code

- **Eye width cut short on an asymmetric eye.** Run: `measure.eye.raised_cosine_isi`.
  The first version measured the width over one UI centred on the best
  height; the synthetic eye's opening runs 250 ps before and 200 ps after a
  centre 59 ps early, so the window cut it at 0.866 UI. Fix: the UI circle
  is cut at a closed phase at or before the best phase, and a run is
  followed to its end in time. Now 0.8999 UI against 0.9 by hand.
- **Expected width derived wrong.** Same test. The first hand derivation
  gave 0.8 UI, assuming the leading edge of 1 0 1 crosses inside the bit as
  the trailing edge of 1 1 0 does; with a negative post-cursor it crosses on
  the boundary itself. Fix: derivation redone pattern by pattern (stated in
  `synth.hpp`), 0.9 UI.
- **A boundary-to-boundary eye read 1 UI less one step.** Run:
  `measure.eye.clean_full_width` (0.9914 UI). The run was stopped at the end
  of the UI after the cut. Fix: follow it past; the width is capped at 1 UI.
- **Times printed as 0.000000.** Run: `measure.cli.eye_tool`. The test passed
  `--t0` through `std::to_string`, which rounds to 1e-6, so the eye was
  searched 2 ns off; messages had the same flaw. Fix: `%.9e` in the test,
  six significant digits in messages.

## Pad and termination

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
6. **The kit's plain ESD diodes put a false DC current on the pad.** With
   area and perimeter in um² and um (the units at which their capacitance is
   right), the plain diode's series resistance becomes rs/area ≈ 1e-11 Ω; the
   rounding across it gave 7.6 µA (2^-17 A) into each pad, the same at every
   corner, and pulled the centre tap from 0.45 V to 0.23–0.30 V.
   Seen in: term_cm.sp, all corners, `op`; a lone diode at 0.45 V, tt.
   Fix: the kit's ESD variants (sky130_fd_pr__diode_pw2nd_05v5_esd and
   __pd2nw_05v5_esd: 1.1 Ω in series and no internal resistor node), at
   area 39 (60 um² inside the kit's 1.54 scaling): 0.8 pA at the pad, and the
   same 199 / 217 / 181 fF per side (tt / slow / fast). The centre tap then
   settles from 0 V in 16.2 µs at slow (term_cm.sp), inside cm_fast's 32 µs.

7. **The fast common-mode charger's pad switches loaded the pads.** The
   cm_fast switches at each pad carried 47 fF into the pad capacitance
   (155 fF at slow, code 0, against the 150 fF budget). Fix: pad switches
   from 75 to 40 um; they still charge the board's caps within 21 us at
   slow, inside cm_fast's 32 us. After: 108.3 /
   132.9 / 101.9 fF at tt / slow / fast, code 0; return loss 25.5 / 25.3 /
   25.8 dB (term_rl.sp, design runs).
8. **The centre tap's switch kicked the pads' common mode by more than
   10 mV** as cm_fast fell: at 400 um it dumped its channel charge on the
   centre tap. Fix: the centre-tap switch at 200 um (8 ohm). Centre-tap settle 17.3 / 20.4 /
   13.2 us (term_cm.sp, design runs).
9. **term_cm.sp's settle figure read the first crossing.** It now reads the
   last time the centre tap leaves its final band, which is stricter.

## Ring cell, ring and bias

1. **Ring hardly oscillated** (ring.sp, tt, band 0 fine 0, first cut:
   57 mVppd at 10-30 ns). Cause: input pair W 4 gave gm·R ≈ 1.6, barely
   above the √2 that four stages need, so the kick grew slowly. Fix: pair
   2 x W 5 (gm·R ≈ 3): full swing within two periods.
2. **Swing too close to 400 mVppd** (ring.sp, tt: 456 mVppd with the swing
   reference at vdd/5). Cause: the ring's stages reach only ~63 % of the
   fully steered I·R at 250 ps a stage. Fix: reference at vdd/4: 543-574
   mVppd at tt, 518-529 at slow, 574-585 at fast.
3. **Fine DAC wrong by 2x and compressed at the top** (DC run of the ring's
   bias network, tt: fine 16 gave 1.81 uA for 0.97 expected; fine 128 gave
   4.6 uA for 7.8). Causes: PMOS copies of W 0.97 against a W 10 diode
   (narrow-width effect), and NMOS switches whose source sat on vbn (0.87
   V), starved of gate drive at 8 units. Fix: every copy is a whole number of
   one unit (nfet or pfet W 1 / L 4); the DAC's NMOS sinks have their
   switches at the bottom and pull from one PMOS diode copied into vbn. Now
   LSB 0.078 uA (805 ppm of the vbn current), fine 128 = 9.5 uA.
4. **Band range short** (ring.sp, tt: band 7/fine 255 at 644 MHz for ≥ 710).
   Cause: at a held swing the frequency goes as about I^0.8, not I, so both
   the fine DAC and the band currents gave less than designed; vbp also
   reached 0.14 V at the top (load out of range at slow). Fix: band decode
   adds 25/12.5/6.25 % of current on band2..0 beside the caps, fine DAC
   full scale 20.4 % of current, load W 6 → 8, caps fitted to a measured
   f = K·I^a/C model (a ≈ 0.9 over bands, C of ≈ 370 fF at band 7).
5. **Band steps overshot** after the first fit (ring.sp, tt: 9.9 % steps,
   and then, with the whole range moved down for the fast corner, 10.1 %).
   Cause: the fitted model's fixed capacitance; fixed by scaling the band
   caps and the fixed MIM from two measured designs. Worst step now 10.1 %.
6. **Power-up run found nothing to measure** (ring.sp kick=0, tt, 700 ns:
   at 680 ns the ring was only starting, vbp 1.21 V of 0.57). Cause: the
   bias's vpb (1.3 pF, slewed by the OTA's ~7 uA) and the ring's vbp (~1 pF,
   slewed by its OTA's 10 uA) take about 1 us from a 100 ns ramp. Fix: the
   power-up case runs 2 us; the ring starts at every corner.
7. **Frequency drifts ±8 % with temperature at a fixed code** (ring.sp, tt
   at −40 and 125 °C): open, see above.

8. **Drift at a fixed code +7.1 % / -8.5 %** (ring.sp, tt, band 4 fine 88,
   -40 and 125 °C). Causes: V/R falls 0.045 %/K in simulation and the ring's
   own delay grows about 10 % over the range at a fixed current. Fix: 58 % of
   ib_ring from a weak-inversion pair whose current rises 0.17 %/K, the rest
   V/R. Now +1.20 % / -0.18 % (ring_table.sp, tt, band 4 fine 284), at most
   2.0 % end to end at tt, ss and ff near 500 MHz.
9. **9-bit LSB below 500 ppm** (ring.sp, tt, ninth branch as drawn: 458 to
   528 ppm mean). Cause: 511 LSB of 1/1248 is 41 % of current, and f goes as
   I^0.7 to 0.8. Fix: DAC references into 13 units instead of 16. Now 603 to
   645 ppm.
10. **Fine step took over 30 ns** (ring.sp step deck, tt, 16 LSB: 13 ps of
   period left 33 ns after). Causes: replica OTA of 8 uA against 1.3 pF on
   vbp, and switched sink nodes kicking pc and nh, whose gates are pF.
   Fix: current-steering DAC, OTA of eight units with short mirrors, MIM on
   vbn and vbp cut to 10 x 10 um. Now 3.5 to 7.4 ns at the lock code.
11. **No step from fine 0** (tt, 0 to 1 invisible after 35 ns). Cause: the
   ph diode carried no current at fine 0. Fix: no ph node, sinks pull from
   vbn through a cascode, 128 LSB standing on each side.
12. **Carries kicked the phase** (tt, 127 to 128: period -21 ps then a 30 ns
   tail, original ring). Cause: switched nodes moved by the difference of
   the two destinations. Fix: regulated cascodes hold pull and dump within
   1 mV, dummies take the switches' channel charge. Now 8.1 ns, about 1.5
   ps of phase.
13. **DAC non-monotonic** (DC sweep, tt, cascode gate 0.89 V: DNL -5.2 LSB at
   127 to 128). Cause: sinks in triode. Fix: higher cascode node, now the
   regulated cascodes (pull near 0.62 V). DNL -0.27 LSB.
14. **Replica loop rang at fast** (1-LSB step, fast, OTA of eight units:
   13.4 ns). Cause: mirror poles near the loop's crossover. Fix: mirror L 0.25
   and 0.5. Now 3.5 ns.
15. **Slow corner compressed** (ring_table.sp, slow: band 7 range 24 %, vbp
   0.07 V at fine 511). Cause: the drift share adds current hot. Fix: pc
   diode 19 units instead of 16, every ring current x 0.84.
16. **Bias operating point dead at several temperatures** (`bias_op.sp`, op
   every 5 C from -40 to 125 C: 6 of 34 dead at tt, 6 at slow, 2 at fast; 3
   to 10 at the other supplies). Cause: the kit fits the res_xhigh_po body to
   voltage with a curve that reaches zero near 20 V across the reference
   resistor's W 1.41 / L 2.57 piece and goes negative beyond. The loop then
   has false operating points (rh at 116 V with 6 mA flowing back into the
   supply, or x thousands of volts below ground), and the operating point
   settled on them. The loop has no zero-current state. A wider piece
   (W 2.85 / L 5.29) and a swapped order both still failed. Fix: the
   xhigh_po piece moved into the vdd/4 divider (8.5 kohm high_po and
   18.4 kohm xhigh_po as the third unit), so the supply alone sets its
   voltage, and R is 22.5 kohm of high_po. Now live at all 34 temperatures
   at nine supply and process points. The supply ramp starts at all 102
   points. Outputs are within 0.08 % of before.
17. **clock_edges.sp counted the ring-to-clkbuf route twice** (the ring
   netlist holds it). Fix: removed from the deck.
18. **Clock edges under mismatch miss their +-10 ps budget** (clock_edges.sp,
   tt, band 4 fine 284, one fixed-seed mismatch sample each of seeds 1 to 8,
   with the mult fix in): the largest edge error a seed is 15.3 to 32.1 ps
   (none without mismatch: 0.91 ps). Before the mult fix one sample spread
   -23 to +35 ps. Attributed in the clock buffers' notes (entry 10); not
   fixed. Listed in `signoff/pending`.

19. **The first drift run lost lock in 8 of 12 cases** (`tools/drift.py`,
   model, ring tables from the ring as it stood before its temperature-rising
   bias share: 13.0 to 16.5 % at a fixed code from one temperature end to the
   other). Every run trained hot and cooled ran the fine code off its bottom.
   Cause: the drift, against about 11 to 14 % of fine range below the trained
   code. Fix: the bias share above; the rerun on the final ring held 12 of 12
   (`make drift`, `doc/drift.md`). The logic's lock flag did not drop in the
   failing runs: it is cleared only at reset or restart (listed in
   `signoff/pending`).

## Clock buffers and divider

1. clkbuf, first cut: NMOS pair with a standard-Vt PMOS mirror load, then a
   PMOS common-source stage against a current sink. Run: `clkbuf.sp`, tt.
   The PMOS needs |Vgs| ≈ 1.2 V at 100 µA (W 2 / L 0.15), so the mirror node
   sat at 0.6 V, barely above the 0.55 V tail; the output node never fell
   far below the mirror node, and the second stage only fought its sink
   (n2 high level 1.1 V): delay 580 ps, duty 0.32, 1 µs-scale rise at slow.
   Fix: give up the single-ended mirror load.
2. clkbuf, symmetrical comparator with an lvt input pair directly on the
   ring. Run: `clkbuf.sp`, tt, operating point. The lvt pair's tail sat at
   0.69 V and its on-side drain 46 mV above it: the pair worked in triode and
   steered only 66/90 µA at ±200 mV, so n2 never reached the rails. Fix:
   standard-Vt pair at 10–20 µA/µm (tail ≈ 0.7 V below a 1.6 V input, diodes
   ≥ 0.2 V above it).
3. clkbuf, that comparator alone on the ring (working nominally, 222 ps at
   tt). Run: eight buffers on one drive with mismatch on, tt. Offsets
   −37 … +10 mV, delays 209–243 ps: the NMOS mirror (W 1 / L 0.15, σ(Vt)
   ≈ 20 mV) and the lvt PMOS (A_vt 10.9 mV·µm) refer straight to the input.
   Fix: a resistor-loaded preamplifier (gain ≈ 5) in front, NMOS mirror
   W 2 / L 0.3, tails as single long devices.
4. clkbuf, preamplifier followed by a mirror-loaded OTA. Run: `clkbuf.sp`,
   tt. The OTA's output was pinned at vdd by its mirror PMOS in triode and
   its diode sat at 0.6–0.7 V with 34 fF on it; the output needed ~150 ps to
   come off the rail (delay 338–360 ps). Fix: the symmetrical comparator as
   stage 2 (its input common mode is now 1.3 V, so its diodes have headroom).
5. clkbuf delay moves 1.3 ps per % of tail current (`clkbuf.sp`, tt, ibias
   ±5 %), so the diode-to-tail mirror is a timing matcher: W 1 / L 0.5 units
   became a W 2 / L 1 diode and single long tails.
6. clkbuf with the preamplifier and an lvt-PMOS comparator (2 × W 2 / L 0.35
   diodes and copies). Runs: eight buffers on one drive with mismatch on, tt,
   and `clock_edges.sp` tt with `MC_MM_SWITCH=1`. DC offsets were down to
   about 6 mV rms, yet delays spread 277–299 ps on the bench drive and the
   buffers' own share of the edge error reached 21 ps in the ring run: the
   copies' ratio errors (lvt PMOS A_vt 10.9 mV·µm) change how fast n2 slews,
   which a DC offset does not show. Fix: standard-Vt PMOS W 6 / L 0.35 for
   the diodes and copies (A_vt 5.9 mV·µm) and a 240 µA stage-2 tail: delays
   307.6–318.7 ps on the same bench (tt), at 311 ps nominal.
7. Bench, `clkbuf.sp`: the 100 kΩ shunt of the bias stand-in took 6–9 µA of
   the 20 µA (diode at 0.87–0.9 V). Fix: the source is raised by the shunt's
   share and the bench prints the diode's current (`clkbuf_ib_ua`, 19.8–20.1).
8. Bench, `div4.sp`: the first check referred ck4's edges to ck2's first
   edge, which the mid-rail start places anywhere, and reported 1.7 ns
   "late" edges at tt. Fix: each ck4 edge is referred to the last ck2 rising
   edge before it (meas with td), and every meas result is preset to −1 so a
   failed meas reads as a failure, not as the previous copy's value.
9. Bench syntax: `>` inside an ngspice `let` is an output redirect ("ambiguous
   output redirect"); use `gt`/`lt`.

10. **Clock edges under mismatch, attributed** (`clock_edges.sp`, tt, seeds
    1 to 8, largest edge error of each seed). Mismatch everywhere gives 15.3
    to 32.1 ps, the buffers alone (`benches/edges_split.sh`) 10.6 to
    28.1 ps, the ring alone 5.7 to 20.6 ps. Within a buffer
    (`clkbuf_match.sp`, seeds 1 to 4) the stage-2 NMOS mirror gives 6.9 ps
    sigma, the input pair 5.2, the PMOS copies 3.9, and all devices together
    10.5. The mirror at W 4 / L 0.6 gave 8.3 ps on the bench, but in the ring
    only 12.6 against 13.3 ps sigma, with 50 ps more delay, so it was not
    kept. The input pair is bounded by the ring's 15 fF a pin. The ring's
    share comes from its stages' input pairs (17.1 of 19.2 ps at seed 7,
    12.7 of 13.4 ps at seed 4). Both the ring's input pairs and the buffers'
    at about four times the area are needed, and both move the ring's load
    and so the filter's tap spacing. R9 stays pending.

## Input buffer and filter

1. **Multi-finger devices did not ratio.** nfet_01v8 units of 1 um fingers
   carried 7.3 uA a finger at nf 1-3, 5.9 at nf 4-5 and 8.6 at nf 8-16 (same
   Vgs), and nfet_01v8_lvt at nf=2 either failed the model check (Pclm < 0)
   or gave less current at W 6 than at W 4. Cause: the kit's size bins are
   chosen per instance, not per finger. Fix: every ratioed device (mirrors,
   tap slices, bleeds) is m= copies of one unit device; lvt devices are
   single-finger. Run: device check decks, tt.
2. **A plain ring copy with degeneration compressed (R1).** With the ring's
   load (W 8) and tail (three vbn units) the pair steers the ring's own swing
   (vdd/4); at a 0.35 V input peak (0.7 Vppd) it steers ~80 % of it, and four
   sections were 1.13 dB under linear (design deck, DC sweep, tt). Fix: load
   W 6.5 (R 1.23 x the ring's at the same vbp); the pair's compression then
   cancels the triode load's expansion: +0.13 dB after four sections at
   0.35 V. The cancellation depends on vbp, so it must be rechecked at the
   corners' lock points.
3. **Pairs 1-2 and 3-4 differed by 19 %.** With single-pole sections, a fast
   edge at the filter input gives pair 1-2 a 50 % delay of 1.68 tau and pair
   3-4 1.99 tau (design deck, tt: 530 and 630 ps). Cause: section 1 was not fed
   like the others (R6): every other section gets an RC-shaped edge. Fix: the
   inbuf's output pole at 3.3 GHz (its natural one plus 16 fF of MIM) and
   section 1 at 1.4 x the other sections' MIM. Result below (ctf_spacing, tt).
4. **The ring cell changed while the filter copied it** (swing vdd/5 to vdd/4,
   load W 6 to 8, MIM 300 to 207-223 fF). With the old copy the sections
   saturated (s2p held at 0.70 V) and the spacing read 709-952 ps
   (ctf_spacing, tt). Fix: resized to the new cell; the section MIMs are now
   the ring cell's MIM areas times one factor (0.42), so a later change of
   the ring's capacitors must be carried into ctf.spice by the same factor.
5. **Summer in triode.** The gm cells' inputs sit at 1.55-1.6 V (section
   outputs), so their drains must stay above ~0.95 V; with the whole tap
   current in the load resistors the output common mode was 1.0-1.15 V and
   tap 0 at code 15 was 1.9 dB under linear at 0.35 V (design deck, DC, tt).
   Fix: PMOS bleed sources carry about half of the taps' current, the
   resistors drop ~0.55 V: output common mode 1.23 V.
6. **Bleeds in triode at the top of the swing.** Bleed units of W 4 / L 0.25
   had Vdsat 0.38 V against 0.29 V of source-drain at the high output side and
   compressed the output. Fix: W 8 / L 0.5 units.
7. **The inbuf compressed 0.41 dB at 0.35 V.** Its pair steered fully at
   2 x drop / gain = 0.51 V, bound by the output common mode that section 1
   needs. Fix: a PMOS bleed beside each load (0.4 mA of 0.76 mA): full
   steering at 0.85 V; 0.04 dB under linear at 0.35 V (design deck, DC, tt).
8. **A source-follower level shift for the gm inputs did not fit.** Tried to
   move the gm inputs down ~0.6 V to free the summer's swing: an lvt follower
   shifts 0.63-0.65 V (body effect), the gm pair another ~0.6 V, and the gm
   sources sat at 0.21-0.27 V, leaving the tails in triode. Abandoned; the
   bleed (5) is the fix.
9. Bench lesson, not a circuit fault: a DC sweep of one input side moves the
   input common mode by half the differential input; for tap 0 (no section
   before it to reject it) that overstated the compression (0.91 dB against
   0.35 dB driven differentially).
10. **The sections' delay grew with amplitude at the fast corner.** At fast
    the ring locks in band 0 with vbp near 0.78 V, so the triode loads have
    little overdrive; with 0.7 Vppd in every section, pairs 1-2/3-4 read
    461/470 ps at 50 mVppd and 515/542 ps at 0.7 Vppd (ctf_spacing, fast,
    band 0 fine 117). Fix: section 1 has gain 0.5 (more degeneration), so
    sections 2-4 carry half the signal; taps 1 and 2 have twice the gain per
    unit current to make up for it. After: 496/497 and 511/526 ps (same run).
11. **The sections run fast of the ring at the slow corner.** At slow the
    ring locks in band 7 (no band capacitors in); its stage delay carries a
    MOS part (the pair's switching, ~150 fF of device load) that grows at
    slow, while a linear section is R x C only. With the capacitor factor set
    at tt, slow read 430-442 ps (ctf_spacing, slow, band 7 fine 181) against
    482-515 ps at tt. Fix (partial): the factor was raised to 0.475 to centre
    the three corners; see the results for what is left.

12. **The sections' gain moved with the corner.** With one fixed
    degeneration resistor, a section's gain rose where the ring's band
    decode adds tail current and lowers the load, so the taps' sum (and the
    boost) moved by band and corner. Fix: band-switched degeneration legs, a
    leg in where its band bit is 1, each switch at its leg's midpoint where
    the differential signal is nil. Run: ctf_ac.sp at the lock bands of tt,
    slow and fast (design runs, 2026-12-20).
13. **The path offset came from the taps and sections.** After the mult fix
    the path offset was 19.4 mV sigma (path_offset, 40 samples, tt). Split by
    block with mismatch in one block at a time: taps 13.8, sections 10.7,
    summer 4.5, inbuf 1.8 mV sigma. Fix: tail units at L 2 (a tail's
    mismatch reaches the output in full, on or off), section pairs at twice
    the ring pair's gm in four W 5 units, summer pairs sized by the same
    rule. After: 12.4 mV sigma (path_offset.sp, 40 samples, tt, design
    run), still over the 12 mV row.
14. **The old path_offset deck needed gmin stepping at some samples.** Fix:
    three operating points and two gmin steps in the deck, so that every
    sample converges from the same start.
15. **A capacitive zero on tap 0 gave the boost but broke superposition.**
    A degeneration capacitor on tap 0's gm cell gave +5 dB at 1 GHz, but the
    step at half amplitude then differed from the full one by 10 % (R1).
    Abandoned. The summer's output range then caps the taps' gain, which is
    why the +5 dB at 1 GHz of the review is not reached: +2.7 dB at tt at the
    long preset (ctf_ac.sp, design run).
16. **The sections lacked the ring's device load.** A ring stage carries
    about 75 fF of device capacitance that a linear section does not; with
    MIM alone scaled from the ring, the spacing moved with the band. Fix: MIM
    at 0.246 times the ring cell's plus 31 fF fixed, section 1 plus 46 fF.
    After: pairs 482 to 496 ps at tt, 509 to 515 at slow, 500 to 522 at fast
    (ctf_spacing.sp at each corner's lock code, design runs).
17. Tool note, not a circuit fault: the sign-off tool's `.spiceinit` sets
    `ngbehavior=hsa`, which changes how ngspice draws mismatch; a design run
    outside the tool must set the same to reproduce the tool's samples.

18. **The path offset was split again by block.** The path offset was
    12.43 mV sigma (path_offset, 40 samples, tt, sign-off tool). The split
    used design runs with the same seeds, with mismatch in one block at a
    time through a per-instance switch in copies of the kit's models, so
    every other draw stayed the same. The sections gave 9.3 mV, the tap cells
    8.3 mV, the summer 3.3 mV and the input buffer 2.5 mV sigma. The tap
    pairs alone gave 8.1 mV, of which tap 0 gave 3.3 mV and tap 1 gave
    7.9 mV. The tails at L 2 now give about 1.5 mV.
19. **Tap 1's pair is the largest single source.** The kit scales a device's
    threshold mismatch up for short and narrow devices. Tap 1's W 1 / L 0.25
    unit carries 1.85 times the plain area figure. The pair is lightly
    degenerated (2/gm 9.7 kohm against 2.75 kohm), so its gain follows gm. A
    larger pair must therefore keep its W/L.
20. **A larger tap 1 pair met the row but cost gain at 1 GHz** (third
    attempt at the path offset). Tap 1's pairs and the dummies went to
    W 1.4 / L 0.35 and tap 2's pairs to W 6.2 / L 0.35; tap 1's degeneration
    was lengthened to hold its gain, and each section's fixed MIM was cut by
    the added gate load. The path offset fell to 11.42 mV sigma (sign-off
    tool, 40 samples, tt) and the tap spacing held at 488.6 ps (ctf_spacing.sp,
    design run). The gain at 1 GHz fell by about 0.4 dB and the highest boost
    with DC gain at least 0.1 V/V from 20.4 to 19.6 dB (ctf_ac.sp, design
    runs), likely from the wider pairs' drain load on the summer's output.
    Not kept: the eye at slow needs every part of a dB at 1 GHz, while the
    path and slicer offsets together, 12.43 and 8.24 mV, make 14.9 mV sigma,
    inside the 15 mV the two rows were budgeted for. The row stays listed at
    12.43 mV. The next try is a longer tap 1 pair at W 1, which adds no drain
    load on the summer.

21. **The sections lag the ring at slow and cold** (`make cross-corners` on
    the circuits of commit 58c227f: 186 runs, 8 failing rows,
    doc/cross_corners.md). At ss, 1.71 V, -40 C with high passives, at the
    ring's 500 MHz codes (band 7 fine 188), the spacing is 543 / 546 ps for a
    small step and 584 / 614 ps for the full one (pairs 1-2 / 3-4), against
    the row's 450 to 550; the filter before its rework gave 515.5 ps there.
    The same deck at the same codes with nominal passives (ring at 603 MHz,
    design run) gives 457 to 508 ps: against the ring's own two stages the
    sections are 9 to 10 % slow for a small step and 16 to 23 % for the full
    step at both passive corners, so the cause is the transistors at slow,
    cold and low supply, and it grows with amplitude. The likely cause, not
    shown by a run of its own, is the sections' headroom, which the cold
    threshold takes. The other crossed corners hold the row (450.9 to 549.9 ps) but
    miss the +-25 ps budget at ff_hot, ss_high, ff_low and fs. Not fixed:
    listed in the pending list; a fix needs more headroom in the sections
    (a lower degeneration drop or a lower input common mode), which moves
    the spacing and the boost at every corner.

22. **A longer tap 1 pair at W 1 met the path offset but not the filter's
    corners** (fourth attempt at the path offset). Tap 1's pairs and the
    dummy rows on sections 1 and 3 went from W 1 / L 0.25 to W 1 / L 0.35,
    which adds no drain load on the summer's output. The kit's threshold
    mismatch for W 1 / L 0.35 is 1.33 times less than for W 1 / L 0.25
    (1.65 against 1.85 times the plain area figure). The degeneration went
    from 2.75 to 1.35 kohm a slice, so that the slice's Gm held at 157 uS
    (design deck of one slice at 30 uA a side, tt). Each section's fixed MIM
    was cut by the added gate load at code 21, 15 fF on s2 and 3 fF on s1
    and s3 for the dummy rows, which carry no current. The path offset read
    11.35 mV sigma (run P7, commit 38d18e2) against 12.31 mV on the base
    (run P8, commit 9166e5e), both on the extracted filter with the sign-off
    tool at 40 samples and tt. On the schematic it reads 11.60 mV (run
    P13). The path's mean DC gain held at 0.510 against 0.508 V/V. The
    blocks bench on that layout (run B10, commit 661c958) left boost_high
    without a figure at fast (entry 23), so the attempt was not kept.
23. **Tap 1 with light degeneration does not track taps 0 and 2.** With
    gm R/2 at 0.12 against the old pair's 0.29, tap 1's Gm follows the
    pair's gm over the corners, while taps 0 and 2 are set by their
    resistors. In run B10 tap 1 at code 31 gave 1.911 V/V at fast against
    1.872 V/V on the base (run B3), 2.1 % more, and 1.215 against
    1.251 V/V at slow, 2.9 % less. At fast the highest-boost codes then
    kept a DC gain of 0.1 V/V at no tap-2 code (0.099 V/V at code 7), so
    the row had no figure. At slow the DC gain at the chosen tap-2 code
    rose from 0.107 to 0.142 V/V, and boost_high fell from 19.45 to
    16.99 dB while the gain at 1 GHz rose by 0.03 dB. Fix: a shorter pair
    with more degeneration (entry 24), then a pair whose Gm is set 1 % low
    at tt (entry 26).
24. **The fifth attempt missed the row on its own draw.** Tap 1's pairs and
    the dummies at W 1 / L 0.3 with 2.05 kohm a slice (commit 13660c2) gave
    half of entry 23's shift at the corners on the filter alone, for
    1.17 times less threshold mismatch. The path offset read 13.39 mV sigma
    on the extracted filter (run P9) and 11.88 mV on the schematic (run
    P10). Not kept.
25. **A new layout redraws the path offset's samples.** The per-sample
    offsets of runs P7 and P8, on two extractions, correlate at 0.02, while
    those of the schematic runs P10 and P12 correlate at 0.998. Magic writes
    the extracted devices in an order that follows the drawing, and the
    folded netlist keeps that order (the folded netlists of commits 9166e5e
    and 38d18e2 differ in order from their first device). The likely cause,
    not shown by a run of its own, is that ngspice draws each device's
    mismatch in netlist order, so that each seed reaches other devices after
    every new extraction. A sigma over 40 samples is expected to spread by
    about 11 % (1.3 mV) from one draw to the next, and the extracted and
    schematic figures of one commit differ by up to 2.0 mV (runs P11 and
    P12), as much as an attempt changes the row. Not fixed: attempts are
    compared on the schematic runs, whose device order does not change. On
    the schematic the path offset reads 12.28 mV on the base (run P14,
    commit 9166e5e), 11.60 mV for the fourth attempt (run P13), 11.88 mV for
    the fifth (run P10) and 11.53 mV for the sixth (run P12), with
    per-sample offsets that correlate at 0.988 with the base's. A fixed
    device order in `layout/fold.py` would pair the extracted samples as
    well, but it would draw the row again and was not made.
26. **The sixth attempt, kept.** Tap 1's pairs and the dummies at W 1 /
    L 0.35 with 1.47 kohm a slice (commit 61ee47d). The slice's Gm is 1 %
    under the old pair's at tt, so that tap 1 gains about 1 % on taps 0 and
    2 at fast and the highest-boost codes keep their DC gain there. Each
    section's fixed MIM was cut by the added gate load at code 21, 14.7 fF
    on s2 and 3 fF on s1 and s3. The path offset reads 9.49 mV sigma on the
    extracted filter (run P11), a favourable draw (entry 25), and 11.53 mV
    on the schematic (run P12) against 12.28 mV for the base (run P14). The
    path's mean DC gain reads 0.519 against 0.508 V/V. The filter's own
    sign-off passes on commit 61ee47d (filter layout, entry 15). The link
    model drew the path offset at 9.49 mV sigma on commit 6ddb320, and from
    commit 4459ac3 on at 11.53 mV, the larger of the two draws, since the
    extracted figure is one layout's draw (entry 25).
27. **The sixth attempt against the other rows.** The blocks bench at tt,
    slow and fast on commit 6ddb320 (run B11, extracted filter) meets every
    row it holds, as does the base run B3 on commit 9166e5e. The next table
    gives the filter's rows from `ctf_ac.sp` and `ctf_spacing.sp`, the base
    first.

    | corner | boost_low (dB) | boost_high (dB) | tap-2 code, DC gain (V/V) | gain at 1 GHz (dB) | tap spacing (ps) |
    |--------|----------------|-----------------|---------------------------|--------------------|------------------|
    | tt     | -4.05 / -4.12  | 21.48 / 20.19   | 5, 0.106 / 5, 0.124       | 2.01 / 2.07        | 472.6 / 475.4    |
    | slow   | -4.85 / -4.93  | 19.45 / 16.37   | 3, 0.107 / 3, 0.153       | 0.04 / 0.06        | 539.5 / 539.0    |
    | fast   | -4.13 / -4.15  | 20.09 / 21.44   | 7, 0.139 / 7, 0.120       | 2.93 / 3.05        | 521.2 / 521.9    |

    The gain at 1 GHz at the highest-boost codes rises by 0.02 to 0.13 dB.
    The highest boost falls by 1.29 dB at tt and 3.08 dB at slow, because
    the weaker tap 1 leaves a larger DC gain at the chosen tap-2 code, and
    rises by 1.35 dB at fast. The next table gives the model's rows and the
    long channel's tap-1 scan, the base first.

    | corner | tap1_choice_long (%) | tap1_choice_short (%) | model_pulse_time (ps) | model_pulse_peak (%) | tap 1 best, range (long) |
    |--------|----------------------|-----------------------|-----------------------|----------------------|--------------------------|
    | tt     | 97.76 / 95.56        | 94.97 / 95.49         | 2.53 / 2.19           | -0.38 / -0.29        | 20, 13 to 29 / 20, 13 to 30 |
    | slow   | 96.68 / 92.41        | 98.71 / 99.46         | 4.62 / 4.44           | -0.47 / -0.45        | 20, 15 to 29 / 21, 16 to 31 |
    | fast   | 100 / 100            | 99.18 / 98.41         | 0.37 / 0.89           | -0.49 / -0.38        | 19, 12 to 26 / 19, 11 to 26 |

    The least return loss holds at 25.39 dB. At slow the long channel's
    error-free range now reaches code 31, so its centre falls low and
    tap1_choice_long drops to 92.41 %. The model's front-end bench (run
    B12, commit 6ddb320) gives a random eye of 118.42 mVppd at tap 1 = 21,
    error-free from 12 to 30. The next table gives the lane on transistors
    (runs L10 to L12, commit 6ddb320), the base's eye first.

    | corner | errors in compared bits | eye height (mVppd) | eye width (UI) | tap 1 code |
    |--------|-------------------------|--------------------|----------------|------------|
    | tt     | 0 in 144                | 140.3 / 137.3      | 0.876 / 0.828  | 22         |
    | slow   | 0 in 144                | 110.8 / 107.2      | 0.812 / 0.808  | 23         |
    | fast   | 0 in 144                | 161.6 / 165.8      | 0.835 / 0.873  | 19         |

    The eye falls by 3.0 mVppd at tt and 3.6 mVppd at slow, stays over
    100 mVppd, and rises by 4.2 mVppd at fast.
    Run L14, the lane at tt on commit 9166e5e, gives 140.3 mVppd and
    0.876 UI at tap 1 = 21. Run L13, the lane at tt on commit 61ee47d, where
    the model still drew the path offset at 11.35 mV, gives 137.4 mVppd and
    0.828 UI at tap 1 = 22, as run L11 does. The loss therefore comes with
    the filter and not with the model's offset. The logic chooses tap 1 one
    code higher at tt and slow, and the model's eye at the lane's codes
    falls from 155.6 to 152.0 mVppd at tt too. Not mended: the eye rows
    hold, and a pair between the fifth and sixth attempts (W 1 / L 0.32 at
    about 1.7 kohm, which a deck of the slice on the tool's models puts at
    the old Gm at tt, 1.8 % under at slow and 1.2 % over at fast) would
    hold tap 1's weight at tt for 1.23 times less threshold mismatch.
28. Tool note, not a circuit fault: design decks on the kit's binned models
    (`libs.tech/ngspice`) put entry 22's pair 0.4 % under the old one at
    slow and 1.0 % over it at fast, against 2.9 % and 2.1 % in the filter
    (run B10). The sign-off tool simulates the kit's continuous models
    (`libs.tech/combined`), on which a deck of the same slice gives 2.2 %
    and 2.0 %. A deck that chooses a size over the corners must include the
    tool's header.

## Filter layout

1. **How the filter is drawn.** `layout/ctf.py` draws the filter from its
   netlist with klayout.db (`make layout`): the kit's layers for each unit
   device, straight metal of its own, and a check of its own drawn nets
   against the netlist (`--check`, shorts and opens). The block is
   169 x 246 um (41,616 um2). The four delay sections stand in a row 32 um
   apart, drawn alike: MIMs at the bottom, then the band switches, the pair
   with its loads and tails, the degeneration and band resistors. The input
   column on the left holds tap 0's degeneration and crossed capacitors.
   Under the sections lie tap 1's pair rows with the same rows drawn as the
   dummy loads on sections 1 and 3, and under sections 2 and 3 one cluster
   with every device on the summer's output: taps 0 and 2's pairs, the three
   taps' steering switches, the summer's loads and bleeds. The tails, the
   bit inverters and the ports follow at the bottom. Pairs are drawn in runs
   p n p that share their drains, so that both sides have one centroid, and
   every row ends in a shorted dummy unit. Magic's extraction writes each
   unit copy as its own device (1146 devices); `layout/fold.py` folds them
   into 300 devices of `m=N mult=N` and keeps all 2609 capacitors. Every
   bench that uses the filter simulates this folded netlist.

2. **Steering switches as drawn units.** The steering switches of four or
   more slices are now fingers of W 2 (m = n/4), those of two slices W 1
   and of one W 0.5, so that each bit draws as whole units in a row. This
   is a schematic change made for the layout; the drain areas follow.

3. **The first extraction put 56 fF on s1p and 223 / 237 fF on the outputs**
   (run X1, the first drawing to match the schematic, Magic's extraction,
   against estimates of 5 fF and 10 fF). Cause: the steering switches'
   stubs crossed the band rows to reach the outputs, and the two output
   verticals ran side by side over the whole height. Fix, in steps: every
   device on the summer's output in one cluster under sections 2 and 3,
   the section and output tracks spaced, device columns up to 2 um in local
   interconnect, the MIMs contacted along one edge (item 4), the pairs in
   runs, then the pairs' drains and the output columns in local
   interconnect with the summer's loads beside its bleeds on their own
   output tracks. The outputs carried 110 / 127 fF on the layout of commit
   19a2e38 (run X2, 37 fF on s1p), 93 / 106 fF on commit 237d0bb and
   89 / 102 fF on commit 1d67788 (run X3). The table in item 6 is from run
   X3's layout with the final MIMs.

4. **Metal 4 over a MIM counted as wiring.** Magic extracts the overlap of
   a top plate's metal 4 with the metal 3 bottom plate as a capacitor of its
   own. A 5 x 5 um MIM gave 2.36 fF of wiring with metal 4 over the whole
   plate and 0.59 fF contacted along one edge (design runs, Magic's
   extraction of a test cell). Fix: every MIM is contacted by one row of
   vias along one edge.

5. **A missing extracted netlist stopped the extraction.** With
   `extracted` set in the filter's `[[cell]]`, `signoff extract` refused to
   extract while the folded netlist did not exist yet ("extracted of ctf:
   there is no file ..."). Fix: the file is named by a variable `folded`,
   which `make layout` sets empty for the extraction that makes it.

6. **Section nodes against their estimates.** The table below gives each
   node's extracted wiring (Magic's extraction, final layout,
   `layout/node_caps.py`) against the estimate each fixed MIM (XC1x to
   XC4x) was set with, the share of the excess cut from that MIM and its
   side before and after.
   Every section node stays within 31 fF of its estimate. The summer's
   outputs do not stay under 40 fF (item 9).

   | node  | wiring fF | estimate fF | excess fF | share | MIM side before um | MIM side after um |
   |-------|-----------|-------------|-----------|-------|--------------------|-------------------|
   | s1p   | 33.7      | 5           | 28.7      | 0.25  | 4.73               | 4.35              |
   | s1n   | 32.4      | 5           | 27.4      | 0.25  | 4.73               | 4.365             |
   | s2p   | 33.6      | 8           | 25.6      | 0.25  | 4.07               | 3.675             |
   | s2n   | 32.3      | 8           | 24.3      | 0.25  | 4.07               | 3.695             |
   | s3p   | 33.1      | 5           | 28.1      | 0.70  | 4.07               | 2.68              |
   | s3n   | 31.9      | 5           | 26.9      | 0.70  | 4.07               | 2.755             |
   | s4p   | 28.4      | 8           | 20.4      | 0.70  | 4.07               | 3.12              |
   | s4n   | 27.8      | 8           | 19.8      | 0.70  | 4.07               | 3.15              |
   | out_p | 89.1      | 10          | 79.1      |       |                    |                   |
   | out_n | 101.5     | 10          | 91.5      |       |                    |                   |

7. **A whole cut of the excess left the spacing short at tt** (tap spacing,
   three attempts). The runs are the blocks bench's ctf_spacing deck, or the
   same deck alone at the corner's lock code (design runs), on the extracted
   filter; each gives pairs 1-2 and 3-4 for a small step, then for a full
   step.
   - Attempt 1, no cut (run P1, design run at tt, band 4 fine 285): 479.5,
     516.3 / 491.2, 525.1 ps, just outside 500 +- 25 at pair 3-4.
   - Attempt 2, each fixed MIM cut by its node's whole excess (run P2, the
     blocks bench at tt, slow and fast on the layout of commit fb863a1):
     tt 428.9, 459.1 / 439.5, 467.0 ps, outside the row's 450; slow 482.0,
     499.6 / 487.1, 503.1 ps; fast 441.9, 478.7 / 463.2, 503.5 ps. Cause: the sections
     respond more to the same cut at slow (60 to 70 ps for the whole cut,
     from these runs) than at tt (51 to 58 ps) or fast (about 44 ps); the
     likely reason, not shown by a run of its own, is that the wiring does
     not follow the kit's capacitor corner as the MIM does.
   - Attempt 3, a share of the excess, a quarter on sections 1 and 2 and
     0.7 on 3 and 4 (run P3, design runs at band 4 fine 285, band 7 fine 208,
     band 1 fine 261; two runs between, a half on all at slow and 0.3 / 0.6
     at tt, set the shares): tt 465.1, 474.5 / 476.5, 482.5 ps; slow 529.4,
     521.3 / 534.9, 524.8 ps; fast 474.6, 492.5 / 498.0, 518.0 ps. Kept. All
     are inside the row's 450 to 550 ps. The 500 +- 25 ps budget is missed
     by up to 35 ps at tt and slow: pair 1-2 sets the shares, and its tt to
     slow gap is about 60 ps on the extracted filter against 31 ps on the
     schematic, so no single cut centres both.
   The blocks bench on the final layout is in item 8.

8. **The blocks bench on the final layout** (run P4, the blocks bench at
   tt, slow and fast on commit e61c44e, extracted filter). The next table
   gives the filter's rows and the tap-1 scan of the long channel. Against
   run P3 the spacing reads 5 to 8 ps higher; P3's design runs ran without
   the sign-off tool's ngspice settings (input buffer and filter, item 17).

   | corner | spacing, small 1-2 / 3-4 (ps) | full 1-2 / 3-4 (ps) | boost_low (dB) | boost_high (dB) | gain at 1 GHz (dB) | tap 1 best, range (long) |
   |--------|-------------------------------|---------------------|----------------|-----------------|--------------------|--------------------------|
   | tt     | 472.6 / 478.9                 | 483.9 / 486.9       | -4.05          | 21.48           | 2.01               | 20, 13 to 29             |
   | slow   | 534.2 / 521.9                 | 539.5 / 525.5       | -4.85          | 19.45           | 0.04               | 20, 15 to 29             |
   | fast   | 482.7 / 496.4                 | 505.5 / 521.2       | -4.13          | 20.09           | 2.93               | 19, 12 to 26             |

   The rows boost_low, boost_high and tap_spacing are met at every corner.
   The best tap-1 code at slow, 20, lies 11 codes from 31, so tap 1's full
   scale stays (design review R27). The gain at 1 GHz at the highest-boost
   codes reads 2.01 / 0.04 / 2.93 dB against 1.72 / 0.29 / 2.00 dB on the
   schematic (the blocks bench's runs of 2026-12-20). The model's random
   eye at 1e-12 on the long channel reads 119.2 / 81.6 / 132.9 mVppd
   against 120.2 / 95.2 / 122.1 on the schematic (run B1). Two rows of the model
   against transistors miss on the extracted filter: tap1_choice_short at
   tt, 87.8 % against 90 (best code 11, chosen 15 of the error-free range
   0 to 30; 93.0 % on the schematic's folders, link model item 5), and
   model_pulse_time at slow, 13.9 ps against 10 (tt 7.9, fast -8.1 ps).

9. **The summer's outputs carry 89 / 101 fF of wiring** against about 40 fF
   a side (run X3). The largest parts, read from Magic's extraction of the
   output nets split by place (design runs): the bleeds and their loads
   about 27 fF a side, 18 of it to vdd; taps 0 and 2's pairs about 17 to
   20 fF; the output verticals about 15 fF; each tap's steering switches
   8 to 10 fF; tap 1's pair rows 6 to 8 fF each. Of the totals, 19.0 /
   20.5 fF couple to vdd and 15.9 fF from one output to the other, which
   counts twice for a differential signal. Not mended: the rows that the output pole feeds are
   met at every corner (items 8 and 12), the eye at slow by 0.6 mVppd over
   its 110 mVppd target. The miss is listed in the pending list.

10. **The filter's bias servo on the bench ran away at fast.** The deck of
    the filter alone (`benches/ctf_alone.sp`) sets vbp with a behavioural
    servo on a replica; at fast its node settled at -1395 V (design run).
    Fix: the servo's output is clamped to the supply.

11. **The extracted filter costs more CPU.** ctf_spacing took 5 min 50 s of
    CPU at tt on the layout of commit 19a2e38 (the blocks bench) against
    190 s on the schematic. On the final layout (run P4, tt) ctf_spacing
    took 502 s, ctf_step 404 s at gain select 0 and 177 s at 1, and the
    whole blocks bench 28.7 CPU minutes; the lane's runs are in item 12.

12. **The lane on the extracted filter** (run P5, the lane bench at tt,
    slow and fast on commit e61c44e). The next table gives the lane's rows.
    Every row is met; the eye at tt reads 140.2 mVppd against 141.2 on the
    schematic (run L1).

    | corner | errors in compared bits | eye height (mVppd) | eye width (UI) | tap 1 code | ngspice CPU (s) |
    |--------|-------------------------|--------------------|----------------|------------|-----------------|
    | tt     | 0 in 144                | 140.2              | 0.876          | 21         | 1340            |
    | slow   | 0 in 144                | 110.6              | 0.812          | 22         | 1309            |
    | fast   | 0 in 144                | 161.6              | 0.835          | 20         | 1658            |

13. **The filter's own sign-off** (run P6, `signoff run signoff/ctf.toml -j 1`
    on the layout of commit 5a34f6c) passes in 58.6 s of CPU: no DRC error
    in the kit's KLayout deck or Magic's rules, 299 devices and 24 ports
    matched by netgen, 3866 fF of wiring extracted, boost_high 16.79 dB at
    slow (16.79 to 20.46 dB over the three corners, the filter alone), and
    the layout fault, a hop via drawn on the wrong line of s2, caught by the
    match.

14. **The taps compress more on the extracted filter** (design review R1,
    run R1r: `make review-runs`, `tools/review_r1.py`, each tap alone at full
    code at the lane's full step and at half of it, long preset, at the lane
    bench's lock codes, on commit 1ec5b65's layout). The largest gap between
    the full step and twice the half step is 5.76 / 5.93 / 6.49 % at tt /
    slow / fast, against 4.25 / 4.96 / 4.34 % on the schematic and the
    review's 5 %. The model takes the half-amplitude step, so its pulse is
    not compressed, and the lane's eye rows hold (item 12). Not fixed; the
    miss is listed in the pending list.

15. **Tap 1's rows at L 0.35** (commit 61ee47d, input buffer and filter,
    entry 26). The layout script draws tap 1's pair rows and the dummy rows
    from the netlist, so the longer pairs needed no change to it, and the
    longer rows stay within the block's width. The next table gives the
    section nodes' wiring (Magic's extraction, `layout/node_caps.py`)
    against the layout of commit 9166e5e, and each fixed MIM's side.
    `layout/node_caps.py` now takes tap 1's added gate load off each fixed
    MIM whole, beside the share of the wiring excess.

    | node  | wiring fF, 9166e5e | wiring fF, 61ee47d | MIM side before um | MIM side after um |
    |-------|--------------------|--------------------|--------------------|-------------------|
    | s1p   | 33.7               | 35.1               | 4.35               | 4.18              |
    | s1n   | 32.4               | 33.7               | 4.365              | 4.195             |
    | s2p   | 33.6               | 35.0               | 3.675              | 2.565             |
    | s2n   | 32.3               | 33.5               | 3.695              | 2.595             |
    | s3p   | 33.1               | 34.5               | 2.68               | 2.405             |
    | s3n   | 31.9               | 33.1               | 2.755              | 2.49              |
    | s4p   | 28.4               | 28.2               | 3.12               | 3.12              |
    | s4n   | 27.8               | 27.6               | 3.15               | 3.15              |
    | out_p | 89.1               | 89.4               |                    |                   |
    | out_n | 101.5              | 101.7              |                    |                   |

    The summer's outputs gained 0.3 and 0.2 fF. Sections 1 to 3 gained 1.2
    to 1.4 fF of wiring, which was not cut from the MIMs, since the spacing
    held (input buffer and filter, entry 27). The filter's own sign-off
    (`signoff run signoff/ctf.toml` on commit 61ee47d) passes with no DRC
    error, 299 devices and 24 ports matched, 3867 fF of wiring, boost_high
    from 14.81 dB at slow to 20.67 dB (16.79 to 20.46 dB on commit 9166e5e),
    and the hop via fault caught by the match. The block is 169.3 x
    243.8 um (41,281 um2) against 169.3 x 245.8 um before.

## Slicer and deserialiser

1. **NAND SR latch skewed the decision by the state it held** (slicer bench,
   tt, vin 10 mV, first cut). q came out 0 for +10 mV and for −10 mV. Cause:
   on/op drove the top NMOS of each NAND's stack; with q = 0 that device's
   source sits at vss (channel formed, full gate capacitance), with q = 1 it
   floats near vdd − Vt, so one side of the StrongARM carried more
   capacitance whenever it had to flip the latch. Fix: on/op on the bottom
   NMOS (source at vss in both states).
2. **2.1 mV of hysteresis left** (`benches/offset.sp`, tt, mismatch off:
   +1.06 mV after a 0, −1.06 mV after a 1). It showed as 37 and 43 errors of
   80 in the deser bench at ±1 mV (tt, fast). Cause: the NAND's PMOS on
   on/op has its drain on q; when the latch flips, q's edge couples back
   through that Miller capacitance into the side that is falling, so flipping
   the held state is always the slower decision. Fix: one inverter on each of
   on/op and a NOR SR latch behind them: on/op now see two equal inverters
   whose outputs both start low, whatever q holds. Hysteresis ≤ 0.125 mV (the
   search's step); 0 errors at ±1 mV at every corner. The slower path
   (q rising: son → qb → q) costs about one gate (≈ 40 ps at slow).
3. **A model bin that does not load** (slicer bench, tt and fast, tail
   6 µm at L 0.15). ngspice stopped in the parameter check: "u0 at current
   temperature is not positive" in `nshort_model.16`. Cause: the kit's nfet
   bin for total W 5–7 µm at L 0.15–0.18 has parameters that go negative at
   these corners. Fix: no nfet of total W 5–7 µm at L 0.15 (the tail is 8 µm).
4. **10 mV resolved too slowly at slow** (slicer bench, slow, vcm 1.0 V:
   516 ps with a 4 µm / 0.3 µm pair and a 3 µm tail; 428 ps after fix 2).
   Cause: at a 1.0 V input common mode the tail node sits low and the pair
   integrates slowly; the SR latch also loaded on/op. Fix: pair 8 µm /
   0.25 µm (more gm at the same area), tail 8 µm: 378 ps at vcm 1.0 V.
5. **Deser outputs changed on ck2's rising edge** (deser bench, tt, 300 mV:
   46 of 80 bits wrong). Cause: the 250 MHz clock driver's three inverters
   were named the wrong way round, so the output flops took c2 for c2b. Fix:
   ck2 → c2i → c2 (true) → c2b.
6. **Bench faults, not circuit ones**: `>` inside an ngspice `let` is an
   output redirect (it wrote files and hung a `while` loop), so the control
   code compares with `gt`/`lt`; and a `.if` block in a deck broke the
   corner header's capacitor parameters (`crdlm3` undefined), so the deser
   bench instantiates div4 directly (it exists in the project).

## The check's time

1. **The blocks bench's decks cost more than the check's budget.** One run of
   each deck at tt with the mult fix in (2026-12-20, 8 cores loaded to about
   12, CPU seconds of ngspice): term_cal 260, ring 83, ctf_ac 7.3,
   ctf_spacing 190, ctf_step 317, deser 173, clock_edges 254, term_cm 4.0,
   slicer 3.2, channel_pulse 2.4, term_rl 1.1, fe_step 71. The blocks bench
   made about 20 ring runs and two deser runs a corner on top of these. Cause:
   transient windows at a 2 to 5 ps step with the ring running, and a
   4 us calibration transient. Fix: see the entries below on each deck; the
   design review's runs that no row reads (deser, term_cm) moved to a
   recorded make target.
2. **A deck parameter named `term` broke ngspice's expressions.** fe_step.sp
   decoded the termination code from a parameter `term`; ngspice stopped with
   "Cannot compute substitute" on the bit decode. Renamed `tcode`.

3. **The blocks bench lost two runs to the machine's memory.** In the
   clean-clone run of 2026-12-20 the kernel stopped the tt and slow
   `ctf_step` runs at gain select 1 (about 1.9 GB each) while every bench of
   every corner, and other design runs, ran side by side on 24 GB. Fix: a
   bench runs at most two decks at a time and its two `ctf_step` runs one
   after the other. At fast the same run stopped on a missing highest-boost
   code (no tap-2 code with a DC gain of 0.1 V/V); the bench now leaves that
   row unmeasured and goes on.

4. **Three transients ran longer than their figures need.** term_cal ran
   the comparator at its clock over all 32 codes (4.1 us); clock_edges
   waited 20 ns before its 8 ns window and ran 10 ns past it. Fix: term_cal
   finds the balance from a DC difference per code (replica less rext with
   the feed on) and runs the comparator only on the eight codes round it,
   taking the DC sign further out, where the difference is 13 mV or more
   against a 2.5 mV kick; a code where the two disagree by over 10 mV stops
   the run. clock_edges measures after 12 ns, stops at 22 ns and takes a
   5 ps largest step. At tt: term_cal 116 CPU s and the same end code (14),
   clock_edges 69 CPU s with every edge within 0.01 ps of the longer run
   (design runs, 2026-12-20, against 260 and 254 CPU s before).
5. **The lane ran block runs and bits it did not need.** Its tap steps ran
   all eight cases of ctf_step.sp though the model reads the three taps at
   full amplitude; it compared 176 bits after lock for 127. Fix: a three-case
   deck (ctf_tap_steps.sp, 113 against 339 CPU s at tt in design runs, the
   same steps within 1.6 mV), 144 bits after lock, and one ngspice run at a
   time in a bench unless LANE_WORKERS says more, since the sign-off tool
   runs every bench of every corner side by side. The lane's design runs then
   took 27 to 34 CPU-minutes a corner with its ring pass (D2 lane runs).
6. **The check took 201.4 CPU-minutes** in the clean-clone CI run of
   2026-12-20 on the revision with the cuts above (the lane 105.8, blocks
   75.2, the rest about 20), 1.4 over the architecture's 200. The lane's
   ring table alone took 324 to 353 CPU s. Cuts: the ring table reads two
   periods a code in place of three; the lane compares 136 bits after lock;
   its ring pass runs 18 ns; its pulse run ends 30 UI after the bit, not 40.
   The same run failed on the logic bench's raw count: the bench's own
   `failures = 1` (its listed miss) reached the log, where the sign-off tool
   reads every figure line; logic.sh now renames those lines in the log.

7. **The step deck spent 43 % of its time being set up.** ngspice took
   141 CPU s to read and set up ctf_step.sp's eight filter cases before its
   transient (a deck with only the set-up, tt), against 329 s for the whole
   run; one case alone sets up in about 7 s, so the set-up grows faster than
   the deck. Fix: the step decks hold one filter a step amplitude and run
   their cases one after another on it, setting the tap bits by `alter`
   (seven cases: each tap alone and the whole filter at four tap-1 codes):
   311 CPU s at tt for the seven cases at both amplitudes; the taps'
   steps within 0.7 mV of the eight-filter deck's (tap 0 within 0.01 mV).
   ctf_load.sp runs its four settings the same way (10 s against 48 s with
   four filters). The step decks then dropped the ring's eight clock
   buffers, which load only the ring's outputs: the filter takes the ring's
   vbn and vbp alone. ctf_tap_steps.sp at tt took 135 against 202 CPU s
   (the two run side by side on a loaded machine), every step within
   0.05 mV of the run with the buffers.

8. **The check took 226.0 CPU-minutes** in the clean-clone CI run of
   commit 58c227f (blocks 88.9, lane 117.0,
   against 73.2 and 102.6 in the run before), 26 over the architecture's
   200, though its `signoff run` ended SIGNOFF OPEN and CI passed. Cause:
   the step deck's seven cases at both amplitudes made fourteen filter
   transients a gain select, 7.1 to 7.7 CPU-minutes a run under the check's
   load, and the lane's deck seven; every deck also ran slower beside them
   (the lane's transient 4.1 to 5.9 CPU s a bit against 2.8 to 3.8 in the
   D3 design runs). Fix: one step deck for both benches with one filter whose
   step amplitude a controlled source sets; the model's steps at half
   amplitude only; each tap alone only at gain select 0, at both amplitudes
   there for R1 (gain select 1's R1 was 0.3 to 1.0 % in the D3 runs, its
   inbuf 6 dB down); the lane runs the whole filter's four steps at the long preset alone,
   its folder without the taps' steps (the model refuses codes off the
   whole filter's steps there, but for every tap at 0, the logic's codes
   in reset, where the pulse is nil). The blocks bench at tt then took
   1024 CPU s with both step runs at 170 and 66 s (design run, 4 runs at a
   time; against 1478 s in D3), its model figures as in D3 (pulse +2.6 ps,
   -0.95 %; R1 4.20 %).
   The clean-clone CI run of commit 21e7072 then took 188.8 CPU-minutes
   (blocks 60.4, lane 109.4) and 2762 s.
9. **The step deck's ring need not run.** The filter takes the ring's vbn
   and vbp alone; with 1 ohm across stage 0's outputs the ring holds still
   and its bias stays. The lane's step deck of then (seven half-amplitude
   cases) at tt took 125 against 161 CPU s (run side by side), every step
   within 0.37 mV of the running ring's (tap 2 alone, 0.194 V; the whole
   filter within 0.20 mV). A lead-in of 4 ns in place of 6 ns saved 18 % on the four
   whole-filter cases (74 against 90 CPU s) but moved the steps by up to
   1.07 mV; not kept.

10. **The lane simulated its bits before lock only to wait for the flag.**
   The clean-clone run of commit 0093490 took 230.7 CPU-minutes on 8 cores
   (the lane 133.3, about 44 a corner), over the check's budget; on a 2-core
   machine that is past CI's 120 minutes, and the extracted filter adds to
   every run. The lane compared 136 bits after the lock flag, which rose
   131 bits after the data's start. Fix: the logic starts from the trained
   codes with the loop closed, so the data pass compares the deserialiser's
   words from its first full word of data (16 words, 128 bits or more) and
   ends there, the lock flag still required to rise before the run ends
   (where it has not, the run goes on until it does, and fails at 340 bits);
   the eye, energy, dither and phase figures are taken over the compared
   bits. The lane's ring table reads nine codes in its lock band alone
   (`near=1`), and the bench fails where the training chooses another band.
   The lane bench at tt (`signoff sim`, the machine loaded by three other
   workers) then took 17.6 CPU-minutes against about 34: 228 transient bits
   with the ring pass, 152 compared with 0 errors, lock 131 bits after the
   start, eye 141.2 mVppd (141.2 after lock in D3), energy 13.3 pJ/bit
   (run L1). The spare after the compared words was then cut from two and a
   half words to one and a half.
11. **KLU helps the lane's decks only.** The whole lane's ring pass (18 ns,
   the logic in d_cosim) took 172.8 CPU s on KLU against 191.0 on Sparse,
   run side by side, its crossing-0 edges within 0.0002 ps. The block decks
   gained nothing that stood out from the machine's load: term_cal 135.9
   against 124.2 CPU s, clock_edges 63.7 against 58.9, ctf_step 169.5
   against 153.5, ctf_spacing 194.6 against 221.1, fe_step 65.1 against
   73.2, ring_table 147.7 against 215.4 one after the other but 177.3
   against 187.5 side by side (KLU first; tt, the runs of L1's corner
   header and cells; every figure the same to the printed digits). With
   the filter's folded extraction (its first drawn revision, 2,609
   capacitors) `ctf_spacing.sp` at tt took 240.9 CPU s on KLU against
   322.9 on Sparse, side by side, with every figure the same. KLU stays on
   the lane's and the front-end pulse's decks and goes on every transient
   deck that holds the filter (`ctf_spacing`, `ctf_step`, `fe_step`); the
   other block decks keep Sparse.
12. **The spacing deck took 2 ps steps.** `ctf_spacing.sp` on the same
   extraction at tt took 240.9 CPU s with a largest step of 2 ps and 116.7
   with 5 ps (KLU, side by side), its four spacings within 0.01 ps
   (465.44 / 474.75 / 476.87 / 482.75 ps). The deck takes 5 ps steps. A
   step at 8 ns in place of 12 ns saved a further fifth but moved the
   spacings by up to 0.26 ps and the ring's frequency by 440 ppm, since the
   ring has not settled by then; not kept.
13. **The check with the extracted filter, the flow and four faults.** The
   clean-clone CI run of commit 1378a84 (empty HOME, 8 cores, an otherwise
   idle machine) took 1,807 s and 167.3 CPU-minutes against the 170: the
   lane 59.0 (about 20 a corner, 144 bits compared), the blocks bench 53.5,
   the flow 24.0, model_frontend 3.3, and 27.5 for the build, the unit and
   channel tests, the filter's layout, extraction and sign-off, the two
   mismatch benches, the logic bench and the four fault runs. The flow is
   over its own 20 CPU-minutes (logic flow 15), so the whole has 2.7
   CPU-minutes of room.
14. **The same check took 184.8 CPU-minutes on this project's next
    machine.** The clean-clone CI run of commit 9d5285f (empty HOME, 8
    cores, an otherwise idle machine of the same kind, Xeon at 2.0 GHz)
    took 1,893 s and 184.8 CPU-minutes, over the 170: the lane 65.9, the
    blocks bench 63.3, the flow 23.9, model_frontend 3.3 and 28.4 for the
    rest. Its blocks and lanes printed every one of the 351 figures of run
    C1 unchanged, and the benches' work is that of commit 1378a84 but for
    two model eye runs and the Touchstone files (about 1 CPU-second and
    10 CPU-seconds). Cause: the ngspice runs took about 18 % more CPU in
    this run on this machine (the lane 3,954 CPU s against 3,540, the blocks bench
    3,798 against 3,210), while the flow took the same 23.9 against 24.0.
    Not fixed: the decks that gain from KLU already use it (entry 11), the
    two benches may not share their runs, and every run left serves a row
    or a review fix. On 2 cores the 184.8 CPU-minutes are about 92 minutes,
    inside CI's 120. The clean-clone CI run of commit 6c43626, with only
    documents changed, took 1,877 s and 175.6 CPU-minutes on the same
    machine (the lane 63.0, the blocks bench 59.7, the flow 21.1,
    model_frontend 3.0, the rest 28.8), again with the 351 figures of C1:
    two runs of the same benches differ by 5 % here. The run of commit
    aed7fa6, after a model change that left every printed figure as it was,
    took 1,761 s and 168.7 CPU-minutes (the lane 60.6, the blocks bench
    56.8, the flow 21.8, model_frontend 3.1, the rest 26.4), within the
    170, with the same figures: about 9 % from run to run, and the budget
    met in one run of three. Pending as `ci_cpu`.
15. **`make lane` printed nothing for about eight minutes** (review R40).
    Cause: the sign-off command prints a bench's output only when the bench
    ends, and ngspice in batch mode says nothing during a transient. Fix:
    the lane and blocks benches print a progress line every 30 s on
    standard error (ngspice runs done of those planned, model trainings
    done, and the lane transient's simulated time against its stop time);
    the command writes a bench's standard error to the run's `command.log`
    as it comes, and `make lane`, `make blocks` and `make lane-short` follow
    that log (`benches/follow.sh`). The transient's time comes from the
    logic in d_cosim, which prints a line a word clock into the deck's log
    (`benches/cosim/lane_cosim.sv`). A first try wrote those lines to a
    file of the module's own with `$fopen` and `$fwrite`: ngspice aborted
    with "double free detected" at the first write, in the lane's ring pass
    and in a two-pin d_cosim deck alike. `$display` with `$fflush` reaches
    the deck's log as it runs. Run L15 (`make lane` at tt on commit 80e5b23,
    before the word count's correction, on a machine shared with four other
    jobs) printed a line every 30 s for 24.8 minutes and gave every figure
    of run C1 at tt: 0 errors in 144 bits, lock 147 bits after the data's
    start, 140.3 mVppd and 0.8755 UI, 13.33 pJ/bit, 10.93 % between model
    and transistors.
16. **The check beside the release took 187.9 CPU-minutes.** The clean-clone
    CI run of commit 1e1bf13 (empty HOME, AMD EPYC, 8 cores) ran while
    `make release` ran the same benches in a second clean clone on the same
    cores. It passed in 3,045 s and 187.9 CPU-minutes: blocks 61.1, lane
    66.4, flow 31.4, model_frontend 3.1, the rest 26.0. Cause: two checks
    put 16 benches on 8 cores, and every part took more CPU time than alone
    (the same kind of machine gave 107.2 for commit 9166e5e alone, with
    blocks 33.1, lane 40.3 and flow 14.0); the design adds the flow's two
    repairs (about 8.7 CPU-minutes, logic flow 27 and 28) and less than a
    CPU-minute of progress lines. The clean-clone CI run of commit 353e34a,
    with only documents and plots changed, ran alone on the same machine
    and passed in 1,407 s and 139.7 CPU-minutes: blocks 42.3, lane 49.2,
    flow 24.3, model_frontend 2.5, the rest 21.4. The flow's budget is set
    from it at 26 CPU-minutes alone on this kind of machine. The Xeon is
    not measured, and `ci_cpu` stays pending. `.ci/run` now
    prints the processor and the cores beside the time, and
    `tools/bench_times.py` names the processor above the benches' shares.
17. **The step decks spent half their time points before the step.** With
    the ring held (entry 9) the filter stands still from its operating
    point. In the clean-clone CI run of commit 353e34a (`ctf_step_g0` at tt)
    the output moved by 3.1 uV at most over the 6 ns before the step, and
    1,187 of each case's 2,214 time points lay there. Fix: the step at 1 ns
    in place of 6 ns, with the input's 50 % point, the level before the step
    and the end value taken in windows that move with the step, and the run
    ending 5 ns after it as before. Review R1's window is taken from the
    input's 50 % point the same way. Entry 9's trial of a 4 ns lead-in had
    moved the steps by 1.07 mV. Here the steps are compared after alignment
    on the input's 50 % point. The following table gives `ctf_step.sp` at
    the blocks bench's codes (schematic ring, the filter's folded
    extraction), first with the step at 2 ns against 6 ns on commit 4e48837,
    then at 1 ns against 2 ns on commit 9a05c67. The seven-case runs are at
    gain select 0 with each tap alone, and the four-case run is at gain
    select 1, as the lane's and the front-end bench's runs are.

    | step at       | deck     | corner | CPU s before | CPU s after | time points a case | largest change of a printed figure | largest change of a step | run |
    |---------------|----------|--------|--------------|-------------|--------------------|------------------------------------|--------------------------|-----|
    | 2 ns for 6 ns | 7 cases  | tt     | 131.9        | 92.7        | 2,214 to 1,414     | 0.001 mV                           | 0.0001 mV                | C10 |
    | 2 ns for 6 ns | 7 cases  | slow   | 116.2        | 84.5        | 2,214 to 1,414     | none                               | 0.0004 mV                | C11 |
    | 2 ns for 6 ns | 7 cases  | fast   | 124.0        | 82.6        | 2,214 to 1,414     | none                               | 0.0000 mV                | C12 |
    | 2 ns for 6 ns | 4 cases  | tt     | 70.1         | 39.2        | 2,214 to 1,414     | none                               | 0.0002 mV                | C10 |
    | 1 ns for 2 ns | 7 cases  | tt     | 93.2         | 79.5        | 1,414 to 1,214     | 0.001 mV                           | 0.0033 mV                | C23 |
    | 1 ns for 2 ns | 7 cases  | slow   | 92.0         | 82.4        | 1,414 to 1,214     | none                               | 0.0032 mV                | C23 |
    | 1 ns for 2 ns | 7 cases  | fast   | 104.6        | 102.2       | 1,414 to 1,214     | none                               | 0.0032 mV                | C23 |

    The input's 50 % point moved by exactly the step's shift in every case.
    The largest changes at 1 ns lie within 40 ps before the step, where the
    output takes a glitch of about 3 uV near 1 ns into every transient. The fast
    pair of C23 ran while the machine's load average rose to 17, and gives
    the smallest share.
18. **The calibration deck ran its comparator at 20 ps steps.** term_cal's
    transient covers eight codes of 128 ns, at least 51,200 time points,
    though the deck reads the comparator's answer only as a logic level.
    Fix: a largest step of 100 ps, with the clock's and the code's edges
    kept as breakpoints. Every one of the deck's 101 figures stayed the same
    at each corner, among them the answer at the code nearest balance (code
    14 at tt with a DC difference of 0.009 mV, code 27 at slow with
    0.23 mV, code 3 at fast with 1.99 mV). The following table gives the CPU
    time before and after on commit 4e48837 (schematic).

    | corner | CPU s before | CPU s after | run |
    |--------|--------------|-------------|-----|
    | tt     | 57.6         | 20.0        | C13 |
    | slow   | 50.2         | 19.6        | C14 |
    | fast   | 60.5         | 22.4        | C15 |

19. **The ring table gains from KLU.** Entry 11 kept `ring_table.sp` on
    Sparse, since its gain did not stand out from the load then. Run side by
    side on commit 4e48837 (near = 2, with the fine step, schematic), KLU
    took 136.8 against 160.8 CPU s at tt (C16), 143.7 against 164.4 at slow
    (C17) and 168.5 against 192.1 at fast (C18), and all 43 figures stayed
    the same to the printed digits at each corner. The deck now runs on KLU.
    At tt the second pass (14 codes read after 12 ns) took 73.1 CPU s on
    Sparse and 64.8 on KLU, and the fine step 20.4 and 21.6. Two other cuts
    were tried and not kept.
    - A largest step of 40 ps in place of 20 ps (four codes read after
      12 ns over two periods, tt, C22) took 18.7 against 31.0 CPU s but
      moved the frequencies by -410 to -1,476 ppm (band 4 fine 285: 500.049
      against 499.432 MHz).
    - One period in place of two at 12 ns (C22, one 30 ns run a code at tt
      and slow) moved codes 4000, 4285 and 7511 by 9 ppm at most and band 0
      fine 0 at slow by 27 ppm. It saves about one period of the 17 ns a
      code in the second pass, 5 % of the deck, and was not made. A reading
      at 10 ns over two periods moved band 0 fine 0 at slow by -59 ppm.
20. **The front-end step deck waited 10 ns for the transmitter's step.** The
    ring's start moves the filter's output by less than 0.05 mV, so the
    lead-in only adds time points. Fix: the transmitter's step at 4 ns in
    place of 10 ns and the run 24 ns after it as before (`fe_step.sp`, and
    `FE_T50` in `benches/lane.py`, which the front-end bench shares). The
    following table gives the runs at the blocks bench's codes on commit
    4e48837, schematic ring and the filter's folded extraction. Both final
    levels at the inbuf input stayed the same, and the input's steps within
    0.0001 mV.

    | corner | CPU s before | CPU s after | slicer-input steps | pulse's peak time, long / short | pulse's peak, long / short | run |
    |--------|--------------|-------------|--------------------|---------------------------------|----------------------------|-----|
    | tt     | 43.3         | 35.8        | within 0.025 mV    | -0.001 / -0.019 ps              | -0.0001 / -0.0090 mV       | C19 |
    | slow   | 44.4         | 37.4        | within 0.041 mV    | -0.005 / -0.016 ps              | -0.0014 / -0.0067 mV       | C20 |
    | fast   | 46.8         | 40.4        | within 0.041 mV    | +0.001 / +0.081 ps              | +0.0014 / +0.0148 mV       | C21 |

    The pulse is the transistor pulse at the slicer inputs that the model's
    pulse rows compare with (its peak from a parabola through the samples).
    All runs of entries 17 to 21 ran on an AMD EPYC (lscpu) of 8 cores, with
    a load average of 2.3 to 7.1 from up to three of these runs and other
    work on the machine, and up to 17 during C23's fast pair. The pairs of
    C10 (seven cases), C11, C12, C16 to C19 and C23 ran side by side,
    those of C10 (four cases), C13 to C15, C20, C21 and C27 to C29 one after
    the other.
21. **The spacing deck ran the ring 12 ns before its steps.** `ctf_spacing.sp`
    waited for the running ring to settle, and entry 12's step at 8 ns had
    moved the spacings by up to 0.26 ps. The filters take only vbn and vbp
    from the ring, as in the step decks (entry 9). Fix: the ring held still
    by 1 ohm across stage 0's outputs, its clock buffers left out with a
    diode on their bias, and the steps at 2 ns with every window moved by
    the same 10 ns, the run ending 6 ns after the steps as before. The deck
    no longer prints the running ring's frequency (`spacing_ring_freq_hz`),
    which no row, model or document reads. The following table gives the
    runs on commit 4e48837 (schematic ring, the filter's folded
    extraction), one after the other. The worst spacing is the tap_spacing
    row's figure.

    | corner | CPU s before | CPU s after | worst spacing before / after | largest change of the four spacings | run |
    |--------|--------------|-------------|------------------------------|-------------------------------------|-----|
    | tt     | 74.0         | 28.0        | 475.370 / 475.373 ps         | +0.003 ps                           | C27 |
    | slow   | 75.8         | 30.2        | 538.970 / 539.009 ps         | +0.113 ps                           | C28 |
    | fast   | 86.9         | 26.7        | 521.880 / 521.810 ps         | -0.070 ps                           | C29 |

    C27 also ran the deck as committed (9a05c67) at tt, with the same four
    spacings in 25.9 CPU s.
22. **What the cuts of entries 17 to 21 save.** The blocks bench at tt
    (`signoff sim`, run C24, commit bc50757, before entry 21 and the 1 ns
    step, on the filter's folded extraction built in the same clone)
    printed 83 of its 87 figures as the clean-clone CI run of commit
    353e34a did. The other four come from the front-end pulse of entry 20.
    The model's long-channel eye and the chosen tap-1 code's eye rose by
    0.001 mV (156.081 to 156.082), the pulse's peak time error by
    0.0005 ps (2.1923 to 2.1928) and its peak error by 0.00001 % (-0.29195
    to -0.29194). The lane bench at tt (C25, same commit) printed 28 of its
    30 figures as that CI run did. The model's eye rose by 0.001 mV and the
    eye gap by 0.0007 % (10.9420 to 10.9427), and the transistor lane's
    errors, eye, lock and energy stayed the same. The two benches took
    568.1 and 709.8 CPU s of ngspice and the model, against 820.0 and 928.2
    in that CI run, where every bench of every corner ran side by side. The
    blocks bench at tt on commit 98397a8, with every cut of entries 17 to
    21 (C26), printed 80 of its 87 figures as that CI run did. Beside the
    pulse's two errors above, the tap spacing rose by 0.003 ps (475.370 to
    475.373), the model's short-channel eyes fell by 0.001 mV (random data
    268.164 to 268.163, PRBS7 282.161 to 282.160) and its short-channel
    margins rose by 0.0001 UI (0.3102 to 0.3103 and 0.3100 to 0.3101). It
    took 554.7 CPU s while the machine's load average fell from 17.6 to 5.4,
    so that its decks' times, like term_cal's 27.9 against 19.5 CPU s in
    C24, carry the load more than the cuts.

    An estimate of the whole check's saving takes each changed deck's CPU
    time in that CI run and removes the share that the deck lost in the
    runs above. For the step decks the share is that of both moves of the
    step together (6 to 2 ns, then 2 to 1 ns). The four-case
    step decks take the four-case share at tt and the seven-case share at
    slow and fast. The following table gives the estimate on the AMD EPYC.

    | deck                                                    | CPU-minutes in CI 353e34a | saved, estimate |
    |---------------------------------------------------------|---------------------------|-----------------|
    | ctf_step (blocks, lane, front-end bench, its fault run) | 19.9                      | 8.1             |
    | term_cal (blocks, lane)                                 | 6.4                       | 4.1             |
    | ctf_spacing (blocks)                                    | 4.5                       | 2.9             |
    | ring_table (blocks, lane)                               | 21.3                      | 2.8             |
    | fe_step (blocks, lane, front-end bench, its fault run)  | 6.8                       | 1.1             |
    | total                                                   | 58.9                      | 19.0            |

    The check's 139.7 CPU-minutes would then be about 121 here, above the
    106 that the Xeon's budget asks for. What is left is mostly the lane's
    own transients (about 500 CPU s a corner) and the ring table's 30 code
    runs, each of which starts the ring afresh and reads it after 6 or
    12 ns. No whole check has run on these commits.
23. **The check after the cuts and the phase loop's rework.** The
    clean-clone CI run of commit b471eed (empty HOME, alone on the AMD EPYC
    of 8 cores) passed in 1,303 s and 125.9 CPU-minutes: blocks 34.6, lane
    48.0, flow 20.9, model_frontend 1.9 and 20.5 for the rest, against
    139.7 for commit 353e34a (blocks 42.3, lane 49.2, flow 24.3). The
    blocks bench took 7.7 less, near entry 22's estimate for its decks, but
    the lane only 1.2 less against about 5 that its decks' cuts would give.
    Two runs of the same benches differed by 5 to 9 % (entry 14), as much as
    that gap, so the lane's share is not resolved. The flow took 3.4 less with
    the reworked phase loop and the port buffers (logic flow 29). By the
    machines' ratio of 1.6 the check would take about 201 CPU-minutes on the
    Xeon, over its 170, and no run there has measured it; `ci_cpu` stays
    pending. The lane's transients, about 8 CPU-minutes a corner, are
    the largest part left. The clean-clone CI run of commit 674aa3f, with
    only documents changed since b471eed, took 128.8 CPU-minutes in 1,390 s
    on the same machine (blocks 34.0, lane 49.0, flow 22.8, model_frontend
    1.9), with the same last lines and the flow's +0.617 ns. That of
    commit 33a3b77, the same but for one comment, took 142.3 CPU-minutes in
    1,464 s (blocks 39.3, lane 53.1, flow 24.8, model_frontend 2.2), with
    the same last lines. The three runs of the same benches, alone on the
    same kind of machine, lie 13 % apart.

## Link model

1. **The model halved every symbol.** Its slicer input summed each bit as
   half the pulse, as if the pulse file held a full-swing step; the front
   end's pulse is the response to one UI at the "1" level from the idle level
   (both the synthetic and the transistor folders), so the model's eyes were
   half size. Fix: a symbol is +1 or -1 times the pulse; the unit test's hand
   values doubled with it.
2. **The tap-step table was read with its first row as names.** ctf_step.sp
   writes its eight responses with a time column before each (no
   wr_singlescale), so a reader that took a header found nine names and
   dropped a row. The bench reads the table as sixteen columns now and fails
   on any other shape.
3. **The filter's taps do not add.** At tt, band 4 fine 116 (ctf_ac.sp,
   small signal, DC gain in V/V): tap 0 alone at 15 gives 1.147, tap 1 alone
   at 31, 23 and 16 gives -1.130, -0.877 and -0.636, tap 2 alone at 7 and 4
   gives 0.434 and 0.255; the filter at 15, 23, 4 gives 0.394 against 0.525
   for the sum, and at 15, 31, 0 gives -0.087 against +0.017. The model's
   pulse, a sum of each tap's step scaled by its code, then peaked 14 % above
   and 26 ps after the transistor front-end pulse at 15, 23, 4 (fe_step.sp
   and ctf_step.sp at tt, design run). Cause: being traced (the summer's
   load seen by each tap changes with the other taps' codes). The model's
   pulse rows stay pending until it is found.
   After the filter's rework, at tt (ctf_step.sp, band 4 fine 285, gain
   select 0, blocks bench of 2026-12-20): the whole filter at 15, 21, 4 ends
   at 0.356 V for a 0.7 V step against 0.412 V for the taps' steps scaled by
   their codes, and its one-UI pulse peaks 7 % lower and 20 ps earlier. The
   same holds at half amplitude (0.180 against 0.209 V), so it is not
   compression. Scaling tap 1 alone to match the end value moves the peak
   only 5 ps. The likely cause, not yet shown by a run of its own: each tap's
   slices that are on add their pair's output conductance to the summer's
   load, so a tap alone sees a higher load and a slower output pole than the
   whole filter does. The model's pulse at 15, 16, 4 then peaks 14.9 ps after
   the transistors' and 2.1 % above (blocks bench, tt).
   Traced in the D3 design runs (item 7).

4. **The model reproduced design review R18 on the synthetic folder.** With
   tap 1's gain at -1.0 V/V the long channel's error-free range was 20 to 31
   and touched the top code; its centre, 26, gave 0.84 of the best eye
   (`link tapscan`, synthetic folder, model). Cause: tap 1's reach too short
   for that folder. Fix in the synthetic folder only (gain -1.6: range 13 to
   26, chosen code at 0.99 of the best); the transistor figures are the blocks
   bench's.
5. **The short preset touches tap 1's lowest code** (`link tapscan`,
   synthetic folder, model: best code 1, range 0 to 21, `tap_edge`, the rule's
   code at 0.70 of the best eye). Cause: the short channel needs almost no
   tap 1 at tap 0 = 15. The same held on the transistor folders after the
   filter's rework: with tap 2 = 0 the error-free range ran from code 0 and
   the rule's code gave 74.8, 77.0 and 76.1 % of the best eye at tt, slow and
   fast (blocks bench, model). Fix: the short preset takes tap 2 = 5, which
   moves the best tap-1 code to 13 and the range's centre next to it: 93.0,
   93.2 and 96.6 %, and the rule's eye rises from 260, 242 and 265 mVppd to
   275, 276 and 262 (`link tapscan` on those folders). Tap 2 = 6 reaches 98 %
   but gives 250 mVppd at fast.
6. **The phase loop's dither is over its budget on the long channel** (10^6
   bits a run, synthetic folder, model: 0.107 to 0.139 UIpp against 0.08; the
   short channel 0.079 to 0.088). The ring's settling is not the cause (0.113
   to 0.132 with its time constant at zero). Cause not traced; the loop gains
   were not varied yet.

7. **Why the taps do not add, and the model's fix.** The summer's
   half-circuit impedance with the inputs held (ctf_load.sp, tt, band 4
   fine 285, a D3 design run) is 562.5 ohm
   with no tap on, 544.0 / 520.2 / 550.8 ohm with tap 0, 1 or 2 alone at
   full code, and 511.9 ohm at 15, 21, 4: a slice that is on loads the
   summer with its pair's output conductance (L 0.25), one that is off hangs
   on a cascoded tail and does not. The conductances add (15, 21, 4
   predicted 510.8 ohm), and each tap's transconductance per code is
   constant (ctf_ac.sp at 31 and 16 on tap 1: 91.50 and 91.46 uS a code), so
   the summer's load alone predicts the whole filter's DC gain: 0.7550
   against 0.7561 V/V simulated at 15, 16, 4 (the plain sum of the taps
   0.8334), 0.2588 against 0.2576 at 15, 31, 7. It does not predict the
   timing: a model that passes each tap's step through the summer's node
   as G + sC at the codes against the node it was taken into (G from the
   impedance at 1 MHz, C from its -3 dB frequency) gives the whole filter's
   one-UI pulse at 15, 21, 4 to 0.3 % in height (0.7120 against 0.7097 V;
   the plain sum 0.7629) but still 19 ps late (the plain sum 24 ps;
   ctf_step.sp at tt, a Python check on its table, not kept). The rest is
   not traced by a run of its own; the slices that are on also load the
   sections that feed them (their pairs conduct), which moves the delay
   line with the codes. Fix: the model takes the whole filter's steps at
   each preset's taps 0 and 2 with tap 1 at 0, 11, 21 and 31, and
   interpolates them linearly in tap 1; off those codes it takes the taps'
   steps through the summer's load (ctf_load.sp, the model's `summer_*`
   keys). On the tt design folders the model's pulse at the long preset
   with tap 1 = 16 (a code the steps do not hold) then peaks 5.6 ps after
   the transistors' and 3.8 % below (was 15.6 ps and 2.2 % above); the
   remaining gap in height is the filter's compression at the step's
   0.7 V, which the front end's single-bit pulse does not reach (review R1:
   twice the half step lies 4.2 % from the full step at tt).

8. **The full step's compression put the model's pulse 5.5 % low at
   slow.** With the whole filter's steps at the full 0.7 V step (item 7),
   the model's pulse at the long preset with tap 1 = 16 against the
   transistors' was +5.6 / +6.9 / -5.1 ps and -3.8 / -5.5 / -2.9 % at tt /
   slow / fast (blocks bench at each corner, D3 design runs), so the peak row failed at slow, where it had
   passed with the taps' plain sum. Cause: the full step compresses the
   filter by up to 5 % (review R1), while the front end's one-UI pulse,
   which the model convolves with the step's derivative, stays in its
   small-signal range. Fix: the model takes twice the step at half
   amplitude; the full step is run for R1 alone, and the lane's deck runs
   the half step only. From the same runs' half-amplitude columns: +2.6 /
   +3.9 / -7.1 ps and -0.95 / -1.06 / -1.12 %. The model's static eye at
   15, 22, 4 grows from 152.8 / 121.5 / 158.2 to 158.9 / 129.6 / 158.6
   mVppd; the transistor lane at tt gave 140.9 mVppd (model with the full
   steps 152.7, 8.4 % apart; lane bench, a D3 design run).

9. **A long run of the model simulated nothing and reported no error.**
   `link train` asked for 10^7 bits printed `bits = 0` and `errors = nan`
   and exited 0 (design review R24). Cause: its event loop stopped at a
   fixed 2 ms from reset release, which holds the training and about
   3.7 × 10^6 bits. Fix: the limit is the training's 2 ms allowance and then
   1.1 UI for each bit asked, and a run that compares fewer bits than asked
   exits 1 with both counts. On the tt folder of run B1 (item 11), long
   channel, +300 ppm, seed 7, 10^7 bits are compared with 0 errors in 33.7
   CPU s. The same run held to 2 ms by `--time-limit-us 2000` receives
   3 685 632 bits, compares none and exits 1.

10. **The margin left out the clock edges' mismatch** (design review R23).
    The model took the eight edges from the nominal run, 0.9 ps apart at
    most. Run E1 measures the mismatch: `clock_edges.sp` at tt, band 4 fine
    285, one run at a time for each of seeds 1 to 8, each with the header of
    `tools/corner_header.sh` at that seed and `MC_MM_SWITCH=1`, and the
    leaf cells that the sign-off tool gave the blocks bench. The largest
    edge error of a seed is 14.7 to 31.9 ps, and the sigma of the 64 edge
    errors, each seed's eight taken from their mean (seven degrees of
    freedom a seed), is 14.23 ps. Fix: the parameter folder carries
    `edge_sigma_s` and `edge_seed`, and the model adds to each nominal edge
    a draw at that sigma from that seed, the eight draws less their mean, so
    that data and edge slicers of one phase group see different edges. The
    blocks bench writes E1's sigma with seed 1 (`EDGE_SIGMA_S` in
    `benches/lane.py`). The lane's folders keep the nominal edges, since the
    transistor lane has no mismatch.

11. **The margin at 1e-12 came from PRBS7's 127 patterns** (design review
    R32). The pulse's tail runs past PRBS7's longest run, so random data
    closes the eye further. Fix: at the trained codes the model builds the
    distribution of every other cursor's sum for random symbols at each
    phase of a 1 ps grid (point masses on 1/4000 of the pulse's peak, each
    cursor's shift split between the two masses round it), takes each data
    slicer's error rate at its drawn offset, spreads it over 2 ps rms of
    random jitter, and reads the bathtub at 1e-12 against the phases the
    slicer sampled at. The eye at 1e-12 is the inner height of the same
    distribution at threshold 0. The PRBS7 figures stay beside these, named
    so. The first cut weighed the jitter by the Gaussian's value at each
    phase: against the unit test's closed form (a triangle pulse, two
    cursors at every phase) its rate was 25 % low 5 sigma from a step and
    its bathtub 0.13 ps wide. Cause: a Gaussian of 2 ps sampled at 1 ps is
    poor in its tails. Fix: each phase takes the Gaussian's mass over its
    own cell, which is exact for a rate that steps between phases. The test
    then agrees within 10^-6 of the rate and 0.005 ps of the bathtub.

    Run B1 is the blocks bench at tt, slow and fast on commit 720b2b6. Its
    first run at fast stopped without a message 16 minutes in, during the
    gain-select-1 step run, while other benches shared the machine. The
    second ran through and is the one given. The next table gives, from its
    four trainings a corner (10^6 bits each), the least margin at 1e-12
    with the edges drawn (the row `margin_stretch`), without them, and over
    PRBS7 with and without them, then the inner eyes at the long channel's
    trained codes at +300 ppm.

    | corner | margin, random, edges (UI) | random, no edges (UI) | PRBS7, edges (UI) | PRBS7, no edges (UI) | tap 1 | eye at 1e-12, random (mVppd) | eye, PRBS7 (mVppd) |
    |---|---|---|---|---|---|---|---|
    | tt | 0.2097 | 0.2157 | 0.2427 | 0.2655 | 22 | 120.2 | 159.2 |
    | slow | 0.1524 | 0.1798 | 0.2183 | 0.2409 | 24 | 95.2 | 126.8 |
    | fast | 0.2045 | 0.1917 | 0.2353 | 0.2566 | 20 | 122.1 | 165.3 |

    The least margin is the long channel's at every corner. At slow the
    stretch row's 0.2 UI is missed with the edges and without them, so
    sizing up the clock buffers' input pairs, which E1's edges would call
    for, cannot meet it there by itself. The circuits are left as they are.
    At fast the drawn edges give more margin than the nominal ones, with the
    phase loop's dither on the long channel at 0.078 UIpp against 0.091 to
    0.095, so one seed's draw does not bound what the edges can cost.
    The random eye at slow, 95.2 mVppd, lies within 0.4 mVppd of the
    design review's own figure at the same codes.

12. **No circuit fault could move a row of the model** (design review R25
    and R31). The model's rows are read by the blocks and lane benches,
    whose rerun at every corner does not fit the check, and the filter will
    be replaced by its extraction, so a fault in `analog/ctf.spice` would
    move nothing. Fix: the bench `model_frontend` (`benches/model_frontend.py`)
    runs `fe_step.sp` and the whole filter's four steps at the long preset
    (`ctf_step.sp`, gain select 0) at the ring and termination codes of
    B1 at tt (band 4 fine 285, code 14), writes a front-end folder, which
    the model's eye and tap scan read and its training refuses, and prints
    random data's eye at 1e-12 at the tap-1 code that the logic's rule
    chooses. The row `model_eye_long` holds it to 100 mVppd at tt. The
    fault `inbuf_gain_select_bit` drives the input buffer's degeneration
    switch from `gsel` in place of `gselb`, so the long preset runs the
    buffer at half gain. Run M1, the bench at tt on commit 720b2b6, gives
    120.3 mVppd at tap 1 = 22 (error-free from 14 to 30, PRBS7 159.3 mVppd)
    in 191.7 CPU s. Run M2, the same bench on a copy of that commit with the
    fault's patch applied by hand, gives 65.8 mVppd at tap 1 = 22
    (error-free from 16 to 28, PRBS7 85.5 mVppd) in 171.7 CPU s, and the
    row fails.

13. **The model's pulse peaked up to 13.9 ps after the transistors' on the
    extracted filter** (design review R19). Run P4 gave +7.93 / +13.93 /
    -8.07 ps at tt / slow / fast against +1.9 / +1.9 / -7.1 ps on the
    schematic. Runs S0 to S5 are design runs at tt on P4's cells and corner
    header, with the kit's ngspice settings as the sign-off tool sets them.
    S0 is `fe_step.sp` at 5 ps steps, equal to M3's own run at tt. S1 is
    the whole filter's step at 15, 16, 4 alone with the ring held, S2 the
    same with the ring running, S3 the running ring without the step,
    whose ripple is taken from S2, S4 S1 with a 10 ps input edge in place
    of 100 ps, and S5 the steps at tap 1 = 11 and 21, which equal the bench's own
    to 0.01 ps. Each model pulse
    below takes the front end's pulse of run M3 at tt (item 14), where the
    bench's interpolation between 11 and 21 peaks at 6105.90 ps and 138.73
    mV from the transmitter's 50 % point.
    - Attempt 1, the ring running in the step deck (S2 less S3 against S1).
      The pulse peaks at 6105.94 ps against 6105.96 ps, so the held ring
      is not the cause.
    - Attempt 2, the whole filter's step at tap 1 = 16 itself (S1) in place
      of the interpolation. It peaks at 6105.96 ps and 137.63 mV, 0.06 ps
      later and 0.8 % lower, so the interpolation is not the cause.
    - Attempt 3, a 10 ps input edge (S4). The step's reference crossing at
      the input buffer's input moves 45 ps earlier, while the pulse peaks
      0.4 ps earlier and 0.6 % higher, so neither the edge nor the crossing
      the steps are timed from is the cause.

    Cause: `fe_step.sp` took steps of 20 ps at most, and the bench took the
    transistor pulse's peak at its largest sample. P4's peaks lay at
    6099.07 / 6139.07 / 6079.07 ps, each 19.07 ps past a multiple of 20 ps,
    so the peak time fell on a 20 ps grid and could be 10 ps off, while the
    model's pulse lies on a 1 ps grid. At 5 ps steps (S0) the transistor
    pulse at tt peaks at 6103.47 ps and 139.25 mV, 4.4 ps after P4's sample.
    Fix: the bench takes the transistor's peak time at the vertex of the
    parabola through the largest sample and its neighbours (the deck at
    5 ps steps was tried first and not kept, below). The remaining +2.5 ps at tt is not
    traced, since attempts 1 to 3 move it by 0.4 ps at most. The deck's CPU
    time grows from 127 / 118 / 134 s to 251 / 254 / 209 s at tt / slow /
    fast (P4, M3), 16 CPU-minutes more in the check with the lane's and
    the model_frontend bench's runs. The parabola alone is enough: on P4's
    own fe_step runs at 20 ps it puts the peak at 6104.47 / 6148.39 /
    6070.63 ps at tt / slow / fast, within 1.0 / 0.9 / 0.9 ps of M3's runs
    at 5 ps (6103.47 / 6147.47 / 6069.69 ps), the peak within 0.2 mV. So
    the deck keeps its 20 ps steps with the parabola, and the pulse-time
    rows read about 1 ps later than in M3. The rows are in item 14's
    table. Design runs as S0
    without the kit's ngspice settings put the same pulse 0.5 % lower and
    its peak 1.5 ps later, so such runs are compared only with each other.

14. **The short preset's tap-1 choice fell to 87.8 % of the best eye on
    the extracted filter** (design review R18). In run P4 at tt the best
    code was 11 and the error-free range 0 to 30, so the rule chose 15
    (93.6 % at slow, 90.7 % at fast). Cause: with the drawn filter, tap 2
    at 5 no longer moves the best code to mid range (item 5). The bench's
    folders hold the taps alone at gain select 0 only, so runs T1, design
    runs of the step deck on P4's cells with each tap alone at full code at
    gain select 1 at each corner, gave the model the taps' sum off the
    preset. These and W1 below ran without the kit's ngspice settings
    (item 13). On that sum the model's tap scan over tap 0 from 8 to 15
    and tap 2 from 0 to 7 gives 88.3 / 91.8 / 92.0 % at tt / slow / fast
    for the old preset 15, 5, 90.4 / 94.5 / 95.0 % for 15, 6, and 96.3 /
    96.2 / 100.0 % for 15, 7, which keeps the largest chosen eye of the
    presets at 95 % or more (282 / 288 / 260 mVppd). Lower codes of tap 0
    reach 100 % with chosen eyes of 84 to 177 mVppd. Runs W1, the whole
    filter's steps at 15, 7 with tap 1 at 0, 11, 21 and 31, gain select 1,
    at each corner, give 95.5 / 98.9 / 99.1 %, and the short channel's four
    trainings on them are error-free (10^6 bits each, seed 1). Fix: the
    short preset takes tap 2 = 7, in `logic/regs.sv` and in the bench's
    presets. `make logic-lint logic-reset logic-units` and the logic bench
    (`signoff sim signoff/hemmer_tap.toml logic`) pass with it (291 cases,
    0 failures, the one listed miss).

    Run M3 is the blocks bench at tt, slow and fast on commit 3b13e12,
    extracted filter. The next table gives the two rows and the short
    channel's tap scan and trainings on the model.

    | corner | pulse time (ps) | pulse peak (%) | short: best, range, chosen | chosen share (%) | chosen eye (mVppd) | short trainings: errors, least margin (UI), eye at 1e-12 (mVppd) |
    |--------|-----------------|----------------|----------------------------|------------------|--------------------|--------------------------------------------------------------------|
    | tt     | +2.53           | -0.37          | 14, 0 to 31, 16            | 95.04            | 277.7              | 0, 0.3077, 263.8                                                   |
    | slow   | +4.53           | -0.51          | 14, 0 to 31, 16            | 98.54            | 285.7              | 0, 0.2965, 271.4                                                   |
    | fast   | +1.31           | -0.52          | 14, 0 to 30, 15            | 99.19            | 255.4              | 0, 0.2820, 242.0                                                   |

    Both rows are met at every corner. The error-free range still spans
    almost the whole DAC and `tap_edge` is set, so the rule's code lies
    next to the best because the best now lies near the DAC's middle. At
    the old preset in P4 the short channel's least margin was 0.3020 /
    0.2925 / 0.3076 UI and its eye 270.5 / 271.9 / 256.7 mVppd, so tap 2 =
    7 costs 0.026 UI and 15 mVppd at fast, where the long channel's margin
    (0.2148 UI in M3) still sets the least. The long channel's figures
    moved by less than 0.6 mVppd and 0.002 UI from P4.

## Logic

1. **`no_signal` set 0.01 us after frequency lock** (`make logic-training`,
   typical case, first run). Cause: the sequencer compared the previous
   step's tick count in the new step's first cycle, before the count cleared.
   Fix: every time-out reads the count only after that first cycle.
2. **Every output read as unknown in the reset test** (`reset_unknown = 212`
   with all outputs known). Cause: in Icarus, `$isunknown` on a bit of an
   unpacked-array element always returns true. Fix: the test copies the
   element into a packed vector first.
3. **Icarus warned of constant selects in `always_comb`** in `cdr` and `regs`.
   Fix: those selects moved to continuous assigns.
4. **False lock with the ring short of 500 MHz** (`make logic-training`, ring
   at 0.55 of its frequency: 418.9 MHz at band 7 fine 511). `lock` rose, while
   `fll_timeout` and `tap_fail` were set. Cause: at 16 % frequency error the
   phase moves several UI a word, so the votes balance and every data slicer
   sees both levels. Fixed by entry 5.
5. **The false lock with the ring short of 500 MHz is closed** (logic bench,
   synthetic folder, `ring_16_percent_short`, ring table scaled to 420 MHz at
   its top code). Fix: lock needs a frequency search ended without a time-out
   or an end code, or a trained start, and no window of a new frequency
   monitor outside 2048 +- 4 word clocks in 2048 reference cycles. The step
   to the tap search also waits for the monitor's first window. Run: no lock
   ever, `fll_timeout` set, and the same with the ring 16 % fast.
6. **Lock never fell once set** (drift runs). Fix: lock drops when the
   frequency verdict fails, or when the eight-word rule fails for 64 words in
   a row. `lock_lost` (status bit 15) is set by lock low while ready and
   cleared by reset or restart. On a good lock PRBS31 at 300 ppm failed the
   rule 16 words in a row but never 32, in 10^7 bits a case. Run: `hold_*`
   (8 cases, 10^6 bits, no fall) and `silent_after_lock_*` (lock drops 72
   words after the line goes silent).
7. **The first lock came during the pull-in from the search's code** (logic
   bench, first runs of the lock hold). The search leaves the ring up to about
   2000 ppm below the far end, and the integral takes about 10 us to follow.
   The eight-word rule passed meanwhile, so the tap search began while the
   phase still slipped. Fix: the step to the tap search waits for the
   monitor's first window. Training rises from 135.5 to 153.7 us.
8. **The phase loop's dither was over its budget (R21)** (`link train`,
   synthetic folder, 10^6 bits, seeds 1 to 3). Attempt 1: a sigma-delta carry
   for the integral's fraction, with Kp of one LSB: long 0.110 to 0.136 UIpp,
   short 0.065 to 0.082. Attempt 2: the same with Kp of half an LSB: long
   0.165 to 0.188, short 0.068 to 0.089. Cause: per-word phase traces (200 000
   bits) showed the truncated integral held the code an LSB off (0.105 to
   0.138 UIpp steady), and with the carry about 100 words of re-centring after
   the tap search's last step back to the chosen code made most of the peak
   to peak. Attempt 3: the carry, Kp of one LSB and 127 words of settling on
   the chosen code: long 0.060 to 0.070, short 0.060 to 0.065, training
   153.7 us, 0 errors at +-300 ppm.
9. **A far end 1 % off the reference holds a false lock** (logic bench,
   `far_end_1_percent_fast`, a listed miss). A proportional step of one LSB
   (about 450 ppm) cannot pull the loop in, so the phase turns 0.16 UI a word
   and the eight-word rule still passes. The monitor counts 2047 because the
   ring sits on the reference. Not fixed: a rule that counts edge samples
   unlike two equal data neighbours would see a turning phase. The case
   stays in the bench; `benches/logic.sh` counts it apart as a listed miss
   (tests/cases/logic/listed_misses.txt) and `signoff/pending` names it.

10. **Icarus could not elaborate the phase loop** (`make logic-training` on
    commit a620faf). The loop's choice of the whole part took its ten
    candidates as an unpacked array argument of a function, which Icarus
    does not support. A first fix (commit 3841e1d, continuous assigns into a
    packed array) changed the synthesised netlist (Logic flow, entry 20).
    Fix (commit 0c3b04a): the function reads the candidates itself. Not
    fixed in full: the continuous assigns that call the function wake only
    on its argument, so Icarus keeps a stale whole part until the fraction's
    carry changes, while Verilator and Yosys are not affected. In
    `make logic-training` the lock came up to 0.5 us apart and 9 codes apart
    on commits 0c3b04a and 3841e1d in seven of nine cases, with the same
    end in all nine. A coding that passes the candidates (3841e1d's) needs
    its own flow run (entry 20). Fix (commit 6d92f13): a function of the
    carry alone gives the candidate's slot, and one `always_comb` process
    reads the three whole parts from the candidates, so Icarus wakes on
    them. `make logic-training` then printed the lines of commit 3841e1d in
    all nine cases, and the Verilator side by side of commits 0c3b04a and
    6d92f13 (run V8, `make cdr-compare CDR_BASE=0c3b04a`) gave fine,
    integral and lock equal at every word of 4 x 200,000. The Verilator side by
    side of commits 0c3b04a and a620faf (run V7) and of 3841e1d and a620faf
    (run V5) gave fine, integral and lock equal at every word of
    4 x 200,000.

## Logic flow

The logic goes through the kit's stock OpenROAD flow by `flow/flow.py`
(`make flow`, and the command bench `flow`). Its settings are in
`flow/config.mk` and its constraints in `flow/hemmer_tap_logic.sdc`.
`flow/corner_report.tcl` writes each corner's slack, the count of
unclocked register pins and the design area after the flow's final report, and
`python3 flow/flow.py --picture doc/logic_routed.png` draws the last run's
layout. The runs named here are F1 to F18. F1 ran on the logic of commit
0093490 with the platform's adder cells. F2 ran with entries 1 to 3 below.
F3 was stopped after placement for synthesis trials. F4 ran on commit
0f2be91 with entries 4 to 7 at a core utilisation of 40 % and setup repair
on every failing endpoint. F5 is the command bench `flow` on commit 7a1cd13
(`signoff sim signoff/hemmer_tap.toml flow`). Every figure is from the
flow's routed layout with its extracted parasitics unless an entry says
otherwise. F1 and F2 were stopped before routing ended. F6 to F16 ran in
trial folders outside the bench on the logic of commit 257016f (entries 10
to 14), each a copy of `flow/config.mk` with its changes, on 2 or 3
threads: F6 with entries 10 and 11, F7 F6 with pin access again in
detailed routing, F8 F6 with the clock tree's repair of entry 13, F9 F8 on
one thread, F10 F8 with one access point a pin, F11 F10 with the antenna
margin, F12 F11 with the repair after global routing, F13 F12 with the
antenna repair after routing, F14 F11 with two access points a pin, F15
and F16 F8 with the antenna margin (F15 also with the repair after
routing). F6 to F9 took the short preset's tap 2 at 5, before the merge
of commit 3b13e12; F10 to F16 took the merged logic. F17 is the command bench `flow` on commit 9606f60 with
F8's settings; F18 is F10's settings on the same logic in a trial folder
(3 threads), which `flow/config.mk` keeps (entry 15). F20 to F24 are
the command bench `flow` (`signoff sim`, two threads) on the commits of
entries 17 to 20 (9e88158, fda0808, a620faf, 3841e1d and 0c3b04a), with the
settings of F18.

F18 routed the logic with no violation. It gave a setup slack of -0.32 ns
and a hold slack of +0.27 ns at the slow corner, and +0.90 ns and +0.10 ns
at the fast corner, with no unclocked register pin; five nets break the
antenna rules (entry 14). The block is 305.6 um square with 53,650 um^2 of
cells (5,825 cells without fill and tap cells, 61 % of the core). The run
took 10.8 minutes and 22.1 CPU-minutes on three threads. The figures of the
clean-clone CI run are in the review table's section on runs.

The runs F30 to F39 are on the antenna repair and the flow's time, all on
the logic of commit 9166e5e and the AMD EPYC of this project's runs (8
cores, shared with other runs at a load of about 5 to 17 throughout, which
raises every CPU time, so that only figures of one run or of the same work
are compared). F30 is a trial folder with the settings of commit 9166e5e (2
threads). F31 is F30's results to global routing, routed again with the
repair after routing (entry 23). F32 is the command bench `flow` on commit
14a8954 and F39 the same on commit c40e98a. F33 is the flow's `make lvs` on
F31's layout. F34 is every step of F30 to the clock tree on one thread. F35
and F36 repair F30's routed database outside the flow, with and without pin
access worked out again. F37 is global routing of F30's clock-tree database
without pin access, for its antenna check. F38 times the flow's stage
reports on F30's clock-tree database and runs the final report step of
F31's layout again with the settings of commit c40e98a. Every figure is
from the flow's routed layout and its extracted parasitics unless an entry
says otherwise.

F39 routed the logic with no violation and no net over the antenna rules.
It gave a setup slack of -0.336 ns and a hold slack of +0.265 ns at the
slow corner, and +0.901 ns and +0.096 ns at the fast corner, with no
unclocked register pin. The block holds 53,663 um^2 of cells (5,830 cells
without fill and tap cells, among them five diodes from the repair after
global routing and five from the repair after detailed routing). The run
took 17.4 minutes and 27.8 CPU-minutes on two threads (entry 27).

The constraints were chosen as follows. ck2 (4 ns) and ck4 (8 ns) are
clocks on their ports in one group, so that the deserialiser's half-cycle
and full-cycle paths between them are timed. ck4 carries a source latency
of 0.17 to 0.29 ns, the divider's delay from ck2 at fast and slow (clock
block notes, divider table). refclk (8 ns) is a third clock, asynchronous to
the ck2 and ck4 group. Its two crossings, cm_fast and the tick toggle, are
levels that two-flop synchronisers on ck4 take. ck2 and ck4 are not
asynchronous to each other. A setup uncertainty of 0.10 ns and a hold
uncertainty of 0.05 ns stand for the ring's jitter and edge placement, and a
derate of 0.95 early and 1.05 late applies to every cell and net. The ports'
budgets count from the clock's edge at the port, since the analog
deserialiser and the host see the clocks there and not behind the logic's
clock tree. The analog deserialiser changes d8 and e8 0.27 to 0.44 ns after
ck2 falls (slicer block notes, deserialiser table, with the divider's
delay), so they have 0.0 to 0.8 ns. The host's inputs arrive 0.3 to 2.0 ns
after ck4, and every output has 2.0 ns after ck4 (cm_fast after refclk).
cal_q and mode are asynchronous levels into synchronisers, bounded at one
word clock with no hold check. rst_n asserts at once and is released
through a synchroniser in each domain, so it has no timing. Inputs are
driven by a buf_4 and outputs load 20 fF. The slow corner is the kit's ss
view at 1.60 V and 100 C, which stands for the specification's 1.71 V and
125 C with 110 mV less supply. The fast corner is ff at 1.95 V and -40 C.

The slack figures were checked in three ways. `6_corners.rpt` names each
corner's worst setup and hold path with its slack, and the smaller of the
two corners' figures equals the flow's own `report_worst_slack` and metrics
(F4: setup -3.52069 ns at slow, hold 0.0775982 ns at fast). The same report
gives the worst slack of each pair of launch and capture clocks with the
count of endpoints timed. refclk to refclk has 44 endpoints at each corner
for setup and for hold, which are the reference domain's 22 data pins, its
21 reset and set pins and the cm_fast port (listed from F5's routed
database). With refclk's clock deleted from a floorplan of a synthesis
trial, check_setup gave 23 unclocked register pins, the 23 registers on the
reference. The bench fails when check_setup's count differs from a count of
register clock pins that no clock reaches.

The flow's `make lvs` is not run and not counted on. Run once on F31's
layout (F33, KLayout 0.30.8 with the kit's deck), it stops while it reads
the schematic netlist, before any comparison. The kit's CDL draws the tie
cell `conb_1` with two resistors whose value is the word `short`, and
KLayout's reader refuses them ("Can't find a value for a R, C or L device",
line 14,910 of the joined netlist). The flow's LVS therefore gives no
result for the logic, neither a match nor a mismatch.

1. **The phase loop missed the word clock at slow by 23 ns** (F1, -23.05 ns
   on the placed design, worst at fine). Cause: each vote count was a
   running sum of sixteen increments, and the loop filter's four additions
   (integral, command, carried fraction, code) came one after another behind
   the votes. Fix: balanced counts, and the filter's three outcomes (up,
   down, hold) worked out from the registers alone in one sum each, with the
   votes choosing among them. The loop keeps one register from the word to
   fine. On commit 0f2be91 Yosys (`equiv_make`, `equiv_simple`,
   `equiv_induct`) proves 286 of the 287 signals of `cdr` equal to commit
   0093490's, and entry 4 covers the last one.
2. **The PRBS checker's error count was sixteen adders deep** (F1). Fix:
   the same balanced count. Yosys proves it equal on all 214 signals.
3. **Adders came out as ripple chains** (F1). With the platform's adder
   cells the counts became chains of half and full adders. Fix: no adder
   cell map, arithmetic kept as prefix trees that the placer may swap
   (`SWAP_ARITH_OPERATORS`, `OPENROAD_HIERARCHICAL`), and Yosys's own abc
   pass skipped (`SYNTH_ARGS = -noabc`). F2 then stood at -5.05 ns after the
   clock tree and -5.21 ns after global routing, worst at the lock flag.
   Smaller adders and compares still leave the flow's abc as chains of
   majority cells (F4's and F5's worst paths).
4. **The lock rule was the worst path** (F2, -5.05 ns at lock). Cause: the
   rule summed each word's votes into the window totals and then compared
   one total against three times the other. Fix: each condition splits into
   the new word's share (a weighted sum over the sixteen positions) and what
   the seven older words need of it, worked out from registers. The two
   rules are equal wherever the window totals equal the sum of their history
   with at most sixteen votes a word, which reset, the clear and every
   update keep. A Yosys SAT proof shows the weighted sums equal to the vote
   counts they stand for, and a check of the two rules' arithmetic over all
   985,473 reachable cases of older totals and new votes found no
   difference.
5. **The deserialiser's earlier half missed its half cycle** (F2, -0.75 ns
   at slow). Cause: an enable worked out on ck2's falling edge had 2 ns to
   reach sixteen enable muxes. Fix: the earlier half is taken on every ck2
   rising edge and passed on at the falling edge, so it is held from 2 ns
   before to 2 ns after each ck4 rising edge. F4 gave +0.69 ns from ck2 to
   ck2 and +1.62 ns from ck2 to ck4 at slow. The first word after the word
   clock's reset now carries its earlier half where it carried zeros. An
   Icarus run of the two deserialisers side by side over 1,004 words found
   that word the only difference. On commit 0f2be91 the logic bench gave 0
   failures in 291 cases with its one listed miss, and the reset test 0
   unknown bits.
6. **The tap search's compare missed by 1.65 ns** (F2). Cause: a word's
   errors were added to the code's count and the sum compared with the
   fewest so far. Fix: the word's errors are compared with the room left
   below the fewest, worked out from registers. Yosys proves the two equal
   for the checker's range of at most sixteen errors a word.
7. **Twelve metal spacing faults stayed after detailed routing** (F2, met3,
   VDD against pins on the right edge, through sixteen iterations). Cause:
   with a 1 um core margin the pins sat beside the core's power. Fix: a
   4 um core margin. F4 and F5 routed with no violation.
8. **The flow takes over three times its 20 CPU-minutes** (F4 69.2, F5
   73.0). In F4 detailed routing took 39.4, global routing with its timing
   repair 16.7 and the clock tree with its repair 6.3 CPU-minutes. F5 repaired
   setup on the worst tenth of the failing endpoints on a core at 30 %
   utilisation, and its detailed routing took 42.5 and global routing 18.6.
   Not fixed.
9. **Setup at the slow corner is still missed** (F5 -3.39 ns, F4 -3.52 ns).
   F4's failing endpoints are the lock detector (-3.52 ns), the loop's fine,
   integral and fraction (-3.16, -3.11, -2.85), the window totals (-2.27),
   the checker's count (-1.77), the tap search (-0.86) and the vote
   histories (-0.61). Cause: the votes, their sums and the loop filter take
   about 10.8 ns at the slow corner from the word register's clock to fine,
   inside one word clock by design, since the loop's latency sets its
   dither. The three attempts are entries 1 to 3 (F2, -5.21 ns), entries 4
   to 6 (F4, -3.52 ns) and entry 8's repair settings (F5, -3.39 ns). Not
   fixed: a further register in the loop or in the lock detector changes the
   logic's behaviour.
10. **The phase loop still took 10.8 ns at slow** (F5, entry 9). Fix
    (commit 257016f): the phase detector's transitions and early votes are
    registered beside the word, from the deserialiser register's own inputs,
    so that the path to fine starts at those registers and the loop keeps
    its one register from the word to fine; the sign of the word's votes
    comes from thermometer sums of AND-OR terms in place of adders; each of
    the filter's three outcomes is one carry-save sum. In the status and
    search paths: the lock detector judges each word one word later from
    registered vote counts, so the flag rises and falls one word later (the
    lock test allows the extra word); the PRBS checker keeps its history's
    all-zero tails in registers; the band search compares its two counts as
    one sum. Checks of this logic: the old and new `cdr`
    side by side in Verilator over 200,000 words at each of four seeds
    (random and patterned words, gains, holds, seeds and host writes drawn
    at random) gave fine and integral equal at every word and the new lock
    flag equal to the old one a word later, the integral reaching both its
    ends in three of the four runs; Yosys proves the PRBS checker equal to
    the old one on its 214 signals; the band search's new compare equals
    the old one wherever the search reaches it, since the count before is
    stored only while it lies under the target (Yosys's induction leaves
    that one signal unproven, the fact not being inductive by itself); on
    its merge with commit d0bd0cd (030b8f6) the logic bench gave 0
    failures in 291 cases with its one listed miss, and the reset test 0
    unknown bits. The lane bench at tt on the extracted
    filter (run L4, `signoff sim`, this logic merged with commit d0bd0cd)
    gave 0 errors in 144 bits, lock after 147 bits (131 in run L1, the
    detector now a word later), an eye of 140.3 mVppd and 0.876 UI, a
    dither of 0.036 UIpp, 13.3 pJ/bit and 10.9 % between model and
    transistors, in 17.3 CPU-minutes.
11. **Four- and five-input and OR cells set the slow corner's paths.**
    Cause: at the ss view the kit's OR2 to OR4, NOR4, MAJ3, XOR3, XNOR3,
    MUX4, A2111O, O2111A and O41A cells take 0.58 to 1.65 ns at 0.2 ns slew
    and 5 fF, against 0.10 to 0.40 ns for the inverting two- and
    three-input gates (read from the kit's ss and tt Liberty). Fix: those
    families are kept out of synthesis (`DONT_USE_CELLS`). With the adders
    gone from the RTL's critical paths, the placer's arithmetic swaps and
    the hierarchical netlist are off, and the core is at 50 % utilisation
    and 0.65 placement density (30 % and 0.60 in F5). These settings came
    from trial runs to the clock tree on the way to commit 257016f, which
    reached +0.05 to +0.11 ns of estimated slack there.
12. **Pin access cost the flow half its time.** Run F6 (entries 10 and 11,
    the clock tree's repair as in F5, a trial folder outside the bench, 3
    threads) took 31.8 CPU-minutes: pin access 6.9 CPU-minutes in global
    routing and detailed routing 18.3 in four iterations of 3.8 to 5.5
    each. F7, the same with detailed routing working out its own pin access
    again as the flow does by default, took 39.4. A profile of pin access
    (`perf`, one thread) spends most of its time allocating and freeing
    memory in the design-rule checker it sets up for each access pattern.
    Fix: detailed routing reuses the pin access of global routing
    (`-no_pin_access`), and global routing leaves met1 to the cells' pins
    (met1 shorts were most of the faults at the router's first iteration).
13. **Setup at slow: the read port, then the loop.** F6 missed by 0.25 ns
    on the host's read path, from `host_addr` through the register mux to
    `host_rdata`, which its clock tree's repair (the worst tenth of the
    failing endpoints, 0.05 ns margin) had left. F8 repairs every failing
    endpoint towards 0.4 ns at the clock tree and gave +0.117 ns at slow
    after routing, on the loop's path from `phase.transition` to
    `phase.integral`, with 0 violations, in 34.2 CPU-minutes; F9, F8's
    settings on one thread, gave the same figures to the last digit in
    33.3. F10 to F14 ran on the merged logic (entry 15). One access point a
    pin at least in place of three (F10) took pin access to 1.9 CPU-minutes
    and each routing iteration to 1.7 to 4.8, 22.1 CPU-minutes in all, and
    left -0.32 ns at slow on the loop's path to `phase.fine`; two a pin
    (F14) gave -0.32 ns in 28.0. F11, F10 with the
    antenna repair after global routing at a 30 % margin on the ratios,
    gave -0.38 ns in 22.9. The repair after global routing on F11's
    settings (F12) read -1.14 ns on global routing's wires, stopped at
    -0.57, and gave -0.22 ns after routing in 31.8 CPU-minutes, 8.9 more
    than F11. F8's settings were kept at first, since the slack is a row
    of the specification and the flow's time is not; entry 15 takes them
    back.
14. **Four nets break the antenna rules after routing** (F8: 4 nets, 5
    pins, each over the side-area ratio, all long nets to ports' buffers).
    Cause: the repair of antennas after detailed routing is skipped. Two
    trial runs before F6 that kept it with the routing's pin access skipped
    stopped in the router's guide processing (an abort in `coverPins`)
    once the repair had added diodes, which had no access worked out. F13,
    F12 with the repair kept and detailed routing working out its own pin
    access (one point a pin), cleared every antenna in 40.4 CPU-minutes at
    -0.22 ns. F15 and F16, F8 with the repair after global routing at a
    30 % margin on the ratios, added 19 diodes after pin access, and the
    router stood at 26 violations from its sixth iteration on; both were
    stopped. Not fixed: the count is printed by the flow bench
    (`antenna_nets`) and stands in the pending list. Entry 30 repairs them.
15. **F8's slack did not stand on the merged logic** (F17, the bench on
    commit 9606f60: -0.34 ns at slow on the loop's path to `phase.fine`, 0
    violations, 46.9 CPU-minutes with nine routing iterations). Cause: the
    merge of the short preset's tap 2 = 7 (commit 3b13e12) changed the
    netlist by 15 cells, and the slack after routing moved by 0.46 ns with
    it (F8 +0.12 ns on the logic before; on the merged logic F10 and F14
    -0.32, F11 -0.38, F12 and F13 -0.22 ns), since the detailed router
    does not weigh timing; on the merged logic three access points a pin
    (F17, -0.34 ns) and one (F10, -0.32 ns) come out alike. With the slack
    missed either way the cheaper settings are kept: F18, F10's settings
    run again, gave F10's figures to the last digit in 22.1 CPU-minutes.
    Not fixed; the loop's path from the registered votes to fine takes
    about 8.0 ns at the slow view (F10's report: a dfrtp's clock to output
    0.91 ns, the votes' thermometer sums to their sign about 4.3, the
    choice among the three outcomes and its fan-out to 42 state bits about
    2.7), and a register on it changes the loop's latency and so its dither
    (design review R21). The three attempts on
    this row are entries 1 to 3 (F2, -5.21 ns), entries 4 to 9 (F5, -3.39)
    and entries 10 to 13 (F8 +0.12 on the earlier logic, F17 -0.34, F18
    -0.32). The flow's time stays over its 20 CPU-minutes: F5 73.0, F6
    31.8, F18 22.1.
16. **The planted logic fault stopped applying.** The clean-clone CI run
    of commit f108e9b ended SIGNOFF FAIL: the patch of `logic_vote_swap`
    still named the phase loop's decision of commit 0093490, which entries
    1 and 10 rewrote, so it could not be applied. Fix: the patch swaps the
    decision's up and down in the new `cdr` (`word_negative` drives up).
    On a copy with it the logic bench gave 12 failures of 291 cases (the
    four trainings and the eight lock holds) besides its listed miss, as
    the patch's header says.
17. **The integral's late step put its own sum before the outcomes** (F20,
    commit 9e88158, -1.307 ns at slow). Change: the integral takes each
    word's step one word late from a register (`integral_step`, the signed
    step of the last word), so the word's sign chooses only among the three
    outcomes of fine and its residue (21 bits in place of 42), and the
    integral is updated from registers alone. The proportional branch keeps
    its one register from the word to fine. Cause: the outcomes waited for
    the integral's own sum with the late step and for its saturation test,
    and a one-x cell drove a routed wire of 59 fF (1.65 ns). The worst path
    ran from `phase.integral_step[6]` to `phase.fine[0]`. An OpenSTA run on
    F20's routed database with its parasitics (slow view, 5 % derate) gave
    +0.03 ns from the vote bits to fine, -1.31 from the late step, -0.91
    from the integral to itself and -0.53 on the host's read path.
18. **Saturation found a word ahead** (F21, commit fda0808, -0.259 ns at
    slow). Change: two registers (`integral_high`, `integral_low`) say a word
    ahead whether the late step saturates the integral, from a carry-save
    sum of the integral, the late step and the gain, so no outcome waits for
    the integral's own sum. The word's sign is the last choice among four
    outcomes (up, down, hold, and seed, host write or held loop) worked out
    from registers. The worst path ran from `phase.integral[8]` to
    `phase.fine[6]`, the carry through the whole part of the sum of four and
    the clip. The vote bits reached fine with +0.19 ns (OpenSTA as in entry
    17).
19. **The whole part chosen by the fraction's carry** (F22, commit a620faf,
    +0.026 ns at slow). Change: each outcome adds the integral's fraction,
    the residue, the late step and the proportional step alone (a carry-save
    sum of four, 16 bits), and its carry of -4 to +5 chooses the fine code
    among the integral's whole part plus -4 to +5, each clipped to the DAC's
    range from the register. The row `setup_slow` is met. F22 routed with no
    violation, hold +0.196 ns at slow and +0.078 ns at fast, setup +0.921 ns
    at fast, no unclocked register pin of 752, three nets over the antenna
    rules, 6,120 cells (56,299 um^2, 62 % of the core), 26.3 CPU-minutes.
    The worst path runs from `phase.integral[0]` to `phase.fine[3]` (a
    dfrtp's clock to output 0.95 ns, the sum of four and the carry's choice
    5.8 ns, the choice of the outcome 0.9 ns). The following table gives the
    worst slack of each group of paths at slow, from OpenSTA on F22's routed
    database as in entry 17.

    | paths | slack (ns) |
    |---|---|
    | integral registers to fine | +0.026 |
    | late step to fine | +0.106 |
    | vote bits to fine | +0.150 |
    | residue to fine | +0.150 |
    | vote bits to the residue | +0.387 |
    | any register to the integral | +0.446 |
    | host address to read data (port to port) | +0.253 |
    | registers to output ports | +0.367 |
    | input ports to registers (`d8` to the deserialiser) | +0.443 |

    The vote bits take 4.35 ns from the register's output to the word's
    sign and 2.2 ns more to fine.
20. **A recoding for Icarus moved the slack by 0.9 ns** (F23, commit
    3841e1d, -0.869 ns at slow). Cause: the recoding of Logic entry 10 gave
    Yosys another netlist (5,152 cells after synthesis against 5,274), and
    after routing the path from `phase.integral[12]` to `phase.fine[7]`
    took 8.4 ns, with a dfrtp_1 driving 80 fF (1.47 ns) and one-x NAND and
    NOR gates on wires of 50 fF. Fix (commit 0c3b04a): the code of a620faf
    with the whole-part choice reading its candidates itself. Yosys's
    netlist of it, through the flow's own synthesis, equals F22's in every
    cell and net, the source paths in its attributes aside (the synthesis
    ran from another folder). The flow gives the same figures for the same
    netlist (entry 15, F18 against F10), so F22's routed figures stand for
    commit 0c3b04a. F24, the command bench on commit 0c3b04a, synthesised
    a netlist equal to F22's byte for byte.
21. **The room of +0.5 ns at slow is not reached** (F20 to F23). Cause: the
    flow repairs setup to 0.4 ns past each failing endpoint at the clock
    tree and repairs nothing after global or detailed routing, so a path the
    repair touched ends near +0.4 ns before routing, and single routed wires
    on one-x cells then took 0.9 to 1.65 ns (F20 `a21oi_1` at 59 fF and
    `o22ai_1` at 50 fF, F21 `o21a_1` at 50 fF and `o21ai_0` at 20 fF). The
    flow's estimate at the clock tree was +0.27 ns for F21 and +0.36 ns for
    F22, before any routed wire. Paths outside the phase loop stand under
    +0.5 ns after routing in F22. The host's read path has +0.25 ns, and it
    runs from port to port in 3.78 ns. `d8` into the deserialiser's half
    cycle has +0.44 ns. F22 and F23 hold the same loop, and their routed
    slack differs by 0.9 ns. Not fixed: the logic alone does not reach the
    room. A flow setting is needed (a setup repair after global or detailed
    routing, or a larger repair margin), which this branch leaves to the
    flow's owner, since `flow/config.mk` is changing for the antenna rules.
22. **Checks of the loop with the late integral.** The Verilator side by
    side of the old loop (commit 9166e5e) and the new (commit 3841e1d) ran
    over four seeds of 200,000 words each (`make cdr-compare`, run V6, with
    the same figures as run V4 on commit a620faf, which equals 0c3b04a at
    every word in run V7), with
    random, PRBS7, silent, alternating and drift words, and gains, holds,
    seed loads and host writes drawn at random. The new integral equals the
    old one a word earlier at every word except the 87 to 108 seed loads and
    170 to 209 host writes of each seed, where both take the written value
    at the same word. The two integrals therefore differ wherever the
    integral moves, by one step at most (245 to 255 LSB of the integral, a
    sixteenth of a fine LSB), for up to 4,095 words in a row during the
    drift words. Fine differs by 1 LSB, and by 2 LSB at a few words of drift,
    at 25 to 31 % of the words, for 28 to 92 words in a row at most. The
    residue carries the integral's step a word later, so its carries fall
    on other words. The lock flag is equal at every word. The integral
    reached both of its ends in all four runs. The logic bench on commit
    0c3b04a (`signoff sim`) gave 0 failures in 291 cases with its one
    listed miss and 0 unknown bits in the reset test, and `make logic-lint`
    and `make logic-units` passed. The planted fault `logic_vote_swap`
    still applies to the new `cdr` and swaps the same decision. On a copy
    of commit 0c3b04a with it, the logic bench gave 12 failures of 291 (the
    four trainings and the eight lock holds) besides its listed miss, as
    the patch's header says.

    `make logic-training` (Icarus, a behavioural ring and line) ended alike
    on commits 3841e1d and 0c3b04a (Logic, entry 10) as follows. The typical case, the far end at -300 ppm, the
    slow and fast rings, the range at the top code and the reference
    outside its trim reached ready with 0 errors in 10,000 bits. The case
    with no clean code reached ready with `tap_fail` set and 272 errors.
    The ring short of 500 MHz ended with `fll_timeout` and no lock, and the
    silent line with `no_signal` and no lock.

    The model was trained on the blocks bench's folders of run B3 (commit
    9166e5e) at each corner, on both channels at ±300 ppm, 10^6 bits, seed
    1, with the link model built from the old logic (run M4, commit 9166e5e)
    and from the new (run M6, commit a620faf). The following table gives the dither, the training time and
    the errors of each run. The gains are kept (one LSB proportional, 1/128
    LSB a word integral), since the proportional branch keeps its latency.

    | corner | channel | ppm | dither before (UIpp) | dither after (UIpp) | training before (us) | training after (us) | errors before | errors after |
    |---|---|---|---|---|---|---|---|---|
    | tt | long | +300 | 0.0855 | 0.0862 | 157.7 | 157.7 | 0 | 0 |
    | tt | long | −300 | 0.0870 | 0.0870 | 157.8 | 157.8 | 0 | 0 |
    | tt | short | +300 | 0.0880 | 0.0879 | 157.7 | 157.7 | 0 | 0 |
    | tt | short | −300 | 0.0821 | 0.0808 | 157.8 | 157.8 | 0 | 0 |
    | slow | long | +300 | 0.0817 | 0.0817 | 162.9 | 162.9 | 0 | 0 |
    | slow | long | −300 | 0.0890 | 0.0813 | 162.9 | 162.9 | 0 | 0 |
    | slow | short | +300 | 0.0873 | 0.0761 | 162.9 | 162.9 | 0 | 0 |
    | slow | short | −300 | 0.0838 | 0.0817 | 162.9 | 162.9 | 0 | 0 |
    | fast | long | +300 | 0.0778 | 0.0784 | 151.6 | 151.6 | 0 | 0 |
    | fast | long | −300 | 0.0882 | 0.0910 | 151.6 | 151.6 | 0 | 0 |
    | fast | short | +300 | 0.1005 | 0.1003 | 151.6 | 151.6 | 0 | 0 |
    | fast | short | −300 | 0.1023 | 0.1022 | 151.6 | 151.6 | 0 | 0 |

    The dither moved by -0.011 to +0.003 UIpp a run, and its largest value
    over the twelve runs went from 0.1023 to 0.1022 UIpp. The training
    times agree within 0.001 us, and no run had an error.

    The drift run (`make drift`, run H3, the link model of commit a620faf)
    held 12 of 12 runs, with 187 to 238 codes of spare and no error, as run
    H1 did. The tool took the model's other parameters from the newest
    folders under `build/signoff`, which were run L5's lane folders and not
    the copies of run B3's. Two further runs used H3's ring tables with the
    same tool's functions. Run H2 put the old logic (commit 9166e5e) on
    H3's folders, and run H4 put the old and the new logic on B3's folders.
    Each held 12 of 12, and the spare of every run equals the new logic's
    to the code. The trained and final fine codes differ by one code at
    most.

    The transistor lane over the long channel with the logic's loop in
    d_cosim and the extracted filter (run L5, `signoff sim`, commit a620faf)
    gave 0 errors in 144 bits at each corner. The following table gives its
    lock, dither and eye beside the earlier lock of 147, 147 and 146 bits.

    | corner | bits to lock | dither (UIpp) | eye (mVppd, UI) | energy (pJ/bit) | CPU (s) |
    |---|---|---|---|---|---|
    | tt | 147 | 0.036 | 140.3, 0.876 | 13.3 | 1,389 |
    | slow | 147 | 0.024 | 109.0, 0.815 | 10.8 | 1,379 |
    | fast | 146 | 0.045 | 161.6, 0.835 | 16.2 | 1,736 |
23. **Five nets broke the antenna rules after routing** (F30, one gate pin
    each, at 421 to 847 against met3's side-area ratio of 400). They are
    net57, net71, net112 and net1217, three of whose pins are inputs of the
    ports' output buffers, and net30 from an input port's buffer. Cause:
    each gate hangs on a long piece of met3 that the detailed router joins
    to its driver only through met4, so that the piece carries no diffusion
    while it is etched. An input of 0.213 um^2, as the ports' buffers have,
    allows about 53 um of met3, and net57's piece is about 113 um. Global
    routing's check sees other wires. Its repair gave four of the five nets
    a jumper (a hop to met4 by the gate), which the detailed router did not
    keep, and it did not mark net1217 at all. In F37, global routing before
    pin access, where a repair with diodes that the router sees would run,
    joins net57's and net1217's gates to their drivers on met3, so that no
    margin on its ratios would have marked them. The cheaper ways were
    weighed on these figures and not run. A maximum wire length near 50 um
    for the resizer would buffer most of the block's long nets and move the
    loop's timing. The ports' buffers already sit at their pins, and the
    long wires are on the core's side of them. Jumpers and diodes chosen
    from global routing's wires, before or after pin access, miss the nets
    that the router closes through a higher layer. Fix (commit 14a8954): the
    flow's own repair after detailed routing, which checks the router's
    wires, adds a diode by each failing gate and routes again, at most
    twice, with pin access worked out again for the diodes (entry 24). F31
    added five diodes and left 0 antenna nets and 0 violations. Its setup
    slack at slow is -0.336 ns against F30's -0.323 ns, since the second
    routing moved the wire of `_6264_` on the loop's path to `phase.fine`
    (22.0 to 22.3 fF, 8 ps more in its a21oi), while hold and the fast
    corner moved by 0.2 ps at most.
24. **The repair's diodes stopped the router** (F36). Cause: detailed
    routing reuses the pin access of global routing, which holds no access
    for cells added after it. The second routing aborted in its table of pin
    access, both in a session of its own and in the same session as the
    first routing. Fix: the hook before detailed routing
    (`flow/detail_route.tcl`) works out pin access again once the repair has
    added diodes. It is worked out for every cell, not for the new ones
    alone. In F35 pin access took 104 CPU-s and the second routing 99 (2
    threads), and the router working out its own pin access, in the same
    session as a first routing too, made the same full pass over the 240
    unique instances.
25. **The clock tree step spent a third of its CPU time in the kernel**
    (F30: 181.8 CPU-s, 62.8 of them system time, on two threads). Fix
    (commit 14a8954): the step runs on one thread (`flow/clock_tree.tcl`).
    F34, every step to the clock tree on one thread, wrote databases equal
    byte for byte to F30's, its clock tree step in 139.6 CPU-s.
26. **The flow's stage reports cost CPU time that no figure uses** (F38, the
    stage report's commands took 7.0 s on the clock tree's database, 6.1 s
    of it the power reports at the two corners, and the flow makes that
    report at seven steps). Fix (commit c40e98a): the stage reports and the
    IR drop analysis are skipped, and the corner report prints the design
    area that `flow.py` reads. The final report step of F31's layout then
    took 18.6 CPU-s, against 45.6 in F32.
27. **The repair costs CPU time that entries 25 and 26 only partly bring
    back** (F30, F32, F39). F39 took 27.8 CPU-minutes and 17.4 minutes on
    two threads, F32 30.0 and 20.0, F30 21.8 and 13.4. The machine's load
    raised every time. F39's first detailed routing, which starts from a
    database equal to F30's to the last byte and does the same work, took
    13.0 CPU-minutes against 11.1, 17 % more. In F39 the repair after
    routing took 4.7 CPU-minutes (pin access 2.5, the second routing 2.3).
    The clock tree step took 1.9 against F30's 3.0, and the steps whose
    stage reports are skipped (floorplan, resizer, detailed placement and
    final report) 0.9 against 1.7. With every F39 time divided by the first
    routing's 1.17, F39 takes 23.8 CPU-minutes at F30's load, 2.1 (9 %) more
    than F30. The repair costs about 4.1, and entries 25 and 26 bring back
    about 2.0. Not fixed: the flow stays over its 20 CPU-minutes, and by the
    same 9 % its 21.1 to 23.9 in the clean-clone CI runs on the Xeon would
    become about 23 to 26 (an estimate, not a run).

28. **The routed wires took back the clock tree's margin** (F40 to F50).
    On the merged logic, the loop of commit 3841e1d with entries 23 to 27's
    antenna repair, the bench's settings gave -0.868 ns at slow (F42), and
    on commit 0c3b04a's loop the same flow without the repair had given
    +0.026 ns (F24). The worst paths ran through one-x cells that drive a
    routed wire of 30 to 40 fF at slews of 0.74 to 1.0 ns, each such stage
    0.7 to 0.9 ns at slow, and the clock tree's estimate had been +0.52 to
    +0.58 ns. Tries, each a trial folder on two threads (F40 to F49) on a
    machine shared with other runs: a repair margin of 0.7 and 1.0 ns at the
    clock tree (F40, F41, logic of 3841e1d) gave -0.64 and -0.63 ns; a slew
    limit of 0.5 ns in the constraints (F43, 3841e1d) -0.15 ns; that limit
    with the repair after global routing (F44, 0c3b04a) +0.19 ns; the same
    with a margin of 0.7 ns (F47) +0.18 ns. A limit of 0.35 ns stopped in
    global placement (F45), and 0.4 ns with the repair after global routing
    stopped on global routing's congestion (F46). F48 and F49 (0.45 ns, and
    a margin of 1.0 ns) were stopped unfinished to free the machine. Fix:
    the slew limit of 0.5 ns and the repair after global routing (commit
    1e1bf13's settings); F50, the bench on commit 6d92f13, gave +0.146 ns
    at slow, hold +0.327 / +0.090 ns at slow / fast, setup +0.951 ns at
    fast, no routing violation, no antenna net, no unclocked register pin
    of 752, 6,862 cells at 72 % of the core (64,810 um^2 of cells, from
    53,663; the limit adds buffers) and 21.7 CPU-minutes on a loaded
    machine. The row `setup_slow` is met; the +0.5 ns of room is not
    (pending, `flow_setup_room`), since the routed slack moves by tenths of
    a nanosecond with any change of the netlist and nothing repairs after
    detailed routing.

29. **The word's sign still passed about 2 ns of choice, and the fraction's
    sum set a second path beside it** (the clean-clone CI run of commit
    1e1bf13: `phase.transition[14]` to `phase.fine[1]`, +0.146 ns at slow,
    the sign at 7.17 ns and fine's input at 9.15 ns). Causes: the sign was
    ANDed with the run and line flags into four one-hot choices, and
    synthesis merged them with the outcomes, so the sign passed four to
    five gates after the vote sum. The integral's late step was still
    summed into fine's outcomes in the word, and synthesis mapped the vote
    sum together with all that followed it, so its depth moved with every
    change of the loop (its path at the netlist before placement, with no
    wires, from +0.49 to +1.31 ns of slack over five variants). Fixes, in
    turn (logic of commits bfacf14, faafa09 and ded293b, equal in function):
    - The integral register holds the integral that the word's fine code
      uses. Its two outcomes, its sum with the integral gain either way
      and saturated, are worked out from the registers, and the seed, host
      write and hold are folded into one next state for each sign before the
      sign arrives. The sign chooses among the three states through two
      multiplexers in a module kept whole through synthesis
      (`logic/sign_choice.sv`). The late bits are registered whole, in place
      of the transitions, one gate less after the register.
    - The proportional step is a whole number of 1024ths, so the fraction's
      low ten bits add alone. Each outcome's top bits are added for both
      carries out of them and chosen by that carry (carry select).
    - The vote sum is a module of its own kept whole through synthesis
      (`logic/vote_sign.sv`), so it maps alone. Its paths before placement
      went from +0.49 to +0.63 ns of slack to +1.78 to +1.97 ns.

    Fine and the fraction carry equal those of the loop of commit 4e48837
    at every word (runs V9 and V12, `make cdr-compare`, 4 seeds of 200,000
    words with 87 to 108 seed loads and 170 to 209 host writes a seed), and
    so does the lock flag. The integral reads a word ahead of the old
    register. It differs from the old register's next word only at the 278
    to 310 words of seed loads and host writes a seed, which the old loop
    took into its register a word before its late step. `make
    logic-training` printed the same 71 lines on the first change and on the
    merged loop as on commit 4e48837 (runs V11 and V14). The logic bench gave 0 failures in 291 cases
    with the one listed miss, and the reset test 0 unknown outputs (runs V10
    and V13), and the fault `logic_vote_swap`, made again on the sign's
    choice, still gives 12 failures.

    Flow runs, each a trial folder on two threads on the AMD EPYC, with two
    runs at a time: the first change on the flow of commit 4e48837 (F51)
    gave +0.471 ns at slow, its worst path now the deserialiser's port path
    from `d8` to `taken_d`, 2 ns from ck2's fall with 0.8 ns of it outside,
    through an input buffer that the resizer had chosen, a clock delay cell
    of 0.53 ns. The host's read path, from `host_addr` to `host_rdata`
    without a clock and with 2.0 ns outside at each end, gave +0.516 and the
    loop's register paths +0.59. A buf_4 on every port (F52) took the port
    path to +0.622, and the worst was then the host's read at +0.471, the
    loop at +0.63. A repair margin of 0.6 ns as well (F53) gave +0.428, the
    read mux split on the address's top bits (F54) +0.415 with the loop
    worst, and the sign's four choices into a kept AND-OR in place of the
    two multiplexers (F55) +0.399, both on the fraction's sum; not kept. The
    carry select and the kept vote sum (F56) gave +0.486 on the host's read,
    the loop's register paths +0.63. The host's read multiplexer in a kept
    module of its own (F57) gave +0.255, a four-input decode gate left at
    two-x under a routed load; not kept. On F56's logic, the host port's
    address and read data pins side by side on the top edge (`flow/pins.tcl`,
    F58) gave +0.553 with the host's read worst and the loop at +0.73, and a
    repair margin of 0.5 ns in place of 0.4 (F59) +0.544, the loop at +0.77.
    Both together (F60) gave +0.617 ns at slow on the host's read, the
    worst register path +0.73 (the PRBS checker's error count), hold +0.321
    / +0.095 ns at slow / fast, setup +1.128 ns at fast, no routing
    violation, no antenna net, no unclocked register pin, 6,508 cells and
    60,603 um^2, in 18.6 CPU-minutes. Kept: the logic of commit ded293b with
    a buf_4 on every port, the host pins side by side and the margin of 0.5
    ns. The routed slack still moves by about 0.1 ns from run to run with
    the same settings (the host's read gave +0.47 to +0.53 ns over F51, F52,
    F54 and F56). The clean-clone CI run of commit b471eed gave F60's
    figures, and `flow_setup_room` left the pending list.

## Characterisation

The datasheet's runs are C1 (the blocks bench and the lane at tt, slow and
fast on commit 52f89bb, and the lane over the short channel, which failed),
C2 (the short lane on commit 6e05f1b), K1 (`make cross-corners`) and H1
(`make drift`), both on commit cd6c9fe. The lane bench runs over the short
channel at the short preset when `LANE_CHANNEL=short` is set (`make
lane-short`).

1. **The short lane's training refused its parameter folder** (C1, every
   corner: `link train` exited 1, "no whole filter's steps at codes 15, 16,
   4, gain select 0, and no taps' steps"). Cause: the folder held the
   filter's steps at the short preset alone, but the model's logic starts
   from the long preset's codes at reset and loads the short preset only
   when the synchronised mode pin reaches it, so the model needs the long
   preset's steps for those first words. Fix: the short lane runs the
   filter's steps at both presets (one more ngspice run a corner, commit
   6e05f1b).
2. **The drawn filter's tap spacing misses the row at four crossed
   corners** (K1, the filter's folded extraction: 622.0 ps at ss_cold,
   421.2 at ff_hot, 446.1 at ss_high and 564.4 at ff_low, against 450 to
   550; sf 474.1 and fs 456.3 ps inside it). On the schematic filter of
   commit 58c227f only ss_cold missed, at 614.0 ps (entry 21 of the input
   buffer and filter), with 450.9, 452.6 and 549.9 ps at the other three.
   The sections lag the ring where the passives are high and lead it where
   they are low, by 11 to 24 %, and the drawn sections' gap from tt to slow
   was already about 60 ps against 31 on the schematic (filter layout 7).
   Cause not traced; the likely part is the sections' drawn wiring, which
   is fixed metal while the ring's delay rides on its band MIMs and device
   load. Not fixed: the binding row holds at the check's three corners
   (472.6 / 539.5 / 521.2 ps, C1), and each crossed corner stands in the
   pending list.
3. **The crossed corners on the model** (run K2, `make cross-corners` on
   commit 1f73d4b, 228 ngspice runs in 157 minutes on a machine shared with
   other runs). The target now also makes at each crossed corner the block
   runs that a training folder needs and trains the model there, four
   trainings of 10^6 bits with the clock edges drawn. Every training ended
   within 151.6 to 162.9 us with 0 errors, and the long channel's margin
   at 1e-12 was 0.142 UI at ss_cold, 0.127 at ff_hot, 0.195 at ss_high,
   0.150 at ff_low, 0.192 at sf and 0.194 at fs (model estimates, 2 ps rms
   jitter). The 622 ps of spacing at ss_cold thus costs margin, not the
   link's training or its errors. The block checks repeated K1's 12
   failures. A first try of the model step at fs alone ran the same
   functions in 13 minutes and gave the same figures as K2's fs rows.
4. **The datasheet and the README said more than their runs** (the
   datasheet's sections 2, 4, 5.4, 5.8 and 9 and the README). The far end
   read "800 mVppd differential behind 50 ohm a side", an 800 mVppd source
   and so half the swing of the bench transmitter, which drives +-0.4 V a
   side open circuit behind 50 ohm, 800 mVppd into a matched 100 ohm
   (`benches/tx.py`). The boost was called the filter's, but `ctf_ac.sp`
   drives the input buffer through 50 ohm and reads the summer, so its
   figures are the buffer's and the filter's together. Section 9 said the
   slice met every binding figure and put the tap spacing at the crossed
   corners among the targets and budgets, though the specification holds
   the spacing at every corner and it misses the row at ss, 1.71 V, -40 C
   (622.0 ps) and ff, 1.71 V, 125 C (421.2 ps, K2). Cause: the words gave
   the source by its resistor rather than by its load, named the boost
   after the block under test rather than the deck's input, and took the
   binding figures from the three corners of the check alone. Fix: the
   words say what the decks drive and read, and section 9 gives the
   spacing as a binding row that fails. Run K3 (`python3
   tools/cross_corners.py ff_hot_high` on commit eb1ad7d, the present
   filter, 39 ngspice runs, four at once, in 8.3 minutes and 14.7
   CPU-minutes alone on an AMD EPYC of 8 cores) runs the crossing that K2
   leaves out, ff at 1.89 V and 125 C with low passives. The tap spacing
   is 430.1 ps, outside 450 to 550; the ring's top code runs at 982.1 MHz,
   over the divider's 900 MHz budget, and the divider starts there; the
   centre tap had not settled by the deck's 50 us. Every other block check
   passed (return loss 25.65 dB at code 6, boost -3.42 to 16.81 dB, slicer
   238.1 ps at 10 mV). The model trained in 151.6 us with 0 errors in 10^6
   bits after each of the four trainings, and its margin at 1e-12 was
   0.120 UI over the long channel and 0.306 UI over the short one, the
   worse of +-300 ppm (estimates, random data, clock edges drawn, 2 ps rms
   jitter). Not fixed: the three misses stand in the pending list beside
   ff_hot's.
