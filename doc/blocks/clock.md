# Clock buffers and divider: design notes

Files: `analog/clkbuf.spice`, `analog/div4.spice`, `benches/blocks/clkbuf.sp`,
`benches/blocks/clock_edges.sp`, `benches/blocks/div4.sp`.

Every figure below is from the schematic (transistors with estimated wire
loads) in ngspice, with the deck and corner named. Corners: tt (tt, 1.80 V,
27 °C), slow (ss, 1.71 V, 125 °C, res and cap high), fast (ff, 1.89 V, −40 °C,
res and cap low). Nothing here comes from a drawn layout.

## Ports

- `clkbuf in_p in_n ck ibias vdd vss`
- `div4 ck ck2 ck4 vdd vss`

## clkbuf

One buffer per ring crossing; only ck's rising edge is used (design review
R7). ck rises when in_p crosses above in_n.

- Stage 1, preamplifier: NMOS pair W 4 / L 0.3 on the ring's CML levels
  (common mode about vdd − 0.2 V), 160 µA tail, res_high_po loads of about
  5.3 kΩ (W 1 / L 19). Gain about 5; outputs xp/xn sit about 0.45 V below vdd,
  where stage 2 has headroom.
- Stage 2, symmetrical comparator: lvt NMOS pair W 4 / L 0.3 into two
  standard-Vt PMOS diodes W 6 / L 0.35; one diode's current is copied up into
  n2, the other's down through an NMOS mirror (W 2 / L 0.3), so n2 swings
  rail to rail and passes mid rail when the pair is balanced, i.e. at the
  crossing. 240 µA tail: n2 slews on it.
- Two inverters, skewed for the rising edge (inverter 1 NMOS-heavy, inverter
  2 PMOS 2 × 4 µm), for one slicer clk pin, one deser ph pin and the route.
- Bias: the pin sinks 20 µA into its own W 2 / L 1 diode; the tails are 8×
  (stage 1, W 16 / L 1) and 12× (stage 2, W 24 / L 1) copies. The eight
  buffers share ib_clk.

### Figures, `benches/blocks/clkbuf.sp` (ring-like drive: two sources 180° apart behind 1 kΩ, 100 ps edges, around vdd − 0.2 V, 500 MHz; load: the real slicer clk pin, 5 fF deser estimate, 8 fF route estimate)

| corner | drive | clkbuf_dly_ps | clkbuf_tr_ps (20–80 %) | clkbuf_duty | clkbuf_ma |
|---|---|---|---|---|---|
| tt | 400 mVppd | 311.2 | 35.6 | 0.614 | 0.590 |
| tt | 800 mVppd | 291.2 | 35.2 | 0.613 | 0.558 |
| slow | 400 mVppd | 352.0 | 41.6 | 0.648 | 0.505 |
| slow | 800 mVppd | 333.1 | 41.4 | 0.650 | 0.499 |
| fast | 400 mVppd | 302.8 | 31.6 | 0.605 | 0.644 |
| fast | 800 mVppd | 272.9 | 30.6 | 0.598 | 0.617 |

The delay is from the crossing at the buffer's pins to ck at vdd/2. The duty
is not used (rising edges only). clkbuf_ma is the buffer's own supply, its
load's charging included; the 20 µA that it sinks from ib_clk is the bias
block's (clkbuf_ib_ua 19.8–20.1 µA). All eight in the ring run below: 4.74 mA
at tt (the energy budget's corner), 3.90 mA slow, 5.77 mA fast, inside the
6 mA budget at every corner.

### For the ring: input capacitance

Per pin, tt, 500 MHz AC at the ring's common mode (1.6 V; a design run,
not a committed deck): 12.0 fF with the other pin driven in antiphase (the
load the ring sees, Miller included) at the crossing, 10.8–12.0 fF with the
pair 100 mV off balance; 7.2–7.9 fF with the other pin held. Each ring output
node carries two clkbuf pins (clkbuf k and k+4): about 24 fF a node, plus the
6 fF route estimate.

### Mismatch (not a specification row; a risk to know)

The ring's crossings slew only about 1 V/ns near 500 MHz, so 1 mV of
buffer offset moves an edge by about 1 ps. Design review R9 asks for the eight
edges within ±10 ps of their ideal places under mismatch. Every run in this
section is at tt with the kit's mismatch models on (`MC_MM_SWITCH=1`) and the
header's fixed seed, one sample a seed.

`benches/edges_split.sh` runs `clock_edges.sp` with the mismatch of every
subcircuit but one block set to zero. It sets a local `mismatch_factor` of 0
in each other subcircuit, so every device that keeps its mismatch draws the
same value as in a run with mismatch everywhere. The table gives the largest
edge error of each seed with mismatch everywhere, in the clock buffers alone
and in the ring alone.

| seed | everywhere (ps) | clock buffers alone (ps) | ring alone (ps) |
|---|---|---|---|
| 1 | 17.4 | 28.0 | 11.7 |
| 2 | 23.9 | 26.0 | 6.1 |
| 3 | 15.6 | 16.0 | 9.6 |
| 4 | 27.9 | 18.8 | 13.8 |
| 5 | 30.5 | 28.1 | 11.9 |
| 6 | 15.3 | 10.6 | 5.7 |
| 7 | 18.1 | 15.8 | 20.6 |
| 8 | 32.1 | 23.2 | 10.2 |

The clock buffers spread the edges more than the ring in seven of the eight
seeds. The ring alone still misses ±10 ps in five seeds, so sizing the buffers
cannot meet R9 by itself.

`benches/blocks/clkbuf_match.sp` drives eight buffers from one sine of the
ring's slope and prints each buffer's delay less their mean. To attribute the
buffers' share, a copy of the buffer kept the mismatch of one device group
and gave every other device `mult=1e12`, which the kit uses only to scale a
device's mismatch draw. The table gives the sigma of the 32 delays of seeds 1
to 4 for each group.

| group kept | sigma (ps) |
|---|---|
| all devices | 10.45 |
| stage 2 NMOS mirror, W 2 / L 0.3 | 6.92 |
| stage 1 input pair, W 4 / L 0.3 | 5.24 |
| stage 2 PMOS diodes and copies, W 6 / L 0.35 | 3.94 |
| stage 2 lvt pair, W 4 / L 0.3 | 2.20 |
| stage 1 load resistors | 1.12 |
| inverters | 0.88 |
| tails and bias diode | 0.72 |

Sizing for matching was tried on the same bench. The next table gives each
attempt with the same seeds, its delay at seed 4 and the input capacitance a
pin at 500 MHz with the pins in antiphase (12.0 fF as drawn, from an AC
design run that is not a committed deck).

| attempt | sigma (ps) | delay (ps) | pin capacitance (fF) |
|---|---|---|---|
| as drawn | 10.45 | 344 | 12.0 |
| mirror W 4 / L 0.6 | 8.33 | 391 | 12.0 |
| mirror W 6 / L 0.9 | 8.50 | 450 | not run |
| mirror W 6 / L 0.9, stage 2 pair W 6 / L 0.45 | 9.35 | 542 | not run |
| mirror W 6 / L 0.9, PMOS W 12 / L 0.7, stage 2 pair W 6 / L 0.45 | 9.60 | 675 | not run |
| mirror W 6 / L 0.9, PMOS W 4 / L 0.35 | 11.04 | 495 | not run |
| mirror W 6 / L 0.9, PMOS W 6 / L 0.5 | 10.52 | 537 | not run |
| mirror W 4 / L 0.6, stage 2 tail 320 µA | 9.02 | 380 | not run |
| mirror W 4 / L 0.6, stage 1 tail 240 µA, loads 3.5 kΩ | 8.73 | 370 | not run |
| mirror W 4 / L 0.6, input pair W 5 / L 0.3 | 7.48 | 387 | 15.4 |
| mirror W 4 / L 0.6, input pair W 6 / L 0.3 | 6.88 | 386 | 19.0 |
| mirror W 4 / L 0.6, input pair W 4 / L 0.45 | 8.36 | 410 | not run |
| mirror W 4 / L 0.6, input pair W 5, stage 2 pair W 6 / L 0.3 | 7.90 | 421 | not run |
| mirror W 4 / L 0.6, input pair W 6, cross-coupled neutralizing NMOS W 4.7 / L 0.3 | 7.65 | 424 | 12.1 |

A larger mirror or larger PMOS copies slow the nodes that they load and give
back what their matching gains. More tail current made it worse. The input
pair helps, but its area is bounded by the 15 fF a pin asked for the ring,
and neutralizing its Miller capacitance loads stage 1 and slows it.

The best attempt within the ring's load, the mirror at W 4 / L 0.6, was then
run in `clock_edges.sp` with mismatch everywhere at seeds 1 to 8. The table
compares it with the buffer as drawn.

| seed | as drawn (ps) | mirror W 4 / L 0.6 (ps) |
|---|---|---|
| 1 | 17.4 | 15.0 |
| 2 | 23.9 | 23.5 |
| 3 | 15.6 | 15.0 |
| 4 | 27.9 | 23.2 |
| 5 | 30.5 | 30.2 |
| 6 | 15.3 | 15.4 |
| 7 | 18.1 | 21.2 |
| 8 | 32.1 | 34.5 |

The sigma of the 64 edges fell only from 13.25 to 12.58 ps, while the delay
from the ring's crossing to the slicer pin grew from 364.4 to 414.3 ps
(nominal run, tt). The change was therefore not kept, and the buffer is as
drawn.

The ring's own share comes from its stages' input pairs. In seed 7, the
ring's worst, the input pairs alone gave 17.1 ps of crossing error against
19.2 ps with every ring device drawn, the loads alone 3.0 ps, the tails alone
0.6 ps and the capacitors alone under 0.1 ps. In seed 4 the input pairs alone
gave 12.7 ps against 13.4 ps, the loads 1.5 ps, the tails 0.2 ps and the
capacitors under 0.1 ps. Halving it needs about four
times the pair's area at the same W/L (W 10 / L 0.3 in place of W 5 / L 0.15),
about 60 fF more on each ring node, which the fixed capacitor would have to
give back and the filter's sections would have to copy. Halving the buffers'
share needs about four times the input pair's area, about 48 fF a pin against
the 15 fF asked. Both change the ring's load and so its tap spacing.

## Clock edges (design review R7), `benches/blocks/clock_edges.sp`

The real ring (the ring helper's version of the time; it was still changing,
so these are preliminary) on the real bias, eight clkbufs loaded by eight real
slicers plus estimates, div4 on clkbuf 0. Edges at the slicer pins,
common offset removed, relative to k·T/8 with T the ring's measured period.

Versions: ring, cml_stage and bias as they stood at 22:33 UTC (checksums in
my run folder); the ring was still changing, so rerun on the final ring.

| corner | band, fine | clk_period_ps | edge_0 … edge_7 (ps) | edge_err_max_ps | edge rise 20–80 % (ps) | clk_dly_ps | clkbufs_ma | div4_ma |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 128 | 1986.8 | +0.91, −0.12, −0.13, −0.13, −0.13, −0.14, −0.13, −0.13 | 0.91 | 36.3 (37.7 on ck0) | 364.2 | 4.74 | 0.057 |
| slow | 7, 255 | 1954.4 | +1.08, −0.11, −0.14, −0.18, −0.20, −0.18, −0.15, −0.12 | 1.08 | 42.5 (44.0 on ck0) | 419.0 | 3.90 | 0.057 |
| fast | 0, 128 | 2009.6 | +0.80, −0.11, −0.12, −0.11, −0.11, −0.12, −0.11, −0.11 | 0.80 | 31.8 (32.9 on ck0) | 317.6 | 5.77 | 0.059 |
| tt, one mismatch sample | 4, 128 | 2013.4 | −15.4, −6.2, −22.9, −3.4, +10.2, +35.4, −7.3, +9.5 | 35.4 | 36.3 | 369.3 | 4.71 | 0.057 |

R7's limit, ±10 ps, is met on the nominal schematic at tt, slow and fast:
the largest error, +0.8 to +1.1 ps, is clkbuf 0, which also drives the div4.
The ring's own crossings are within 0.06 ps nominal. clk_dly_ps is from the
ring's crossing to the slicer pin at vdd/2 (the ring's slower crossings make
it ~50 ps longer than on the bench drive).

## div4

Input buffer (two small inverters, so clkbuf 0 sees about 1.5 fF more than
the others: its edge is the +0.8–1.1 ps one in every nominal clock_edges run), two
nine-transistor TSPC flops each fed back on itself (q+ = not q), so any
start state toggles from the first edge; stage 2 is clocked by the ck2 net
itself. ck2 driver PMOS 2 × 2 µm for the deser's ~40 fF; ck4 driver for
~20 fF.

### Figures, `benches/blocks/div4.sp` (four copies from four start states, clock 0/vdd with 60 ps edges behind 300 Ω; ck2 40 fF, ck4 20 fF)

| corner | fin | div4_ok | div4_ck_to_ck2_ps | div4_ck2_to_ck4_ps | div4_ma |
|---|---|---|---|---|---|
| tt | 150 MHz | 1 | 312.1 | 219.4 | 0.017 |
| tt | 900 MHz | 1 | 311.4 | 218.6 | 0.103 |
| slow | 150 MHz | 1 | 409.7 | 284.6 | 0.017 |
| slow | 900 MHz | 1 | 408.2 | 283.3 | 0.100 |
| fast | 150 MHz | 1 | 249.4 | 174.3 | 0.018 |
| fast | 900 MHz | 1 | 249.0 | 173.9 | 0.106 |

Margin: at slow it still divides at 1.2 GHz (div4_ok = 1) and fails at
1.6 GHz (div4_ok = 0). For the deser: ck2 rises 0.31 ns (tt), 0.41 ns (slow),
0.25 ns (fast) after ck (clkbuf 0's output, source mid-edge) with 40 fF on
ck2. In the lane at 500 MHz, div4 draws about 0.06 mA (clock_edges runs).

Design failures met while building this block are in `doc/design-notes.md` (Clock buffers and divider).
