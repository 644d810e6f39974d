# inbuf and ctf: design notes

Blocks: `analog/inbuf.spice` (subckt `inbuf`), `analog/ctf.spice` (subckt
`ctf`). Benches: `benches/blocks/ctf_step.sp`, `ctf_ac.sp`, `ctf_spacing.sp`,
`path_offset.sp`. Every figure here is from the schematic (transistors with
estimated wire loads) in ngspice, one thread, with the deck and corner named.
"Design deck" means a run-folder deck with the ring's vbn/vbp held by sources
at the values the ring bench printed (not committed); the committed decks run
the real ring, bias and slicers.

## Design failures met, with cause and fix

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

## Results (schematic, estimated wire loads; committed decks unless said)

Runs use the bias block, the ring (analog/ring.spice over cml_stage) running
at the lock codes the ring's note gives (tt band 4 fine 88, slow band 7 fine
181, fast band 0 fine 117), eight slicers on the output (clocks low) and
20 fF of route a side. The ring read 492 MHz (tt), 503 MHz (slow) and
495 MHz (fast) in the spacing runs below; the spacing scales with its period.
The spacing runs are of the filter before the last tap change (tap 1's and
tap 2's degeneration, tap 2's tail: they do not touch the sections).

### Tap spacing (ctf_spacing.sp; 50 % step delay through two sections)

| corner | small 1-2 | small 3-4 | full 1-2 | full 3-4 | tap_spacing_ps |
|---|---|---|---|---|---|
| tt | 484.5 | 496.0 | 490.4 | 501.4 | 484.5 |
| slow | 453.5 | 479.1 | 456.2 | 479.7 | 453.5 |
| fast | 516.3 | 516.9 | 532.2 | 546.9 | 546.9 |

Binding 450-550 ps; the 500 +- 25 ps budget is missed at slow (pair 1-2)
and at the fast corner's full step (see 10, 11); the binding window holds
with 3 ps to spare at slow and at fast. What is left: the ring's
delay has a MOS part that a linear section lacks, so the sections run about
10 % fast of the ring at slow against fast; and section 1's extra capacitance
(set at tt) evens pairs 1-2 and 3-4 at tt but not at slow (26 ps apart).
A section-1 factor of ~1.55 and a capacitor factor ~2 % higher would centre
slow better at the cost of fast; not run.

### R1: step gap (ctf_step.sp, tt, band 4 fine 88)

max |2 r_half - r_full| / |r_full(final)| with a 0.7 Vppd step at the inbuf
input and half of it, each tap alone at its highest code (15, 31, 7), and
the full filter at the long preset (15, 27, 4):

| filter version | tap 0 | tap 1 | tap 2 | full filter (vs its peak) |
|---|---|---|---|---|
| before the last tap change (tap 1 gain 1.06 at 31) | 3.25 % | 2.31 % | 2.73 % | 2.20 % |
| as committed (tap 1 gain 1.13 at 31) | 3.25 % | 2.71 % | 2.73 % | 2.07 % |

An earlier version (every section at gain 1, tap 2 at 2 x 30 uA) read
tap 2 6.1 % at tt, its gap peaking mid-step: the sections' delay grew with
amplitude (see 10). Not run at slow and fast.

### Boost (ctf_ac.sp, tt, band 4 fine 88; gain at 1 GHz relative to DC)

Committed filter:

| codes (tap0, tap1, tap2) | DC gain | gain at 1 GHz | boost |
|---|---|---|---|
| 15, 0, 7 (lowest boost) | +1.51 V/V | -1.30 dB | -4.85 dB |
| 15, 31, 3 (highest boost with a positive DC gain) | +0.044 V/V | -1.06 dB | +26.0 dB |
| 15, 31, 5 | +0.147 V/V | -1.20 dB | +15.4 dB |
| 15, 31, 2 (DC gain just below zero) | -0.008 V/V | -0.98 dB | +39.9 dB |

Filter before the last tap change (tap 1 6 % weaker): 15, 0, 0 -1.88 dB;
15, 27, 4 +8.89 dB. Output common mode 1.20-1.21 V at every code (slicer
range 1.0-1.5 V). Not run at slow and fast.

### Current (tt)

inbuf 1.63 mA (design deck, op). ctf by its mirror ratios: four sections
4 x 0.39 mA (the ring's tail at lock), taps 2 x (15 x 50 + 31 x 30 + 7 x 40)
uA = 3.92 mA, constant, references 0.12 mA: 5.6 mA. The committed decks do
not print the filter's current (the bias and ring share its supply there).

### Long-channel preset (model estimate, not a transistor run)

From the channel's pulse (benches/blocks/channel_pulse.sp, long, scaled to
0.35 V levels) convolved with each tap path's step response from ctf_step.sp
(tt, differenced, scaled linearly with code), sampled at the best phase, no
noise, jitter or slicer offset, committed filter:

| tap0 | best tap1 | tap2 | eye (model) | tap1 codes with more than half that eye |
|---|---|---|---|---|
| 15 | 31 | 5 | 98 mV | 25..31 |
| 14 | 30 | 5 | 92 mV | 24..31 |
| 13 | 29 | 5 | 85 mV | 23..31 |
| 12 | 27 | 5 | 79 mV | 22..31 |

Suggested long preset: tap0 15, tap2 5, gsel 0, tap1 search 20..31. The eye
grows with tap 0, and at tap0 15 the best tap 1 is the top code, so the
error-free range is cut at 31 and its centre falls ~2 codes low; tap 1 needs
~10 % more range (a larger LSB) to centre it; not done. Short channel
(gsel 1) on the same model: tap0 15, tap1 10, tap2 1, 227 mV.

### Not done / open

- inbuf.sp (optional) not written; the inbuf's figures are from a design
  deck (run folder).
- path_offset.sp run once at tt with the kit's mismatch off (the header as
  given): 0.0 mV, DC gain 0.25 V/V at 15, 28, 5. The mismatch samples are the
  lead's; not run over any.
- R1 and boost not run at slow and fast; linearity of the sections depends
  on vbp (the fast lock has vbp near 0.78 V).
- The spacing misses the 500 +- 25 ps budget at slow and fast (inside the
  binding 450-550 ps by 3 ps).
- ctf_step.sp and ctf_spacing.sp read the filter's internal nets
  (x.s2p/s2n, x.s4p/s4n) and the filter's outputs: a drawn filter must keep
  those net names in its extracted netlist.
- Eye at the slicer inputs over the long channel: the model estimate above
  is below the 150 mVppd target at tt; the binding 100 mVppd at slow is at
  risk. More tap-0 gain needs a wider summer window than the gm inputs'
  1.55-1.6 V common mode allows.
