# Slicer, deserialiser and the offset bench: notes

Files: `analog/slicer.spice`, `analog/deser.spice`, `benches/blocks/slicer.sp`,
`benches/blocks/deser.sp`, `benches/offset.sp`.

Every figure here is from ngspice on the schematic (transistors with
estimated wire loads), at the corner named: tt (tt, 1.80 V, 27 °C), slow
(ss, 1.71 V, 125 °C, res/cap high), fast (ff, 1.89 V, −40 °C, res/cap low),
with the corner headers that the sign-off tool writes. None is from a lane
run or an extracted layout.

## Slicer

StrongARM latch (NMOS pair 8 µm / 0.25 µm, tail 8 µm, cross-coupled pairs
2 µm at L min, precharge of on/op and of the pair's drains), then one
inverter on each of on/op and a NOR SR latch. q = 1 when in_p > in_n at clk's
rising edge; q/qb hold until the next rising edge. No static current.

Figures (`benches/blocks/slicer.sp`, vin_mv = 10, 300 Ω per side from the
sources, 40 fF node estimate, clk 500 MHz with 50 ps edges behind 100 Ω, q/qb
loaded 5 fF each):

| figure | tt | slow | fast |
|---|---|---|---|
| clk to q, 10 mV, vcm 1.2 V (`slicer_delay_ps`, slower of q rise/fall) | 280 ps | 357 ps | 219 ps |
| the same at vcm 1.0 V / 1.5 V | 303 / 279 ps | 378 / 359 ps | 240 / 217 ps |
| kickback, differential peak at the pins (`kickback_mv`), vcm 1.0–1.5 V | 1.7–3.0 mV | 1.7–2.8 mV | 1.8–3.5 mV |
| kickback, common-mode peak (`kickback_cm_mv`), vcm 1.0–1.5 V | 33–77 mV | 31–67 mV | 38–94 mV |
| left 250 ps after the edge, differential / common mode | ≤ 0.8 / 0.9 mV | ≤ 2.3 / 2.0 mV | ≤ 0.15 / 0.15 mV |
| supply current at 500 MHz (`slicer_current_ua`), vcm 1.0–1.5 V | 60–72 µA | 62–74 µA | 60–72 µA |
| input capacitance per pin, clk low, vcm 1.2 V (`slicer_cin_ff`) | 6.9 fF | 7.0 fF | 7.1 fF |

The budget's 400 ps at slow is met over the whole 1.0–1.5 V input common
mode. The differential kickback is inside the 5 mV budget. The common-mode
kick is not: it is 31–94 mV at the pins through 300 Ω with the 40 fF node
estimate, decays with the node's RC (≈ 15 ps here) and is down to ≤ 2 mV
250 ps later, when the next slicer on the node samples. If the budget's 5 mV
is read as common mode, it is a miss, and the filter's summer must take it
(its own node capacitance and the other seven slicers' inputs lower it).
The current is 60–74 µA, above the "about 60 µA" target (eight slicers ≈
0.52 mA against the 0.5 mA line of the energy budget).

Offset (`benches/offset.sp`, tt, kit mismatch on through `MC_MM_SWITCH=1`,
seeds 1–40 through `.option seed`): σ = 6.4 mV, mean 0.6 mV, range −12.6 to
+13.3 mV (budget σ ≤ 8 mV; limit 15 mV). The input pair alone accounts for
about 4.5 mV (the kit's A_vt of 3.36 mV·µm per device, scaled by its
L-dependence). Checks of the deck itself (tt): with mismatch off it reads
0.0 mV; with a bench offset of +5 mV and −12 mV forced into in_n it reads
+5.0 and −12.0 mV; seed 1 reads −2.3 mV at slow and −0.9 mV at fast, seed 2
4.4 and 5.1 mV, so it tracks the seed. Hysteresis (difference between the
two searches, preset 0 and preset 1) is ≤ 0.125 mV, the search's step. One
sample takes about 4 s.

## Deserialiser

Capture A: slicers 0–3 (d0 e0 d1 e1) on ph7's rising edge; capture B:
slicers 4–7 (d2 e2 d3 e3) on ph3's, 1 ns later; merge: A's flops into four
more on ph3, so the 4+4-bit word w is one ring cycle and changes just after
each ph3 edge; 1:2: on ck2's rising edge w is held (h); on ck2's falling
edge d8/e8[3:0] ← h (the earlier word) and d8/e8[7:4] ← w. 36 static
master-slave flops (transmission gates, clocked-inverter keepers), one local
clock driver per clock; the six phases not used end in a dummy of the same
input, so all eight clkbufs carry equal loads.

Bit map. With b_m the bits in the order sent and the data slicers locked on
the bit centres, ring cycle n carries d_i = b_{4n+i} (slicer 2i) and
e_i = the edge between b_{4n+i} and b_{4n+i+1} (slicer 2i+1). An output
word holds cycles n (held) and n+1, so d8_j = b_{4n+j} and e8_j = the edge
after d8_j, for j = 0..7: eight consecutive bits, d8_0 the earliest.
Whether n is even or odd is set by div4's start state; the logic finds the
word boundary.

Latency (data slicer's clock edge to the d8 bit's 50 % change):
d8_0 (d0 of the held cycle) 6.60 ns tt, 6.78 ns slow, 6.49 ns fast; d8_j
for j = 1..3 is 0.5·j ns less, d8_(4+j) another 2 ns less (its cycle is 2 ns
later), e8_j 0.25 ns less than d8_j.

Figures (`benches/blocks/deser.sp`: eight real slicers, PRBS7 pattern,
80 bits compared, the project's div4 making ck2):

| figure | tt 1 mV | tt 300 mV | slow 1 mV | slow 300 mV | fast 1 mV | fast 300 mV |
|---|---|---|---|---|---|---|
| bit errors in d8/e8, of 80 (`deser_errors`) | 0 | 0 | 0 | 0 | 0 | 0 |
| least setup margin, eight capture flops (`deser_setup_ps`) | 697 ps | 792 ps | 591 ps | 712 ps | 779 ps | 848 ps |
| least hold margin (`deser_hold_ps`) | 356 ps | 262 ps | 393 ps | 273 ps | 320 ps | 252 ps |
| d0's clock edge to d8_0 (`deser_latency_ps`) | 6.60 ns | 6.60 ns | 6.78 ns | 6.78 ns | 6.49 ns | 6.49 ns |
| ck4's edge to d8's change (`deser_out_after_ck4_ps`) | 2.11 ns | 2.11 ns | 2.15 ns | 2.15 ns | 2.10 ns | 2.10 ns |
| deser supply current (`deser_current_ua`) | 286 µA | 285 µA | 280 µA | 279 µA | 292 µA | 296 µA |

Setup margin is measured to the master latch's second node (mb, behind the
master inverter: the master loop has flipped) and hold margin from the
input node (behind the flop's input inverter); both against the flop's local
clock at 50 %. The least setup is flop e1 (slicer 3, the last of group A;
slicer 7's e3 is next), the least hold flop d2 (slicer 4, the first of group
B; its clock drives eight flops and comes a little later than group A's).
Outputs change 2.1 ns after ck4's edges (budget 2 ± 0.5 ns).

Cross-check of the margin figures against errors (dev copies of the deser
deck that shift the slicer side against the deser's phases, nothing else
changed): slow, 1 mV, clocks and input sources +560 ps later (the setup
figure leaves 31 ps): 6 bit errors; +500 ps (89 ps left): 0 errors. Fast,
300 mV, slicer clocks −230 ps and −290 ps earlier (the hold figure leaves
22 and −38 ps): 0 errors; clocks and inputs −300 ps: 0 errors. So the
setup figure overstates the true margin by 30–90 ps at slow, 1 mV (the flop
still needs time after mb crosses), and the hold figure understates it (the
flop takes a new bit that arrives a little before its clock edge correctly).
Both stay far above the 100 ps asked.

Design failures met while building this block are in `doc/design-notes.md` (Slicer and deserialiser).
