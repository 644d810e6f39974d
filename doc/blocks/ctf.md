# inbuf and ctf: design notes

These notes and their tables are of the filter before its rework of
2026-12-20 (band-switched section degeneration, matched taps, sections and
summer, section capacitance that tracks the ring) and were not run again on
it. The current filter's figures are in the README's results table, the
review table (`doc/design_review.rst`) and `doc/design-notes.md` (input
buffer and filter 12 to 21, link model 3, 7 and 8).

Blocks: `analog/inbuf.spice` (subckt `inbuf`), `analog/ctf.spice` (subckt
`ctf`). Benches: `benches/blocks/ctf_step.sp`, `ctf_ac.sp`, `ctf_spacing.sp`,
`path_offset.sp`. Every figure here is from the schematic (transistors with
estimated wire loads) in ngspice, one thread, with the deck and corner named.
"Design deck" means a run-folder deck with the ring's vbn/vbp held by sources
at the values the ring bench printed (not committed); the committed decks run
the real ring, bias and slicers.

## Results (schematic, estimated wire loads; committed decks unless said)

Runs use the bias block, the ring (analog/ring.spice over cml_stage) running
at the lock codes the ring's note gives (tt band 4 fine 88, slow band 7 fine
181, fast band 0 fine 117), eight slicers on the output (clocks low) and
20 fF of route a side. The ring read 492 MHz (tt), 503 MHz (slow) and
495 MHz (fast) in the spacing runs below; the spacing scales with its period.
The spacing runs are of the filter before the last tap change (tap 1's and
tap 2's degeneration, tap 2's tail: they do not touch the sections). The
spacing deck has since held the ring still, which moves the spacings by
0.11 ps at most (the design notes, section The check's time, entry 21).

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

Design failures met while building this block are in `doc/design-notes.md` (Input buffer and filter).
