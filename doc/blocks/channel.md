# Board channels and bench transmitter: notes

Files: `channel/make_channel.py` (writes `channel/long.spice`, `channel/short.spice`),
`channel/plot_loss.py`, `benches/tx.py`, `benches/blocks/channel_loss.sp`,
`benches/blocks/channel_pulse.sp`, `tests/test_channel.py`, `doc/channel_loss.png`.

The channels are bench models of boards, built from ideal R, L, C and T elements:
they use no kit device and nothing in them depends on the corner. Every figure
below is from ngspice, on the models; none is from a transistor lane.

## Construction

Per side, single-ended 50 ohm; the two sides are the same and uncoupled, so the
differential loss between 100 ohm ports is the single-ended loss.

- Physics fitted (`make_channel.py`): conductor `Rdc*sqrt(1 + j f/fs)` (DC, then
  skin, proportional to sqrt f), dielectric a wideband Debye with tan d 0.02 flat
  over 1 kHz to 1 THz, er 4.1 (6.75 ps/mm), Z0 50 ohm.
- Long: 80 cm stripline, 6 ohm DC a side (0.5 dB at DC), skin resistance
  198 ohm/m at 1 GHz (what the specified loss takes: a narrow trace with rough
  foil); connectors L-C-L 0.8 nH, 0.55 pF, 0.8 nH (54 ohm, 30 ps) at the
  line's two ends; 100 nF coupling at the receiver end.
- Short: package trace 20 mm (er 3.5, tan d 0.015, 57 ohm/m DC, 612 ohm/m at
  1 GHz), via with a 3 mm open stub (series 0.287 nH + 0.579 pF to ground,
  quarter wave at 12.3 GHz), 10 cm of the long channel's stripline, via and
  stub, package trace, 100 nF coupling.
- Model: a T element (rel=10) for the bulk delay; a ladder of 4 symmetric
  sections for the loss with the delay taken out. Series arm: DC R and 8 rungs
  (R || L, corners 3 MHz to 30 GHz); shunt arm: one series R-C branch to ground
  per rung, its dual (R' = 2500/R, C' = L/2500), so each section stays 50 ohm.
  Rung values and the T delay are fitted to the physical S21 (NNLS start, then
  Levenberg-Marquardt on the exact cascade), 10 MHz to 6 GHz, 0.3 to 2 GHz
  weighted three times. The skin resistance is tuned until the model's loss at
  1 GHz sits at the middle of the window.

Fit of the model to the physics (`python3 channel/make_channel.py --report`):
on 2000 points from 1 MHz, long within 0.07 dB to 2 GHz, 0.2 dB to 3 GHz and
1.1 dB to 6 GHz (51 dB down), phase within 0.7 degrees to 3 GHz; short within
0.24 dB to 2 GHz, 0.4 dB to 3 GHz, 1.0 dB to 6 GHz, phase within 3.3 degrees to
3 GHz (its package loss sits in the board trace's ladder, between the stubs).

## Figures

| figure | value | deck (corner) |
|---|---|---|
| long_loss_db | 16.251 dB (limit 16.0-16.5) | `benches/blocks/channel_loss.sp` (tt; the same to the last digit with the slow and fast headers included) |
| short_loss_db | 4.249 dB (limit 4.0-4.5) | same |
| loss at 1 MHz | long 0.57 dB, short 0.27 dB | `make_channel.py` (model cascade, numpy) |
| pulse peak at the receiver's pads, one UI of 400 mV into a matched load, 200 fF pads both ends | long 133.2 mV, short 310.4 mV | `benches/blocks/channel_pulse.sp` (tt) |
| peak's delay after the pulse's centre | long 5.755 ns, short 1.133 ns | same |
| cursors one UI before / one / two UIs after the peak, % of peak | long 7.4 / 49.1 / 25.9, short 0.49 / 9.65 / 3.71 | same |
| delay in T elements a side | long 5.298 ns, short 0.908 ns (of which 2 x 0.125 ns package) | generated files' headers |
| group delay at 1 GHz | long 5.555 ns, short 0.988 ns | `make_channel.py` (numpy) |

Transient against AC (`tests/test_channel.py`, step held to 10 ps): the pulse
through the channel against the inverse transform of its own ngspice S21 (10 MHz
grid to 20 GHz) times the pulse's spectrum. Long: peak 0.03 % apart, peak time
0.4 ps, largest error anywhere 0.05 % of the peak. Short: 0.01 %, 2.0 ps,
0.14 %. Tolerances 3 %, 10 ps, 3 %. The short channel's 2 ps stays at every
step down to 2 ps: its pulse has a flat top whose maximum moves with 0.01 %.

Step the channel needs (same test, `--tmax`):

| max step | long: peak, peak time, worst point | short: peak, peak time, worst point |
|---|---|---|
| 2 ps | 0.03 %, 0.0 ps, 0.03 % | 0.01 %, 2.3 ps, 0.04 % |
| 5 ps | 0.03 %, 0.1 ps, 0.03 % | 0.02 %, 2.3 ps, 0.05 % |
| 10 ps | 0.03 %, 0.4 ps, 0.05 % | 0.01 %, 2.0 ps, 0.14 % |
| 20 ps | 0.00 %, 1.5 ps, 0.13 % | 0.07 %, 1.8 ps, 0.71 % |
| 50 ps | 0.44 %, 3.2 ps, 0.70 % | 0.36 %, 8.8 ps, 1.90 % |
| 100 ps | 0.84 %, 14.6 ps (fails), 2.2 % | 0.74 %, 15.8 ps (fails), 1.86 % |

So the channels need a step of 20 ps or less (10 ps is what the test holds);
they force no shorter step themselves: each run took span / max step points
and a few more at the source's corners (3028 for 30 ns at 10 ps). The lane's transistors set its step far below that.

Cost in a long transient: 200 ns of PRBS7 (381 bits after 20 idle UIs, from
`benches/tx.py`) through the long channel with 200 fF pads and 50 ohm
terminations: 5.9 s of analysis at a 2 ps step (101 158 points) and 14.2 s at
1 ps, against 0.74 s with the channel replaced by 1 ohm resistors; the short
channel 7.0 s at 2 ps. At the lane's rate (about a CPU second a bit) that is a
few per cent.

Design failures met while building this block are in `doc/design-notes.md` (Board channels and bench transmitter).
