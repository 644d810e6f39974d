# Measurement code (`model/measure`)

C++17, standard library only. A library `measure` (headers in
`model/measure/include/measure/`) and three tools, built by
`cmake -S model -B build/model && cmake --build build/model -j2` into
`build/model/bin/eye`, `build/model/bin/errors` and `build/model/bin/rl`;
`ctest --test-dir build/model` runs the unit tests (44 cases, all passing).
Each tool prints its figures as `name = value` lines. Exit 0: measured;
exit 1, with a message on stderr and no figure: the check could not run (a
missing, empty, cut or garbled file, a row it cannot read, an empty band, a
window outside the waveform, a bad option); exit 2: `errors` found no
alignment with fewer than 25 % errors. A check that cannot run is never a
pass or a zero.

## Definitions (for the datasheet)

**Eye height** (`eye_height_mv`). The differential waveform at the slicer
inputs is resampled by linear interpolation at 128 phases a UI (64 or more
allowed) and each sample is labelled with the bit sent. At each phase the
inner height is min(v | bit = 1) − max(v | bit = 0); the eye height is its
maximum over the phases, negative when the eye is closed. Only the bits sent
are used: no noise or jitter is added.

**Eye width** (`eye_width_ui`). The horizontal opening at the 0 V threshold:
the longest contiguous span of phases at which every 1 sample is above 0 V
and every 0 sample below it, the phases of one UI taken as a circle cut at a
closed phase. Its ends are placed where the worst sample crosses 0 V, by
linear interpolation between phases; at most 1 UI.

**Latency and phase** (`latency_ui`, `phase_ui`, `t_bit0_s`). The bits are
aligned to the waveform by the shift (whole UIs in the given range, and
phase) that maximises mean(v | 1) − mean(v | 0), i.e. the main cursor; the
best phase is then the phase of the largest inner height (the middle of a
flat top). `bits` counts the bits used: those whose samples within two UIs of
that latency lie inside the time window.

**Error count** (`bits`, `errors`, `offset`). Received bit i is compared with
sent bit i + offset, leaving out the first `skip` received bits. Over the
offsets allowed, the one with the lowest error rate over its overlap wins
(then the longer overlap, then the offset nearest the expected one, since a
PRBS7 repeats every 127 bits and its aliases tie exactly). By default every
received bit after the skip must be compared. The count stands only if the
rate is below 25 %; otherwise the tool says so and exits 2.

**Return loss** (`rl_min_db`, `rl_min_freq_hz`). From the AC sweep of the
differential input impedance Z: Γ = (Z − Z0)/(Z + Z0) with Z0 = 100 Ω,
RL = −20 log10 |Γ|; the least RL over the sweep points from 10 MHz to 1 GHz
and its frequency. The sweep must reach both band edges.

## Use

    eye --wave W.txt --bits sent.txt --t0 T0 [--pair K] [--minus-pair K2]
        [--ui 500e-12] [--from S] [--to S] [--lat-min -8] [--lat-max 8]
        [--phases 128] [--profile P.txt]
    errors --rx rx.txt --tx sent.txt [--skip K] [--offset-min N --offset-max N]
        [--expect N] [--min-bits N]
    rl [--z] Zin.txt [--z0 100] [--fmin 10e6] [--fmax 1e9]

`--wave` is ngspice `wrdata` output (time value [time value ...]); pair K is
columns 2K and 2K+1, and `--minus-pair` subtracts another pair on the same
time axis (the two sides of the node). `--profile` writes min(v|1) and
max(v|0) in mV over one UI either side of the best phase, for the eye plot.
`rl` reads `wrdata real(z) imag(z)` (f Re f Im) or `wrdata z` (f Re Im).
The latency range should stay shorter than the PRBS period (127 UI).

## Tests (`ctest --test-dir build/model`, 44 cases)

- Eye on a waveform written from a formula (`model/measure/tests/synth.hpp`):
  PRBS7 NRZ, 150 mV, raised-cosine edges over 0.6 UI, post-cursor −0.5 of
  the main, sampled at uneven 2–8 ps steps, placed 2.7 UI from the guess.
  By hand: height 2A(1 − β) = 150 mV, width 1 − (0.6/π)·asin 0.5 = 0.9 UI,
  best phase 58.8 ps before the bit centre. Measured: 150.000 mV,
  0.8999 UI, latency 3; tolerances 0.5 mV, 0.005 UI (0.01 UI at 64 phases),
  two grid steps on the phase. Also a closed eye (β = 1.2: −60 mV, width 0)
  and no ISI (300 mV, 1 UI).
- Errors on PRBS7 with 5 planted errors at offset 37 after 4 bad start-up
  bits: exactly 5 errors in 196 bits at offset 37 (9 in 200 without the
  skip); the period aliases 164 and 291 are chosen by the expected offset; a
  random stream and an inverted stream are refused as unaligned; exactly
  25 % is refused and 24.5 % accepted; 150 000 bits with 17 planted errors
  searched over 50 001 offsets give 17.
- Return loss of 100 Ω ‖ 0.4 pF from ngspice's AC output in both layouts:
  18.083 dB at 1 GHz, every point within 0.001 dB of
  −20 log10(x/√(4 + x²)), x = ωRC.
- Readers and tools refuse each damaged file in `tests/cases/measure/` and
  each bad option (exit 1 and a message, no figure).

The tests also pass under AddressSanitizer and UBSan (a Debug build outside
the repository). As a development check, not committed: an ngspice run of
PRBS7 NRZ (±200 mV, 40 ps edges) through a two-pole RC (1 kΩ/0.25 pF,
1 kΩ/0.1 pF) gave eye 143.98 mV, 0.7437 UI over 199 bits from `eye`, and
143.99 mV, 0.744 UI from an independent NumPy evaluation of the same
definitions at 1024 phases a UI on the raw ngspice samples.

Design failures met while building this block are in `doc/design-notes.md` (Measurement code).
