# Ring, cml_stage and bias: design notes

Every figure here is from the schematic (transistors with estimated wire
loads) in ngspice, with its deck and corner named. Corners: tt (1.80 V,
27 °C), slow (ss, 1.71 V, 125 °C, res and cap high), fast (ff, 1.89 V,
−40 °C, res and cap low). "tt at −40 °C / 125 °C" means the tt header with
only `.temp` changed. The ring runs used the clkbuf netlist as it stood in
the work tree during this work (its input load and supply current may move
as that block is refined).

## For the filter

What a delay section copies from `analog/cml_stage.spice`, and what it gets
from the ring through `vbn`, `vbp` and `band2..0`:

- Tail: 3 units of nfet_01v8 W 6 / L 0.5 on `vbn` (m=3). The ring's vbn
  diode is one such unit, so a section's tail is 3 x the diode current.
- Load: pfet_01v8_lvt W 8 / L 0.35 per side, gate on `vbp`, source on vdd,
  in triode.
- Caps per side: fixed MIM 10.4 x 10.4 um (223 fF), plus MIM 6.4, 4.4 and
  3.05 um squares (86, 41, 20.5 fF), each to vss through an NMOS switch
  (W 2, 2, 1 / L 0.15) that is on when its band bit is 0. The stage inverts
  band2..0 itself (one small inverter per bit).
- Load on each ring output besides the MIM: the next stage's pair
  (2 x W 5 / L 0.15), two clkbuf inputs, 10 fF of wire (estimate). In all the
  device, clkbuf and wire load is about 150 fF (fitted from the band table).
- Swing: the replica loop sets R_load so that I_tail x R_load = vdd/4
  (0.45 V at tt), the fully steered drop. The ring itself swings 0.54-0.57
  Vppd differential at tt, because its stages do not settle fully.
- Ranges at tt (benches/blocks/ring.sp, 16 codes): vbn 0.863-0.945 V, vbp
  0.418-0.709 V, tail 3 x (97-164 uA) = 290-490 uA. At lock (500 MHz, band
  4 fine 88): tail ≈ 3 x 128 uA ≈ 385 uA, vbp 0.570 V, vbn 0.904 V, ring
  swing 560 mVppd.
  Slow: vbp 0.30-0.45 V at bands 6-7 (lock in band 7, vbp ≈ 0.33 V).
  Fast: vbp 0.70-0.81 V at bands 0-1 (lock in band 0, vbp ≈ 0.78 V).
- Load linearity (DC, tt, one load, Vsd 0 to 0.6 V): at vbp 0.55 V the load
  carries 62, 174, 269, 347, 409 uA at Vsd 0.05, 0.15, 0.25, 0.35, 0.45 V:
  the incremental resistance rises from 0.9 to 1.6 kohm over that range
  (a triode PMOS with 0.77 V of overdrive, beta ≈ 1.66 mA/V^2). In a
  differential section centred at 200 uA a side (Vsd ≈ 0.18 V), ±0.2 V a
  side (±0.4 V differential out) needs ±190 uA, and the pair of loads then
  expands by about +0.55 dB against the small-signal gain. So: the loads
  alone stay inside 1 dB at ±0.4 V differential, but only with the section's
  pair kept far from full steering; with the ring's tail (≈ 360 uA at lock)
  a section that copies the tail exactly would steer ±190 uA of ±192 uA:
  the section needs a larger tail (more units on vbn, with loads and caps
  scaled alike to keep R·C) or a smaller output swing. That choice is the
  filter's.

## Ring table (tt, benches/blocks/ring.sp, one transient per code)

| band | f at fine 0 (MHz) | f at fine 255 (MHz) | fine range | step to next band |
|---|---|---|---|---|
| 0 | 323.0 | 375.2 | 16.2 % | 10.1 % |
| 1 | 355.6 | 412.6 | 16.0 % | 10.1 % |
| 2 | 391.6 | 454.0 | 15.9 % | 9.9 % |
| 3 | 430.5 | 498.6 | 15.8 % | 10.1 % |
| 4 | 474.0 | 547.2 | 15.4 % | 9.9 % |
| 5 | 520.8 | 600.3 | 15.3 % | 10.1 % |
| 6 | 573.5 | 660.0 | 15.1 % | 10.1 % |
| 7 | 631.2 | 725.2 | 14.9 % | — |

Budget at tt: band 0/fine 0 ≤ 350 MHz: 323.0 (met); band 7/fine 255 ≥ 710:
725.2 (met, 2.1 % margin); band spacing ≤ 10.5 %: 10.1 % worst (met); fine
range ≥ 14 %: 14.9 % worst (met); fine LSB 500-650 ppm: 584 (band 7) to 635
(band 0) ppm as the mean step over 255 codes (met; the DNL between fine 15
and 16 is −0.26 LSB in current, from a DC run of the DAC).

500 MHz and its spare (fraction of the band's fine range left on the nearer
side, from log interpolation between fine 0 and 255):

| corner | band | f at fine 0 / 255 (MHz) | 500 MHz at | spare |
|---|---|---|---|---|
| tt | 4 | 474.0 / 547.2 | 37 % of range (fine ≈ 88) | 37 % |
| slow | 7 | 453.2 / 520.8 | 71 % | 29 % |
| fast | 0 | 466.9 / 541.8 | 46 % | 46 % |

All three meet ≥ 15 %. The thin ends: at slow, 500 MHz needs the top band
(band 7 tops out 4.2 % above 500 MHz); at fast, the bottom band (band 0
starts 6.6 % below 500 MHz). The corner spread of the ring is wider than
1/(R·C) alone: fast is +45 % and slow −28 % from tt, where R and C move
the frequency by about +30 % and −21 %; the rest is the MOS part of the
stage delay (the pair's switching and ~150 fF of device capacitance).

Check at the found code: band 4 fine 88 gives 500.2 MHz at tt; at slow,
band 7 fine 180 gives 504.6 MHz (power-up run, 20 ps steps), so the lock
code there is near fine 165: log interpolation between the band's ends is
off by ~1 % at the top of a band, where f(fine) bends most.

Current (tt): ring 1.39 mA (band 0/fine 0) to 2.34 mA (band 7/fine 255),
1.83 mA at lock (band 4 fine 88); bias 0.28 mA with all five outputs (of which 0.24
mA leave as the 20 uA outputs and ib_clk's 160 uA). Ring and bias at lock:
2.11 mA against the 3 mA target. The eight clkbufs drew 3.6-4.0 mA in these
runs (their own budget).

Phase error: eight crossings against k·T/8 after crossing 0: ≤ 0.7 ps
(schematic, no mismatch; the deck measures the ring's own symmetry only).

### Temperature drift at a fixed code (second review case)

Band 4, fine 88 (500.2 MHz at tt, 27 °C), typical process, 1.80 V:

| temperature | f (MHz) | from 27 °C |
|---|---|---|
| −40 °C | 535.5 | +7.1 % |
| 27 °C | 500.2 | 0 |
| 125 °C | 457.9 | −8.5 % |

The spare that holds drift after a one-time band choice is (fine range −
band spacing)/2 ≈ (15.4 − 10.0)/2 ≈ 2.7 % of frequency. The design holds
only about a third of this drift: **a miss**. Breakdown: the bias current
moves +2.4 % / −4.5 % over the same temperatures (the kit's res_high_po
body has +0.05 %/K; see the bias note below), which makes ±2-4 % of the
frequency drift; the ring itself at a fixed current drifts about +5 % /
−5 % (the MOS part of its delay). A fine range of 2 x 8.5 % + 10 % ≈ 27 %
would hold it, but an 8-bit DAC with an LSB ≤ 650 ppm reaches at most
16.6 %. What would fix it: a bias current with a positive temperature
coefficient of about +0.1 %/K (e.g. a PTAT part added to V), so that the
ring at a fixed code stays within ±2.5 %; or the logic re-running the band
step when the fine code reaches an end. Neither is done here.

### How many codes to measure

One run (30 ns after the kick, 2 ps steps) takes about 40 s of one core at
tt. For the model's table, 9 codes a band (fine 0, 32, 64, ... 224, 255) is
72 runs, ≈ 50 min of one core per corner. For choosing the lock code, 2
codes of the band that holds 500 MHz (fine 0 and 255) plus one check at the
interpolated code is enough: log interpolation between the ends put fine 88
at 500.2 MHz (tt), 0.03 % off. The band to measure is band 4 at tt, band 7
at slow, band 0 at fast.

### Start-up

From the `.ic` kick (stage 0's outputs 0.4 V apart) the ring runs at full
swing in every run above; the figures are taken from 10 ns on.

From power-up (ring.sp with kick=0: supplies ramped from 0 to vdd in 100
ns, no `.ic`, 2 us, 20 ps steps; no deliberate asymmetry in the netlist):

| corner | code | f after 1.98 us (MHz) | swing (mVppd) |
|---|---|---|---|
| tt | band 4 fine 88 | 500.7 | 560 |
| slow | band 7 fine 180 | 504.6 | 528 |
| fast | band 0 fine 118 | 501.9 | 578 |

The bias and the replica loop take about 1 us to settle from a 100 ns ramp
(at 700 ns vbp was still at 1.21 V on its way to 0.57 V, tt); the ring
starts as they do. A 700 ns power-up run was too short for that (it found
no five periods to measure); hence 2 us.

## Bias

`analog/bias.spice` forces V = vdd/4 across R, 22.5 kohm of res_high_po, by a
PMOS-input OTA driving the PMOS pass device, and PMOS L 2 copies source the
outputs. The third unit of the vdd/4 divider is 8.5 kohm of res_high_po and
18.4 kohm of res_xhigh_po, so that V rises with temperature as R does by the
kit's declared coefficients. benches/blocks/bias.sp ramps the supply from 0
to vdd in 2 us and runs 8 us with each output into a diode-connected NMOS.
The table gives its figures at the three corners.

| corner | ib_term, ib_inbuf, ib_ctf (uA) | ib_ring (uA) | ib_clk (uA) | supply (uA) | start |
|---|---|---|---|---|---|
| tt | 19.68 | 19.71 | 157.1 | 285.2 | 1 |
| slow | 16.01 | 18.22 | 127.7 | 235.6 | 1 |
| fast | 24.18 | 22.25 | 193.2 | 347.9 | 1 |

The spread of V/R (−19 %/+23 %) comes from vdd ±5 % and the kit's resistor
corner (res_high_po 325 → 370 / 280 ohm/sq). At tt with only the temperature
moved, ib_term is 20.14 uA at −40 °C and 18.78 uA at 125 °C.

The kit declares a body tc1 of −2.47e-3/K for res_xhigh_po against
+0.51e-3/K for res_high_po. In ngspice the xhigh_po body shows no temperature
coefficient, because its body is a voltage-dependent expression and the
model's tc1 is not applied to it. In simulation V/R therefore falls
0.045 %/K. Whether silicon follows the declared coefficient cannot be
settled here.

The OTA's tail is fed by its own xhigh_po resistor, so the loop has no
zero-current state. At power-up x is below V and the OTA pulls vpb down. The
bias starts from the supply ramp at every 5 °C from −40 to 125 °C at tt, slow
and fast, with ib_ring past 15 uA at 1.9 to 3.0 us.

The kit fits the res_xhigh_po body to its voltage with a curve whose
resistance falls to zero near 20 V across a W 1.41 / L 2.57 piece and is
negative beyond. While such a piece formed part of R, the circuit had false
operating points with node x above vdd or thousands of volts below it, and
the operating point settled on one at 6 of 34 temperatures at tt, 6 at slow
and 2 at fast. In the divider the supply alone sets the piece's voltage.
benches/blocks/bias_op.sp sweeps the operating point from −40 to 125 °C in
5 °C steps and now finds the live state at all 34 temperatures at each
corner, and at 1.71, 1.8 and 1.89 V with each process and its resistor
corner. Before the move it missed 2 to 10 of the 34 at each of those nine
supplies and processes.

Design failures met while building this block are in `doc/design-notes.md` (Ring cell, ring and bias).
