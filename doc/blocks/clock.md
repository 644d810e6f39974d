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

The ring's crossings slew only about 1 V/ns (0.6 Vppd near 500 MHz), so 1 mV
of buffer offset is about 1 ps of edge. The buffer's offset is set mostly by
its input pair, whose area is bounded by the ≲ 15 fF load asked for the ring.
Runs with the kit's mismatch models on (`MC_MM_SWITCH=1`, the header's fixed
seed; one sample each, not a sigma), tt:

- eight buffers on one source drive (a design run, not a committed deck):
  DC offsets −21.6 … −2.3 mV (6 mV rms around a common −11.8 mV, which is
  the same in all eight and only adds delay); delays 307.6–318.7 ps with the
  bench's 100 ps edges, 332.8–348.1 ps with 400 ps edges (0.8 V/ns).
- `clock_edges.sp` (ring, buffers and slicers all with mismatch): edges
  −22.9 … +35.4 ps; the ring's own crossings within ±14.6 ps, the buffers'
  own share up to 25.2 ps (`clkbuf_skew_max_ps`).

So the ±10 ps of design review R7 holds on the nominal schematic at every
corner, but not in this mismatch sample. The buffers' share is larger in the
ring than on the bench drive; I have not traced why (the ring's per-node
amplitude and slope differences meeting the common −12 mV offset are one
candidate). Whoever owns the model's per-slicer sampling offsets should know
that the nominal δ_k (below) leave out a mismatch term of this size.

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
