# hemmer-tap datasheet

2 Gb/s NRZ receiver slice with a replica-tracked transversal equaliser, SKY130

## 1. Description

hemmer-tap is the receiver slice of a 2 Gb/s NRZ host link across a board or
a backplane. It takes the differential signal from the pads to a 16-bit word
at 125 MHz, and it is built for a short and a long board channel on SKY130
at 1.8 V ±5 % from −40 to 125 °C.

Its equaliser is a continuous-time transversal filter of three taps with
fixed polarities (+, −, +). Each one-UI delay between taps is two
differential CML sections, and each section copies a stage of the CDR's
ring oscillator in everything that sets its delay: the load on `vbp`, the
tail on `vbn` and the band capacitors. When the phase loop holds the ring at
500 MHz, the stages' R·C is pinned, so the tap spacing stays near one UI at
every corner with no delay calibration.

The slice holds the analog lane in hand-written SPICE on the kit's devices
and the logic in synthesisable SystemVerilog. The analog lane is a pad and
ESD model, a trimmed 50 Ω termination with its calibration comparator, an
input buffer, the filter, a quarter-rate bank of eight StrongARM slicers
(four for data and four for edges), the four-stage ring with its eight clock
buffers and divider, a 1:2 deserialiser to 8+8 bits at 250 MHz, and a bias
block. The logic brings the lane up by itself: it calibrates the
termination, finds the ring's band and fine code against a 125 MHz
reference, closes a second-order bang-bang phase loop, searches the negative
tap's code, and checks PRBS7 or PRBS31. Short-channel and long-channel
presets are chosen by one pin.

The filter is drawn and every figure of it in this datasheet that says
"extracted" comes from its drawn layout's extraction. Every other analog
block is simulated from its schematic with estimated wire loads. The logic
has been through the kit's stock OpenROAD flow.

## 2. Block diagram

The figure below shows the lane from the bench transmitter to the logic.

```
 bench TX ─ pad ─ channel ─ AC ─┬──────────── hemmer_tap_afe (analog top, analog/afe.spice) ───────────────┐
 800 mVppd  200 fF  long/  100 nF│ rx_pad ─ term ═ MIM ─ inbuf ─ ctf ────────────► 8 × slicer ─► deser ─► d8,e8 ┼─► hemmer_tap_logic
 into 100 Ω         short       │ 200 fF   ct = vdd/4   1.2 V   ▲ 3 taps (+,−,+)   ▲ 8 clocks    ▲ ck2  250 MHz │   (logic/): 1:2, cal,
 80 ps edges                    │          └ replica + cal cmp  │ vbn vbp band      │             │              │   FLL, CDR, taps, PRBS,
                                │                               └── ring (4 × cml_stage, 8 bands, fine[8:0])   │   registers, 125 MHz word
                                │                                     └─ 8 × clkbuf ─┘ └─ div4 ─► ck2, ck4 ────┼─► word clock
                                │ bias: V/R reference plus a temperature-rising share for the ring             │
                                └───────────────────────────────────────────────────────────────────────────────┘
```

The data path runs from the pads through the termination, the input buffer
and the filter to the slicers. Slicer k samples on the ring's crossing k,
250 ps apart at 500 MHz. The even slicers give data bits and the odd ones
the edge bits between them. The deserialiser gives 8 data and 8 edge bits at
250 MHz, with `d8[0]` the earliest bit, and the logic makes the 16+16-bit
word at 125 MHz.

## 3. Pins and registers

This section gives the pins of the analog top, the ports of the receiver
logic, the host port's register map, the two channel presets, the status
flags and the bring-up sequence. Every value in it is read from the RTL of
the logic (the module and the constant are named beside each value) or from
the analog netlists, unless a sentence names another source. The logic's
figures assume the default parameters, a normal start (START_TRAINED = 0) and
a reference clock of 125 MHz.

### 3.1 Analog top pins

The analog top is the subcircuit hemmer_tap_afe. Its buses are written most
significant bit first, and bit 0 of d8 is the earliest bit. The following
table gives its pins, with the direction seen from the analog top.

| name | direction | width | meaning |
|---|---|---|---|
| pad_p, pad_n | input | 1 each | Differential line input at the pad pair. Each side is terminated by a trimmed 50 ohm leg to the centre tap and coupled to the input buffer through a MIM capacitor. |
| rext | analog | 1 | Reference resistor of the termination's calibration. The calibration's replica copies the termination at eight times its resistance and is compared with this pin. The blocks bench's common-mode deck connects 400 ohm from rext to ground. |
| cal_clk | input | 1 | Comparator clock of the termination's calibration. The calibration feed is on while cal_clk is high and a few ns after it falls, and the comparator decides on its falling edge. |
| cal_q | output | 1 | Comparator result. It is high when the termination is above its target and the code should rise, and it is valid from 2 ns after a falling edge of cal_clk. |
| cm_fast | input | 1 | Common-mode fast charger on. Every part of the charger is off and draws nothing while cm_fast is low. |
| gsel | input | 1 | Input buffer gain select. The buffer's gain is 1 with gsel at 0 and 0.5 with gsel at 1. |
| term4 to term0 | input | 5 | Termination trim code. A higher code gives a lower resistance. |
| band2 to band0 | input | 3 | Ring band. The same bits set the band legs of the filter's delay sections, which copy the ring's stage. |
| fine8 to fine0 | input | 9 | Ring fine DAC code. A higher code gives a higher ring frequency. |
| tap0_3 to tap0_0 | input | 4 | Filter tap 0 code, positive tap, full code 15. |
| tap1_4 to tap1_0 | input | 5 | Filter tap 1 code, negative tap, full code 31. |
| tap2_2 to tap2_0 | input | 3 | Filter tap 2 code, positive tap, full code 7. |
| d8_7 to d8_0 | output | 8 | Data bits at 250 MHz, d8_0 the earliest. They change on ck2's falling edges. |
| e8_7 to e8_0 | output | 8 | Edge bits. e8_i lies between d8_i and d8_(i+1), and e8_7 between d8_7 and the next d8_0. |
| ck2 | output | 1 | Ring clock divided by 2, 250 MHz at lock. |
| ck4 | output | 1 | Ring clock divided by 4, the 125 MHz word clock at lock. It toggles on ck2's rising edges. |
| vdd | supply | 1 | Supply, 1.8 V ±5 %. |
| vss | ground | 1 | Ground. |

The logic drives term, cal_clk, cm_fast, band, fine, the three tap codes and
gsel, and takes d8, e8, ck2, ck4 and cal_q. The remaining pins of the logic
face the host and the board.

### 3.2 Logic ports

The receiver logic is the module hemmer_tap_logic. Its parameters set a
trained start, which the link model and the transistor lane use, and the
codes that such a start takes. The following table gives them.

| parameter | default | meaning |
|---|---|---|
| START_TRAINED | 0 | At 1 the logic starts in the phase loop from the values below, skips the common-mode hold and the tap search, and keeps the codes it was given instead of loading a preset. |
| TERM_INIT | 16 | Termination code of a trained start. A normal start resets the code to 16. |
| BAND_INIT | 0 | Ring band of a trained start. A normal start resets the band to 0. |
| INTEG_INIT | 0 | Phase loop integral of a trained start, in fine LSB with 12 fraction bits. A normal start resets it to 0x100000, fine code 256. |
| TAP0_INIT | 15 | Tap 0 code at reset. |
| TAP1_INIT | 16 | Tap 1 code at reset. |
| TAP2_INIT | 4 | Tap 2 code at reset. |
| GSEL_INIT | 0 | Gain select at reset. |

A normal start leaves the ring in band 0 with fine at 256, the slowest band,
so that the word clock stays in range. The following table gives the logic's
ports.

| name | direction | width | meaning |
|---|---|---|---|
| rst_n | input | 1 | Reset, active low. It asserts at once and is released through a two-flop synchroniser in each of the three clock domains (refclk, ck2 and ck4). |
| refclk | input | 1 | 125 MHz reference clock. It times the common-mode hold, the ticks of every time-out and the frequency windows. |
| ck4 | input | 1 | Word clock from the analog top, the ring divided by 4. The sequencer, the loops, the checker and the host port run on it. |
| ck2 | input | 1 | The ring divided by 2. The deserialiser's first stage runs on it. |
| d8 | input | 8 | Data bits from the analog top, d8[0] the earliest. They change on ck2's falling edges. |
| e8 | input | 8 | Edge bits. e8[i] lies between d8[i] and d8[i+1], and e8[7] between d8[7] and the next d8[0]. |
| cal_q | input | 1 | Comparator result of the calibration. At 1 the code should rise. It is synchronised into the word clock's domain. |
| mode | input | 1 | Channel preset select, 0 for the long channel and 1 for the short channel. It is synchronised into the word clock's domain. |
| host_addr | input | 6 | Host register address. |
| host_wdata | input | 16 | Host write data. |
| host_we | input | 1 | Host write enable, taken on ck4's rising edge. |
| host_rdata | output | 16 | Host read data of the register at host_addr. |
| term | output | 5 | Termination code. A higher code gives a lower resistance. |
| cal_clk | output | 1 | Comparator clock, the word clock divided by 8 while the calibration runs and low otherwise. |
| cm_fast | output | 1 | Common-mode fast charger on, from the reference domain. |
| band | output | 3 | Ring band. |
| fine | output | 9 | Ring fine code from the phase loop. A higher code gives a higher ring frequency. |
| tap0 | output | 4 | Filter tap 0 code. |
| tap1 | output | 5 | Filter tap 1 code. |
| tap2 | output | 3 | Filter tap 2 code. |
| gsel | output | 1 | Input buffer gain select. |
| word_d | output | 16 | Sixteen data bits at 125 MHz, word_d[0] the earliest. |
| word_e | output | 16 | Sixteen edge bits. word_e[i] lies between word_d[i] and word_d[i+1]. |
| cal_done, cal_timeout | output | 1 each | Calibration flags, as section 3.6 gives them. |
| fll_done, fll_timeout | output | 1 each | Frequency search flags, as section 3.6 gives them. |
| lock, no_signal | output | 1 each | Phase loop flags, as section 3.6 gives them. |
| tap_done, tap_fail, tap_edge | output | 1 each | Tap search flags, as section 3.6 gives them. |
| ready | output | 1 | Training ended, the logic in its run step. |
| prbs_errors | output | 16 | Saturating count of the PRBS checker's errors since ready rose, or since a clear by the host. |

A tick is 128 reference cycles, 1.024 us (module reference_timer,
TICK_CYCLES). The word clock's domain takes each toggle of the reference
timer as one tick, so every time-out and every frequency window keeps its
length in microseconds while the ring is off frequency. This section gives
each time-out in ticks, in microseconds, and in word clocks at 125 MHz.

### 3.3 Host port

The host writes a register by setting host_addr and host_wdata with host_we
high at a rising edge of ck4. The read data follow host_addr without a clock.
The host's inputs arrive 0.3 to 2.0 ns after ck4, and every output has 2.0 ns
after ck4, as the logic flow's constraints set them (design notes, section on
the logic flow). An address outside the map reads 0.

The following table gives the register map (module regs). The reset values
are those of a normal start, with the long-channel preset loaded.

| address | name | bits | reset | access | field |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 3:0 | 0x0000 | read and write | Restart, clear of the error count, PRBS31 select and loop hold, as the next table gives them. |
| 0x01 | STATUS | 15:0 | 0x1400 | read | Status flags and the sequencer's step, as section 3.6 gives them. |
| 0x02 | TERM | 4:0 | 16 | read and write | Termination code. |
| 0x03 | BAND | 2:0 | 0 | read and write | Ring band. A write takes effect outside the frequency step. |
| 0x04 | FINE | 8:0 | 256 | read | Ring fine code from the phase loop. |
| 0x05 | FRACTION | 11:0 | 0 | read and write | Fraction bits of the phase loop's integral. |
| 0x06 | WHOLE | 8:0 | 256 | read and write | Whole part of the phase loop's integral. A write also sets the fine code. |
| 0x07 | TAP0 | 3:0 | 15 | read and write | Filter tap 0 code. |
| 0x08 | TAP1 | 4:0 | 16 | read and write | Filter tap 1 code. A write takes effect while the tap search is idle. |
| 0x09 | TAP2 | 2:0 | 4 | read and write | Filter tap 2 code. |
| 0x0a | GSEL | 0 | 0 | read and write | Input buffer gain select. |
| 0x0b | RANGE | 12:8, 4:0 | 0x1f00 | read and write | Highest (bits 12:8) and lowest (bits 4:0) tap 1 code of the tap search. |
| 0x0c | GAINS | 15:8, 3:0 | 0x2004 | read and write | Integral gain (bits 15:8) in 1/4096 fine LSB a word and proportional gain (bits 3:0) in 1/4 fine LSB. |
| 0x0d | ERRORS | 15:0 | 0 | read | Saturating count of the PRBS checker's errors since ready rose or since a clear. |
| 0x0e | FREQUENCY | 11:0 | 0 | read | Word clocks counted in the frequency search's last window. |
| 0x0f | FOUND | 12:8, 4:0 | 0 | read | Highest (bits 12:8) and lowest (bits 4:0) code of the error-free tap 1 range that the tap search found. Both are 0 after a failed search. |
| 0x10 | GENERATOR | 15:0 | 0 | read | The PRBS generator's word, PRBS7 or PRBS31 as CONTROL selects, bit 0 the earliest. |
| 0x11 | MONITOR | 15, 11:0 | 0 | read | Miss flag (bit 15) and the last window's count (bits 11:0) of the frequency monitor. |

The following table gives the fields of CONTROL.

| bit | name | access | meaning |
|---|---|---|---|
| 0 | restart | write 1 | Restarts training from calibration. It reads 0 and acts for one word clock. |
| 1 | clear errors | write 1 | Clears the error count. It reads 0 and acts for one word clock. |
| 2 | PRBS31 | read and write | The checker and the generator follow PRBS31 at 1 and PRBS7 at 0. |
| 3 | loop hold | read and write | Holds the phase loop's integral and fine code at 1. |

A write to TERM sets the code at once, and a calibration that runs later
overwrites it. A write to WHOLE or FRACTION takes effect unless the frequency
search is seeding the phase loop in that word, and the running loop moves
the code again from the next word unless CONTROL's loop hold is set. A
preset load and a host write in the same word leave the host's value. The
checker counts one wrong bit three times, once in its own place and once in
each of the two places that predict from it.

### 3.4 Channel presets

The mode pin selects one of two presets (module regs). A preset loads in the
first word clock after reset and whenever the synchronised mode pin changes.
A trained start keeps the codes it was given at reset, and a later change of
the mode pin still loads a preset. The following table gives every code of
the two presets. Tap 1 is not in a preset, since the tap search finds it.

| code | long channel (mode 0) | short channel (mode 1) |
|---|---|---|
| tap 0 | 15 | 15 |
| tap 2 | 4 | 7 |
| gain select | 0 | 1 |
| lowest tap 1 code searched | 0 | 0 |
| highest tap 1 code searched | 31 | 31 |
| proportional gain | 4 (one fine LSB) | 4 (one fine LSB) |
| integral gain | 32 (1/128 fine LSB a word) | 32 (1/128 fine LSB a word) |

The short preset's tap 2 of 7 puts the best tap 1 code near mid range, where
the tap search's centre rule lands.

### 3.5 Bring-up sequence

The sequencer (module sequencer) takes the logic through the steps of the
following table after reset. The step's code reads in STATUS bits 14:12. Each
step ends as the table gives, and a time-out counts ticks from the step's
first word clock.

| code | step | action | ends when | time-out |
|---|---|---|---|---|
| 1 | common mode | cm_fast is high and the charger sets the pads' common mode. | cm_fast falls, 4000 reference cycles (32 us) after the reference domain's release (module reference_timer, COMMON_MODE_CYCLES). | none |
| 2 | calibrate | The termination search finds the code on the replica comparator. | cal_done rises. | The bracket walk stops after 20 ticks (module termcal, BRACKET_TICKS), 20.48 us or 2560 word clocks, and sets cal_timeout. |
| 3 | frequency | The band search, then the fine search against the reference. | fll_done rises. | 100 ticks (FREQUENCY_TICKS), 102.4 us or 12800 word clocks, set fll_timeout and step to the phase loop. |
| 4 | phase | The phase loop runs from the search's code. | Lock is set and the frequency monitor's first window is in range. | 10 ticks (PHASE_TICKS), 10.24 us or 1280 word clocks, without lock set no_signal. The step goes on waiting. |
| 5 | taps | The tap search sweeps tap 1 and applies its choice. | tap_done rises. | 40 ticks (TAPS_TICKS), 40.96 us or 5120 word clocks, stop the sweep, and the search applies the best code found so far. |
| 6 | run | ready is high and the checker counts errors. | Restart or reset. | none |
| 0 | restart | One word clock after a host restart. | The next word clock, to calibrate. | none |

In normal operation every step ends before its time-out. The frequency
search takes 89 ticks at most against its 100 (one tick to align, 2 ticks a
band for up to eight bands, and 8 ticks for each of the nine fine bits), and
the sweep of 32 codes takes 20 ticks against its 40. A tap 1 code takes 80
word clocks, 16 to settle (256 bits, SETTLE_WORDS) and 64 to count (1024
bits, COUNT_WORDS), and the chosen code is held for 127 word clocks
(APPLY_WORDS) before tap_done, while the phase loop re-centres. The
frequency monitor's window is 16 ticks (16.384 us, 2048 word clocks), and its
first verdict comes about 2100 words into the phase step.

A restart from the host goes from step 0 straight to calibration and skips
the common-mode hold. A trained start begins in the phase step with
cm_fast low, steps to run at lock without waiting for the monitor's window,
and skips the tap search.

The termination search is a binary search over five decisions, one every 8
word clocks (cal_clk is the word clock divided by 8), for the largest code
with cal_q high. A bracket walk then steps the code one at a time toward the
sign change and keeps the code that reads 0 at it. The frequency search
steps up from band 0, with fine at 256, until the band's count over 256
reference cycles reaches 256, then takes the band below when that band's
count lay nearer the target. It then finds the largest fine code whose count over 1024 reference
cycles is below 1024. While it runs, it seeds the phase loop with its fine
code.

### 3.6 Status flags

STATUS holds the sequencer's step and the flags. The following table gives
its bits.

| bit | flag | meaning in normal operation |
|---|---|---|
| 15 | lock_lost | 0. |
| 14:12 | step | The sequencer's step, as section 3.5 numbers it. |
| 11 | mode | The synchronised mode pin. |
| 10 | cm_fast | The synchronised cm_fast, 1 during the common-mode hold. |
| 9 | ready | 1 in the run step. |
| 8 | tap_edge | 0. |
| 7 | tap_fail | 0. |
| 6 | tap_done | 1 once the tap search has applied its code. |
| 5 | no_signal | 0. |
| 4 | lock | 1 while the lock detector holds lock. |
| 3 | fll_timeout | 0. |
| 2 | fll_done | 1 once the frequency search has ended. |
| 1 | cal_timeout | 0. |
| 0 | cal_done | 1 once the termination search has ended. |

The lock flag (module cdr) rises when eight words in a row hold at least 32
transitions, neither vote (early or late) is above three quarters of them,
each of the four data slicers has been seen at 0 and at 1, and the frequency
verdict is good. The detector judges each word one word after it arrives.
The frequency verdict is good when the search ended without a time-out or an
end code (or the codes are a trained start's) and no window of the monitor
has fallen outside 2048 ±4 counts (0.2 %, one count 488 ppm). Lock falls when
the frequency verdict fails, or when the eight-word rule fails for 64 words
in a row (HOLD_WORDS). Lock may come and go while the phase loop pulls in and
while the tap search tries codes that close the eye. The phase loop holds
until every data slicer has been seen at 0 and at 1 in eight words.

The following table gives each failure, the condition and time-out that set
its flag, and what the logic does next.

| flag | condition that sets it | time-out | what follows |
|---|---|---|---|
| cal_timeout | The bracket walk sees no sign change of cal_q, as when the reference resistor lies outside the trim range. | 20 ticks of the walk, 20.48 us or 2560 word clocks (module termcal). | cal_done rises too, the code stays at the end code nearer the target (31 or 0), and training goes on to the frequency step. |
| fll_timeout | The frequency search has not ended within its time-out, or it ended with the fine code at an end (0 or 511, module fll). | 100 ticks, 102.4 us or 12800 word clocks (module sequencer). | The sequencer steps to the phase loop. The frequency verdict stays bad, so lock cannot rise and no_signal follows. |
| no_signal | No lock has been seen in the phase step by its time-out, as with a silent line or a far end that the ring cannot reach. | 10 ticks, 10.24 us or 1280 word clocks. | The step goes on waiting. When lock rises with the frequency monitor's first window in range, no_signal clears and training goes on, so a late far end still trains. |
| tap_fail | No tap 1 code in the searched range counts 0 errors over 1024 bits. | none of its own | The search applies the code with the fewest errors (the first on a tie), FOUND reads 0, tap_done rises and the logic steps to run. |
| tap_edge | The longest error-free range starts at the lowest code searched or ends at the highest. | none of its own | The search applies the range's centre (the upper middle code of an even range), and the logic steps to run. The range may reach past the searched codes. |
| lock_lost | Lock falls while ready is high. | none (the lock rule's 64 words) | The flag holds until a restart or a reset. ready stays high and the loop keeps running. |
| MONITOR bit 15 | A frequency monitor window counts outside 2048 ±4. | one window, 16 ticks | Lock falls, since the frequency verdict fails. The miss flag holds while the phase loop is enabled. |

If the tap search's time-out of 40 ticks ends the sweep early, the search
applies the best result of the codes swept so far, with tap_fail and
tap_edge set as the table gives. A restart clears fll_timeout, no_signal and
lock_lost, and each step's start clears its own done and time-out flags.

### 3.7 Power-up and the common-mode fast start

The reference timer (module reference_timer) sets cm_fast while its reset is
asserted, and rst_n asserts that reset at once, without a clock. cm_fast
therefore rises as soon as rst_n is low and stays high while rst_n is held.
After rst_n rises, the reference domain's synchroniser releases the timer
two reference cycles later, and cm_fast falls 4000 reference cycles after
that (COMMON_MODE_CYCLES), 32 us at 125 MHz. The sequencer leaves the
common-mode step when the falling cm_fast reaches the word clock's domain
through a two-flop synchroniser. The logic bench on the synthetic parameter
folder saw 32.01 us of cm_fast and calibration starting at 32.05 us (design
review table, section 2.1, the finding on the coupling capacitors' common
mode).

The fast start needs no delay between power-up and the release of reset.
The reset input rst_n must be low from power-up, so that cm_fast is high
from the start, and it may be released as soon as the supply is up. Holding
reset longer only lengthens the charge. The count of 4000 cycles runs on
refclk, so a reference clock that starts after the release lengthens it
too. The blocks bench's common-mode deck ramps the supply, the bias current
and cm_fast together over 1 µs from power-up and lowers cm_fast 32 µs after
power-up, which is no longer than the hold that the logic gives. In that
deck the centre tap settles in 17.3, 20.4 and 13.2 µs at tt, slow and fast
(run C1, schematic), inside the 32 µs hold. The pad switches of 40 µm charge
the board's coupling capacitors within 21 µs at slow (the design notes,
section Pad and termination). A trained start holds cm_fast low from
reset (SKIP_COMMON_MODE) and has no common-mode step.

## 4. Operating conditions

The slice is rated for the conditions in the following table. The
characterisation in section 5 covers the three corners of the table after
it, and section 5.8 adds seven crossed corners.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 1.71 | 1.80 | 1.89 | V |
| junction temperature | −40 | 27 | 125 | °C |
| data rate | | 2 | | Gb/s |
| reference clock `refclk` | | 125 | | MHz |
| far end against the reference | −300 | | +300 | ppm |
| reference resistor on `rext` | | 400 | | Ω |
| delay from power-up to the release of `rst_n`, `rst_n` low from power-up (section 3.7) | 0 | | | µs |

The corners of the characterisation are those that the check runs.

| corner | process | supply (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal |
| slow | ss | 1.71 | 125 | high |
| fast | ff | 1.89 | −40 | low |

The far end is the project's bench transmitter: 800 mVppd differential
into a matched 100 Ω load (±0.4 V a side open circuit behind 50 Ω), with
80 ps edges (10 % to 90 %). The pad and its ESD are 200 fF at each end of
the channel. The two channels are the project's own models (section 8),
and no compliance with a standard is claimed.

| channel | what it is | loss at 1 GHz |
|---|---|---|
| long | 80 cm of FR4 stripline (tan δ 0.02) through two connectors | 16.25 dB |
| short | a 10 cm trace plus two package traces with via stubs | 4.25 dB |

Both losses are taken between 50 Ω ports with the pads left out, from the
channel test's ngspice run (`make channel-test`).

![Loss of the long and short channels](channel_loss.png)

## 5. Characterisation

### 5.1 How the figures were made

Every figure in this section names the run that made it and says where it
comes from. The following table gives the three sources.

| source | what it means |
|---|---|
| extracted | Transistors in ngspice, with the filter simulated from its drawn layout's extraction (capacitance only, parallel unit copies folded) and every other analog block from its schematic with estimated wire loads. |
| schematic | Transistors in ngspice on a run that does not hold the filter. |
| model | The project's C++ link model around the Verilated logic, fed by transistor runs of the blocks at the same corner (the filter extracted). |

The transistor lane carries PRBS7 from the bench transmitter through the
channel, the pads and the whole analog top, with `hemmer_tap_logic` closing
the phase loop through ngspice's d_cosim. It starts from the codes that the
same logic found on the model, and it compares the bits from the
deserialiser's first full word of data. Such a run of a few hundred bits
proves no low error rate, and ngspice's devices are silent in transient, so
the lane's errors are a count over the bits simulated and nothing more.

Error counts from the model are estimates with no noise in the decisions.
Its eyes and margins at 1e-12 are estimates from the statistical eye of
random data, which takes the distribution of every cursor of the pulse,
with 2 ps rms random jitter, the slicers' and the path's offsets drawn with
seed 1 at 8.24 mV and 11.53 mV sigma, and, where a figure says so, the eight
clock edges drawn with seed 1 at 14.23 ps sigma (run E1, the clock edges'
mismatch run). Each such figure stands beside the same figure for the 127
patterns of PRBS7.

The runs behind this section are these.

| run | what it is | commit |
|---|---|---|
| CI b471eed | the clean-clone CI run of commit b471eed: the blocks bench and the long lane at tt, slow and fast, the filter's own configuration, the mismatch rows, the logic bench and the flow | b471eed |
| CI 1e1bf13 | the clean-clone CI run of commit 1e1bf13, the same benches before the phase loop's rework and the block decks' cuts | 1e1bf13 |
| C1 | `signoff sim signoff/hemmer_tap.toml blocks` and `lane` at tt, slow and fast, one run a corner, each with its own folder | 52f89bb |
| C2 | the lane over the short channel (`make lane-short`) at tt, slow and fast | 6e05f1b |
| K2 | `make cross-corners`, the blocks and the model at six crossed corners | 1f73d4b |
| K3 | `python3 tools/cross_corners.py ff_hot_high`, the same at the seventh crossed corner alone | eb1ad7d |
| H3 | `make drift`, with the model's folders of run L5's lanes at each corner | a620faf |

Commit 1e1bf13 holds the filter with tap 1's longer pairs (section 6.5)
and the phase loop with the integral a word late (section 6.12). Commit
b471eed holds the same filter and a phase loop whose fine code equals that
loop's at every word (section 6.12), with the block decks' shorter settling
and coarser steps (the design notes, section The check's time, entries 17
to 22). Its blocks bench printed the block figures of CI 1e1bf13 that this
section gives, to their printed digits, but for the tap spacing at fast
(521.8 ps in place of 521.9). Runs C1,
C2 and K2 hold the filter before that change, and C1 and C2 the loop before
it. The short channel's transistor lane (C2) was not run again on this
design, and its figures in section 5.3 are the earlier design's.

### 5.2 Long channel

The following table gives the lane over the long channel at the long preset
with the far end 300 ppm fast. The transistor figures are from the lanes of
run CI b471eed (extracted) and the model figures from the blocks bench of
the same run, whose four trainings cover both far-end offsets.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| errors in the bits compared | 0 in 144 | 0 in 144 | 0 in 144 | extracted |
| bits from the data's first bit to the lock flag | 147 | 147 | 146 | extracted |
| eye height at the slicer inputs (PRBS7) | 140.7 mVppd | 108.5 mVppd | 159.2 mVppd | extracted |
| eye width at the slicer inputs (PRBS7) | 0.880 UI | 0.808 UI | 0.819 UI | extracted |
| the model's eye height at the lane's codes (PRBS7) | 156.1 mVppd | 119.0 mVppd | 173.8 mVppd | model |
| the model against the transistors, eye height | 10.9 % | 9.7 % | 9.2 % | model and extracted |
| tap 1 chosen (trained on the model) | 21 | 23 | 20 | model |
| termination code | 15 | 28 | 4 | model |
| ring band and fine code | 4, 285 | 7, 208 | 1, 261 | model |
| phase loop's dither over the compared words | 0.032 UIpp | 0.030 UIpp | 0.045 UIpp | extracted |
| energy of the analog lane | 13.3 pJ/bit | 10.8 pJ/bit | 16.2 pJ/bit | extracted |
| supply current of the analog lane | 14.8 mA | 12.7 mA | 17.2 mA | extracted |

The eye height and width are those of the slicer inputs over the compared
bits, measured at the best phase. The lane starts from the integral that
the training on the model ends with, which the logic now reports a word
ahead of its earlier register. At slow that integral was 856,032 in place
of CI 1e1bf13's 856,064, one integral step lower, which puts the start's
fine code at 208 in place of 209. With that start and the block decks'
cuts, the slow lane's eye read 108.5 in place of 107.7 mVppd and its dither
0.030 in place of 0.017 UIpp. No run separates the two causes. The figure below is the eye of run CI 1e1bf13 at tt, whose
figures at tt this run repeated.

![Eye at the slicer inputs, long channel, tt, extracted filter, run CI 1e1bf13](eye_tt.png)

The energy counts the analog lane's supply, clock buffers and divider
included, and leaves out the kit buffers that
drive the analog top's control inputs in the bench.

The following table gives the model's figures over the long channel from
the same run's blocks bench. Each training receives 10^6 bits after its
training ends, at +300 and at −300 ppm. The eyes at 1e-12 are for random
data and the PRBS7 eyes for PRBS7's 127 patterns, both at the codes of the
+300 ppm training.

| figure (model estimate) | tt | slow | fast |
|---|---|---|---|
| errors over the bits received after training | 0 in 2 × 10^6 | 0 in 2 × 10^6 | 0 in 2 × 10^6 |
| training time from reset, worse of ±300 ppm | 157.8 µs | 162.9 µs | 151.6 µs |
| inner eye at 1e-12, random data | 118.3 mVppd | 81.8 mVppd | 134.7 mVppd |
| inner eye, PRBS7 | 152.1 mVppd | 118.9 mVppd | 179.6 mVppd |
| eye width at 1e-12, random data, no jitter | 0.752 UI | 0.703 UI | 0.757 UI |
| eye width, PRBS7 | 0.879 UI | 0.839 UI | 0.873 UI |
| margin at 1e-12, random data, clock edges drawn | 0.183 UI | 0.097 UI | 0.213 UI |
| margin at 1e-12, random data, edges nominal | 0.212 UI | 0.122 UI | 0.218 UI |
| margin at 1e-12, PRBS7, clock edges drawn | 0.236 UI | 0.181 UI | 0.250 UI |
| margin at 1e-12, PRBS7, edges nominal | 0.258 UI | 0.206 UI | 0.262 UI |
| phase loop's dither, worse of ±300 ppm | 0.092 UIpp | 0.091 UIpp | 0.088 UIpp |
| tap 1's error-free range and the code chosen | 13 to 29, 21 | 16 to 30, 23 | 12 to 26, 19 |
| eye at the chosen code against the best code's | 98.1 % | 95.2 % | 100.0 % |

The margin is the least distance of the data slicers' sampled phases from
their bathtubs' ends at 1e-12. At the slow corner the random-data eye at
1e-12 is under the transistor lane's 100 mVppd of PRBS7, and the margin with
the edges drawn is under the 0.2 UI that the design aims for (section 9).

### 5.3 Short channel

The following table gives the lane over the short channel at the short
preset (tap 0 = 15, tap 2 = 7, the input buffer at half gain) with the far
end 300 ppm fast. The transistor figures are from run C2 (extracted), each
corner's lane trained on the model from its own block runs and closed by the
logic in d_cosim, as over the long channel. The model's eye beside them is
at the lane's codes.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| errors in the bits compared | 0 in 160 | 0 in 144 | 0 in 144 | extracted |
| bits from the data's first bit to the lock flag | 171 | 156 | 155 | extracted |
| eye height at the slicer inputs (PRBS7) | 273.7 mVppd | 270.7 mVppd | 249.5 mVppd | extracted |
| eye width at the slicer inputs (PRBS7) | 0.900 UI | 0.915 UI | 0.873 UI | extracted |
| the model's eye height at the lane's codes (PRBS7) | 277.5 mVppd | 285.4 mVppd | 255.5 mVppd | model |
| the model against the transistors, eye height | 1.4 % | 5.4 % | 2.4 % | model and extracted |
| the model's lock phase against the transistor pulse's eye centre | −0.106 UI | −0.069 UI | +0.177 UI | model and extracted |
| tap 1 chosen (trained on the model) | 16 | 16 | 15 | model |
| phase loop's dither over the compared words | 0.035 UIpp | 0.026 UIpp | 0.044 UIpp | extracted |
| energy of the analog lane | 13.3 pJ/bit | 10.8 pJ/bit | 16.2 pJ/bit | extracted |

The figure below is the eye of run C2 at tt.

![Eye at the slicer inputs, short channel, tt, extracted filter, run C2](eye_short_tt.png)

The short channel leaves the eye more than twice as high as the long one at
every corner. The model's lock phase sits up to 0.18 UI from the transistor
pulse's eye centre on this channel, against 0.04 UI on the long one. The
lane starts its data at the model's lock phase and the logic's loop pulls
it in, and the eye is wide enough that no bit was wrong.

The following table gives the model's figures over the short channel from
the blocks bench of run CI 1e1bf13, on this design, in the same form as
those of section 5.2.

| figure (model estimate) | tt | slow | fast |
|---|---|---|---|
| errors over the bits received after training | 0 in 2 × 10^6 | 0 in 2 × 10^6 | 0 in 2 × 10^6 |
| training time from reset, worse of ±300 ppm | 157.8 µs | 162.9 µs | 151.6 µs |
| inner eye at 1e-12, random data | 268.2 mVppd | 273.2 mVppd | 245.6 mVppd |
| inner eye, PRBS7 | 282.2 mVppd | 288.9 mVppd | 259.0 mVppd |
| eye width at 1e-12, random data, no jitter | 0.878 UI | 0.882 UI | 0.861 UI |
| eye width, PRBS7 | 0.898 UI | 0.908 UI | 0.881 UI |
| margin at 1e-12, random data, clock edges drawn | 0.310 UI | 0.296 UI | 0.313 UI |
| margin at 1e-12, random data, edges nominal | 0.335 UI | 0.321 UI | 0.327 UI |
| margin at 1e-12, PRBS7, clock edges drawn | 0.310 UI | 0.297 UI | 0.296 UI |
| margin at 1e-12, PRBS7, edges nominal | 0.339 UI | 0.327 UI | 0.330 UI |
| phase loop's dither, worse of ±300 ppm | 0.090 UIpp | 0.089 UIpp | 0.104 UIpp |
| tap 1's error-free range and the code chosen | 0 to 31, 16 | 0 to 31, 16 | 0 to 30, 15 |
| eye at the chosen code against the best code's | 95.5 % | 99.5 % | 98.4 % |

On the short channel the error-free range of tap 1 starts at code 0 at
every corner, so the tap search sets `tap_edge` in normal operation on this
channel (section 3.6). The search still takes the range's centre, and the
eye there is at least 95 % of the best code's. The range reaches below the
searched codes because the short channel needs little of the negative tap
at the short preset.

### 5.4 Termination, filter and tap spacing

The following table gives the figures of the front end that do not depend on
the channel. Return loss is the least differential return loss at the pad
from 10 MHz to 1 GHz at the termination code the logic's calibration chose
on the model. The boost is the gain of the input buffer and the filter
together, from the buffer's input, at 1 GHz relative to DC, so it includes
the buffer's roll-off.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| return loss at the calibrated code | 25.5 dB (code 15) | 25.4 dB (code 28) | 25.7 dB (code 4) | schematic, CI 1e1bf13 |
| return loss at codes 0 and 31 | 18.3, 18.7 dB | 14.3, 25.1 dB | 24.6, 14.1 dB | schematic, CI 1e1bf13 |
| pad capacitance beyond the pad at codes 0 and 31 | 108.3, 61.1 fF | 133.0, 82.3 fF | 101.9, 59.5 fF | schematic, CI 1e1bf13 |
| centre tap settled after power-up, cm_fast held | 17.3 µs | 20.4 µs | 13.2 µs | schematic, CI 1e1bf13 |
| boost at the lowest-boost codes (15, 0, 7) | −4.12 dB | −4.93 dB | −4.15 dB | extracted, CI 1e1bf13 |
| boost at the highest-boost codes with DC gain ≥ 0.1 V/V | 20.2 dB (tap 2 = 5) | 16.4 dB (tap 2 = 3) | 21.4 dB (tap 2 = 7) | extracted, CI 1e1bf13 |
| gain at 1 GHz at those codes | +2.07 dB | +0.06 dB | +3.05 dB | extracted, CI 1e1bf13 |
| highest boost of the drawn filter alone | 19.4 dB | 14.8 dB | 20.7 dB | extracted, CI 1e1bf13 |
| tap spacing, worse of pairs 1 to 2 and 3 to 4 | 475.4 ps | 539.0 ps | 521.9 ps | extracted sections, schematic ring, CI 1e1bf13 |
| clock edges' largest error from k × 250 ps, no mismatch | 0.90 ps | 1.08 ps | 0.78 ps | schematic, CI 1e1bf13 |
| ring's fine LSB, largest | 645 ppm | 652 ppm | 646 ppm | schematic, CI 1e1bf13 |
| ring's fine range spare below and above the lock code | 21.4 %, 13.2 % | 15.1 %, 16.5 % | 20.4 %, 15.4 % | schematic, CI 1e1bf13 |

The boost range thus runs from below −4 dB to above 16 dB at each of the
three corners. The tap spacing is the 50 % delay of a step through two
sections, with the ring locked at 500 MHz at the corner's code.

### 5.5 Offsets

The slice has no offset trim. The following table gives the offsets from
40 mismatch samples at tt with fixed seeds.

| figure | sigma | source |
|---|---|---|
| one slicer's untrimmed offset | 8.24 mV | schematic, CI 1e1bf13 |
| the input buffer's and the filter's offset at the slicer inputs, long preset | 9.49 mV | extracted, CI 1e1bf13 |
| the same on the schematic filter, the same seeds | 11.53 mV | schematic, run P12 on commit 61ee47d |
| the two together, with the larger path figure | 14.2 mV | computed from the two |

Each drawn layout of the filter draws the 40 samples of its extraction
afresh, since Magic writes the devices in an order that follows the drawing
and the fixed seeds then fall on other devices. The same design read 9.49
and 11.53 mV on its extraction and its schematic, and the model draws the
path's offset at the larger figure (section 9).

### 5.6 Margin at 1e-12 and bathtubs

The figure below gives the model's bathtubs at tt for both channels, at the
codes of the +300 ppm trainings of run C1's blocks bench, on the filter and
loop before tap 1's longer pairs and the late integral, with 2 ps rms
random jitter and the clock edges drawn. Each curve is one data slicer's
error rate against its sampling phase, for random data (solid) and for
PRBS7 (dashed), and the bold curves are those of the slicer that sets the
margin.

![Bathtubs on the link model at tt, long and short channels](bathtub_tt.png)

The following table gives where the curves of the slicer that sets the
margin cross 1e-12, from the same runs (`make plots`, 10^6 bits after
training, model estimates). Phases are in UI from that slicer's PRBS7 eye
centre.

| figure | long channel | short channel |
|---|---|---|
| slicer that sets the margin | 0 | 0 |
| random data crosses 1e-12 at | −0.257 and +0.267 UI | −0.454 and +0.302 UI |
| PRBS7 crosses 1e-12 at | −0.314 and +0.323 UI | −0.458 and +0.302 UI |
| phases the slicer sampled after training | −0.010 to +0.076 UI | −0.094 to −0.006 UI |
| margin at 1e-12, random data | 0.191 UI | 0.308 UI |

On the long channel the bathtub of random data is 0.11 UI narrower than
PRBS7's, since the pulse's tail runs past PRBS7's longest run. On the short
channel the two nearly agree. On both channels the loop's sampled phases
sit about 0.03 UI late of the bathtub's middle and spread over 0.09 UI, so
the later end sets the margin.

### 5.7 Training

The trace below is the long channel's training on the model at tt with the
far end 300 ppm fast, from the blocks bench of run CI 1e1bf13. It shows the steps of the
bring-up sequence (section 3.5) with the codes as they settle.

![Training trace on the link model, long channel, +300 ppm, tt](training_tt.png)

### 5.8 Crossed corners

Run K2 (`make cross-corners` on commit 1f73d4b) runs the blocks at six
corners that cross the rated ranges, with the filter from its folded
extraction and every other block from its schematic, and then trains the
link model at each corner from that corner's own block runs, as the blocks
bench does at the three corners of section 5. `doc/cross_corners.md` gives
each of its checks. K2 ran on the filter before the path offset's repair
(tap 1's pairs at W 1 / L 0.25), the filter of runs K1 and C1. Run K3
(`python3 tools/cross_corners.py ff_hot_high` on commit eb1ad7d, the
present filter) makes the same runs at a seventh corner, ff_hot_high, the
crossing of fast transistors with 1.89 V and 125 °C that K2 does not run.
The following table gives the corners.

| corner | process | supply (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | −40 | high |
| ff_hot | ff | 1.71 | 125 | low |
| ff_hot_high (K3) | ff | 1.89 | 125 | low |
| ss_high | ss | 1.89 | 27 | low |
| ff_low | ff | 1.71 | 27 | high |
| sf | sf | 1.80 | 27 | nominal |
| fs | fs | 1.80 | 27 | nominal |

The following table gives the main figures at each corner. The block
figures are transistor runs, and the training, error and margin figures
come from the model fed by them. Each training is followed by 10^6 bits
compared with no noise in the decisions, and each margin is an estimate
from the statistical eye of random data with the clock edges drawn at run
E1's sigma and 2 ps rms random jitter.

| figure | ss_cold | ff_hot | ff_hot_high (K3) | ss_high | ff_low | sf | fs |
|---|---|---|---|---|---|---|---|
| return loss at the calibrated code (dB) | 25.37 | 25.55 | 25.65 | 24.82 | 26.23 | 25.91 | 25.07 |
| lowest boost (dB) | −5.91 | −3.21 | −3.42 | −4.78 | −4.23 | −4.18 | −4.09 |
| highest boost with DC gain ≥ 0.1 V/V (dB) | 22.89 | 15.03 | 16.81 | 17.31 | 19.43 | 18.36 | 18.91 |
| tap spacing, worst of four (ps) | **622.0** | **421.2** | **430.1** | **446.1** | **564.4** | 474.1 | 456.3 |
| slicer delay at 10 mV (ps) | 359.6 | 269.4 | 238.1 | 300.6 | 263.8 | 287.3 | 277.6 |
| clock edges' largest error, no mismatch (ps) | 1.13 | 0.97 | 0.89 | 0.94 | 0.88 | 1.03 | 0.81 |
| training, longest of four (µs) | 162.9 | 151.6 | 151.6 | 151.6 | 159.8 | 157.8 | 157.8 |
| errors in 10^6 bits after each of four trainings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| margin at 1e-12, long channel, worse of ±300 ppm (UI) | 0.142 | 0.127 | 0.120 | 0.195 | 0.150 | 0.192 | 0.194 |
| margin at 1e-12, short channel, worse of ±300 ppm (UI) | 0.243 | 0.310 | 0.306 | 0.290 | 0.292 | 0.303 | 0.302 |

K2 recorded the same 12 failing checks as K1, in 228 ngspice runs. The tap
spacing falls outside 450 to 550 ps at four of the six corners (bold), and
outside the design's 500 ± 25 ps at all six. The sections lag the ring at
ss_cold and ff_low and lead it at ff_hot and ss_high. On the schematic
filter (the run of commit 58c227f) only ss_cold missed 450 to 550 ps, at
614.0 ps. The drawn sections thus track the ring over the corners less
closely than the schematic's did, as their gap of about 60 ps from tt to
slow in section 5.4 already shows (31 ps on the schematic). The cause is
not traced, and the item stands open in section 9. At ff_hot the ring's
top code runs at 947.6 MHz, above the divider's 900 MHz budget, though the
divider still starts there, and the centre tap had not settled by the
deck's 50 µs against the training's 32 µs. K3 recorded 4 failing checks
at ff_hot_high, in 39 ngspice runs: the tap spacing at 430.1 ps against the
row and the design's 500 ± 25 ps, the ring's top code at 982.1 MHz, where
the divider still starts, and the centre tap not settled by 50 µs. Every
other block check passed at every crossed corner.

The model answers what the spacing costs. At every crossed corner the
logic calibrates, locks and finds its tap within 163 µs and then receives
10^6 bits with no error on both channels at both far-end offsets, so 622 ps
of spacing at ss_cold costs margin and budget, not the link. It costs
margin. Over the long channel the margin at 1e-12 is 0.142 UI at ss_cold,
0.150 UI at ff_low, 0.127 UI at ff_hot, where the spacing is 16 % short,
and 0.120 UI at ff_hot_high, where it is 14 % short, against 0.192 and
0.194 UI at sf and fs, the two corners that hold the spacing's row, and
0.195 UI at ss_high.

### 5.9 Drift over temperature

The link model trains at one end of the temperature range and then keeps
receiving while its ring table moves in equal steps to the table of the
other end, with the lock flag, the errors, cycle slips and the fine code's
spare watched throughout. Run H3 made twelve such runs with the phase loop
whose integral takes its step a word late, from −40 to 125 °C and back at
tt, ss at 1.71 V and ff at 1.89 V, with the far end at +300 and −300 ppm,
over the long channel. The ring tables come from the ring table deck on the
transistor schematic at each temperature, and the model's other parameters
from the folders of run L5's lanes of the same corner (commit a620faf, the
filter before tap 1's longer pairs). The following table sums the runs,
which `doc/drift.md` gives one a row. Run H1, the loop before, held 12 of
12 on run C1's folders as well.

| figure (model estimate) | result |
|---|---|
| runs that held lock with no error and no slip | 12 of 12 |
| bits received after training, all runs together | 3,833,856 |
| the ring's drift at the trained code from one end to the other | 0.5 % to 1.6 % |
| least spare of the fine range to its nearer end | 12.1 %, against the budget of 1 % |

The bits of each run are compared with no noise in the decisions, so the
figures are a count over the bits simulated.

## 6. Blocks

This section describes the blocks of the analog lane, the receiver logic and
the link model. The pins of the analog top, the logic's ports, the host
registers, the channel presets, the status flags and the bring-up sequence are
in section 3 and are not repeated here.

Every figure says where it comes from. "Schematic" means a block's transistors
with estimated wire loads in ngspice, "extracted" means the filter simulated
from its drawn layout's extraction, and "model" means the link model of
section 6.13. A figure that names no run is a design figure of the schematic,
as the block's netlist records it beside its device. Runs named by a letter
and a number, such as B1, P4 and E1, are those of the design notes. The
corners tt, slow and fast are those of section 4.

Every hand-written cell follows the same conventions, which its figures
assume. A single finger has ad = as = 0.29*W and pd = ps = 2*(W + 0.29).
Fingered devices share their inner diffusions, with the drain on the inner
strips and the source on the outer ones, and m=N copies each carry their own.
The capacitors named Cw are estimated wire loads, which go when the block is
drawn. Every ratioed device (mirrors, tap slices, bleeds) is m= copies of one
unit device, and lvt devices are single-finger, since the kit's size bins are
chosen for each instance and not for each finger (the design notes, section
Input buffer and filter, entry 1).

### 6.1 Analog top (afe)

Netlist: `analog/afe.spice`.

hemmer_tap_afe is the analog top of the receiver slice. It joins the leaf
cells into the lane, from the pad pair to the deserialiser's 8 data and 8 edge
bits at 250 MHz, together with the ring, its clock buffers, the divider and
the bias. Its pins are in section 3.

The top sits a level above the leaf cells. The decks read it with `.include`,
and the sign-off tool supplies the leaf cells, which are rx_pad, term, inbuf,
ctf, cml_stage, clkbuf, slicer, div4, deser and bias. The ring is a level
above cml_stage, and the decks include it as well.

The signal enters at the pad and passes through rx_pad into term, which
terminates each side in 50 ohm to its centre tap ct and couples the signal on
through MIM capacitors. From term it passes through inbuf into ctf, whose
three taps (+, −, +) sit on sections that copy the ring's stage. The filter
drives the eight slicers from one pair of summer outputs, and the deserialiser
delivers d8 and e8 at 250 MHz.

The ring has four stages, and its eight crossings lie 250 ps apart at 500 MHz.
Eight clkbufs take one crossing each and use its rising edge only. Slicer k
samples on crossing k. An even k gives the data bit d(k/2), and an odd k gives
the edge bit e((k−1)/2). The divider runs on crossing 0 and feeds the
deserialiser. The following table gives each phase, the ring outputs on its
clkbuf's inputs in_p and in_n, its slicer's bit and its other loads.

| phase | clkbuf inputs | slicer bit | other loads |
|---|---|---|---|
| 0 | ckp0, ckn0 | d0 | div4's clock input and a deserialiser dummy |
| 1 | ckp1, ckn1 | e0 | deserialiser dummy |
| 2 | ckp2, ckn2 | d1 | deserialiser dummy |
| 3 | ckp3, ckn3 | e1 | deserialiser clock of capture B and the merge |
| 4 | ckn0, ckp0 | d2 | deserialiser dummy |
| 5 | ckn1, ckp1 | e2 | deserialiser dummy |
| 6 | ckn2, ckp2 | d3 | deserialiser dummy |
| 7 | ckn3, ckp3 | e3 | deserialiser clock of capture A |

The bias block is one V/R reference. It gives a 20 uA output to each block and
160 uA to the clkbufs, and it feeds the ring a share of its own (section
6.11).

The capacitors between the blocks are estimated wire loads, which go when the
blocks are drawn. The following table gives them.

| route | estimate | load in the netlist |
|---|---|---|
| summer outputs to the eight slicers | about 150 um of paired route | 20 fF a side |
| each ring output to its two clkbufs | about 60 um | 6 fF, in `analog/ring.spice` |
| each clkbuf to its slicer and the deserialiser | about 80 um | 8 fF |

The ring's routes sit in the ring's own netlist, so that the ring's bench and
the lane carry the same load. When they sat in the analog top alone, the first
lane at tt ran the ring 1.7 % slow against its own bench, 2034 ps against 2000
ps at band 4 fine 86, and made 65 errors in 201 bits (the design notes,
section The lane, entry 1).

### 6.2 Pad and ESD (rx_pad)

Netlist: `analog/rx_pad.spice`.

rx_pad is the receiver's pad pair, with pad metal and dual ESD diodes on each
side. Each side has the bond pad, a diode to vss for negative zaps, a diode to
vdd for positive zaps, and then one square of metal 1 to the termination's
input.

The following table gives the parts of one side.

| part | construction | value |
|---|---|---|
| pad metal | 70 x 70 um of met5 over the met4 to met1 stack to the substrate | 90 fF, an estimate |
| diode to vss | sky130_fd_pr__diode_pw2nd_05v5_esd, two 30 x 1 um n+ stripes in p-well, a junction of 60 um2 with a perimeter of 124 um, at 0.45 V reverse | 110 fF together with the diode to vdd |
| diode to vdd | sky130_fd_pr__diode_pd2nw_05v5_esd, two 30 x 1 um p+ stripes in n-well with the n-diode's outline, at vdd − 0.45 V reverse | 110 fF together with the diode to vss |
| pad to termination | one square of metal 1, 20 um wide | 0.12 ohm |

The total per side at 0.45 V, the centre tap's voltage, is 200 fF at tt. The
diodes are kept to about half of the total, so that it stays within 10 % over
the corners, since their junction capacitance moves with process and
temperature. The total read 199 / 217 / 181 fF per side at tt / slow / fast
(the design notes, section Pad and termination, entry 6).

Each diode is two stripes. Stripes keep the perimeter, which is the current
path, long and the area, which is the capacitance, small.

The diodes are the kit's ESD variant, with 1.1 ohm in series and no internal
resistor node. The plain diode's series resistance scales to about 1e-11 ohm
at this area, and its rounding put a false 7.6 uA on the pad at DC, which
pulled the centre tap from 0.45 V to 0.23 to 0.30 V (term_cm.sp, every
corner). With the variant the pad carries 0.8 pA (the design notes, section
Pad and termination, entry 6). The variant's area parameter is scaled by 1.54
inside the kit, so area=39 is 60 um2.

The square of metal 1 is the kit's metal resistor, so that pad_p and in_p (and
pad_n and in_n) stay two nets for LVS. Its 0.12 ohm is 0.25 % of the 50 ohm
leg and lies outside the calibration loop.

### 6.3 Termination and calibration (term)

Netlist: `analog/term.spice`.

term is the trimmed 50 ohm termination with its calibration and the coupling
to the input buffer. It terminates each pad in a trimmed leg to the centre tap
ct, holds ct at vdd/4, couples the signal to the input buffer through MIM
capacitors, compares a replica of the termination with the reference resistor
on rext, and charges the board's coupling capacitors at power-up while cm_fast
is high.

Each side is a fixed leg and five trim legs of 1, 2, 4, 8 and 16 resistor
units in parallel from the pad to ct, each trim leg switched by one bit of the
code. Each side's resistance is R = 1 / (G0 + code x Gu), so a higher code
gives a lower resistance. The switches sit at the ct end, so that their drains
reach the pad only through the leg resistors, and each switch carries 15 % of
its leg, which keeps its corner spread out of the total. The fixed leg is two
wide segments. Their heads are 59 ohm each, and the fixed leg is kept to few
and wide resistors. The segments' length centres the trim range. With 5.73 x 1
um segments the slow corner balanced at code 29 of 31, and with 0.89 um
segments the balance lies at code 27 at slow, 14 at tt and 3 at fast (the DC
code sweep, the design notes, section Pad and termination, entry 5).

The centre tap ct is held at vdd/4 by four equal resistor units carrying 20
uA. The 10 pF capacitor on ct is the common-mode return and the reservoir for
cm_fast.

The coupling capacitors are 5.8 pF per side, a 69 kHz corner with 400 kohm.
The 400 kohm bias resistors, 0.35 um wide, have about 1 fF to substrate. They
tie the input buffer's inputs to a node at 2/3 vdd, the buffer's 1.2 V input
common mode. Each capacitor's bottom plate carries an estimated 40 fF to
substrate.

The calibration compares a replica with the reference resistor on rext. The
replica stands at 8 x the termination, with its switches on top at 0.45 V, and
takes the same code. One 40 um PMOS switch feeds both through 1.2 kohm
resistors that put both nodes near vdd/4. It carries 2.3 mA, which drops 60 mV
common to both feeds. The replica's feed is 1 % shorter, so that the search's
last code with cal_q high lies within 1 % of the target. A feed 3 % shorter
had moved the balance by 3 %, since the node voltage is as sensitive to the
feed as to the replica, 0.75 each (the DC code sweep at tt, the design notes,
section Pad and termination, entry 4). The feed is on only while cal_clk is
high and a few ns after it falls. An inverter of L 0.5 into 0.2 pF holds it 3
to 9 ns past the falling edge of cal_clk. An inverter of 0.42/2 um took about
30 ns and left the feed on through the whole low phase (term_cal.sp at tt, the
design notes, section Pad and termination, entry 2).

The comparator is a PMOS-input StrongARM, because an NMOS pair has almost no
overdrive at 0.45 V at slow. It decides on the falling edge of cal_clk, and a
NOR latch holds its decision for cal_q. Section 3 gives cal_q's sense and
timing. Its pair is 6/0.4 um, and each input carries a 5 pF MIM, for a
kickback of 2.5 mV that is equal on both inputs. Before the MIMs the pair
kicked the replica node up by 26 mV and the rext node, which has 2 pF of pin
capacitance, by only 3 mV, and the comparator said "high" at 4 mV below
balance (a probe of term_cal.sp at tt, code 15, the design notes, section Pad
and termination, entry 1).

The cm_fast charger holds a node at a copy of the vdd/4 reference and joins it
to both pads and to ct while cm_fast is high. Every part of it is off and
draws nothing while cm_fast is low. An OTA with a 40 uA tail drives a PMOS
pass device of W 120, which carries 15 mA at the start of the charge, and a 40
uA bleed keeps the pass device in its loop. The pad switches have their drains
on the pads. At 40 um they add 25 fF there when off and still charge the
board's capacitors within 21 us at slow. At 75 um they had put 47 fF on each
pad, 155 fF at slow and code 0 against the 150 fF budget (the design notes,
section Pad and termination, entry 7). The switch on ct is 200 um (8 ohm). At
400 um it dumped enough channel charge on ct as it opened to kick the pads'
common mode by more than 10 mV (the design notes, section Pad and termination,
entry 8). The centre tap's settling after power-up is in section 3.

Three decks measure the block on transistors. The calibration deck
(`benches/blocks/term_cal.sp`) runs the calibration and gives the highest code
with cal_q high, where the logic's binary search ends, with −1 when no code
has cal_q high and 31 when all do. It finds the balance from a DC difference
per code, replica less rext with the feed on, and runs the comparator at its
real clock only on the eight codes around it. Further out the DC difference is
many times the comparator's offset and kickback, so cal_q there is the DC
sign. A code where the comparator and a DC difference over 10 mV disagree
stops the run. cal_clk rises at 8 ns and is high 32 ns in a 64 ns period. The
impedance deck (`term_rl.sp`) gives the least return loss, the capacitance
that term adds at each pad at 1 GHz, and the differential resistance at DC.
The power-up deck (`term_cm.sp`) gives the last time the pads' common mode is
more than 10 mV from its final value, with 100 nF coupling capacitors and an
idle transmitter of 50 ohm per side on the board.

### 6.4 Input buffer (inbuf)

Netlist: `analog/inbuf.spice`.

inbuf is a CML input buffer with a two-step gain preset, selected by gsel. It
takes the coupled signal at 1.2 V common mode and drives section 1 and tap 0
of the filter at the common mode that they need.

The input pair is lvt, so that its sources sit near 0.42 V at a 1.2 V input
common mode and the tails keep their headroom. Four single-finger W 5 devices
a side give a gm near 7 mS. Each split tail is 40 copies of the reference, 0.8
mA a side. Their Vdsat is near 0.15 V against 0.41 V of source voltage. The
degeneration is a fixed leg of 2 x 815 ohm between the sources, which alone
sets the lower gain with gsel at 1, and a switched leg of 2 x 604 ohm in
parallel, which is in with gsel at 0. Section 3 gives the two gains. The
switch sits at the switched leg's midpoint, where the differential signal is
nil, and its W of 20 keeps it near 20 ohm against the 1.2 kohm leg.

The loads are one wide res_high_po of 556 ohm a side. The bleeds carry about
0.4 mA of each side's 0.8 mA, so that the output common mode sits at 1.54 V as
the filter's sections hand on, while the pair steers fully only at 0.85 V of
input. The bleed diode is W 8 / L 0.5, for a low Vdsat in the 0.26 V of
headroom. Without the bleeds the pair steered fully at 0.51 V, bound by the
output common mode that section 1 needs, and the buffer compressed 0.41 dB at
0.35 V. With them it is 0.04 dB under linear at 0.35 V (design deck, DC, tt,
the design notes, section Input buffer and filter, entry 7).

A 16 fF MIM on each output puts the output pole near 3.5 GHz, so that section
1 gets an RC-shaped edge like every other section. Section 1 was first fed a
sharper edge than the others, and pairs 1-2 and 3-4 then differed by 19 %
(design deck, tt, the design notes, section Input buffer and filter, entry 3).
The wire loads are estimates, 10 fF on each output and 5 fF on each source
node.

The buffer gives 2.5 mV sigma of the path offset at the slicer inputs, the
least of the four parts of the path (design runs with mismatch in one block at
a time, the design notes, section Input buffer and filter, entry 18).

### 6.5 Transversal filter (ctf)

Netlist: `analog/ctf.spice`. Every bench simulates the folded extraction of
the drawn filter (section 7.1) in its place.

ctf is the three-tap transversal filter. Its one-UI delays are sections that
copy the ring's stage, and its taps are summed into one pair of resistor
loads. Four sections stand in a chain from the input buffer's outputs. Tap 0
takes the filter's input, tap 1 the output of section 2, one UI later, and tap
2 the output of section 4, two UIs later. Because each section copies the
ring's stage in everything that sets its delay (the load on vbp, the tail on
vbn and the band capacitors), the phase loop that holds the ring at 500 MHz
also holds the tap spacing near one UI at every corner.

The following table gives the four sections as the netlist draws them.

| part | section 1 | sections 2 to 4 |
|---|---|---|
| load | lvt PMOS W 6.5 / L 0.35 on vbp | the same |
| input pair | four W 5 / L 0.2 units a side | the same |
| degeneration | 2.17 kohm a half, with band legs | 1.08 kohm a half, with band legs |
| tail | three vbn units, W 6 / L 0.5 | the same |
| fixed MIM | 6.68 um square | 5.154 um square |
| band capacitors | the ring cell's band MIM areas times 0.246 times 1.68 | the ring cell's band MIM areas times 0.246 |

The load is W 6.5 against the ring's W 8, so that the pair's compression
cancels the triode load's expansion at the largest input. A plain copy of the
ring's stage compressed 1.13 dB after four sections at a 0.35 V input peak,
and with W 6.5 the four sections read +0.13 dB (design deck, DC sweep, tt, the
design notes, section Input buffer and filter, entry 2). The four W 5 units a
side give twice the ring pair's gm, so that the degeneration sets the gain,
and under half its offset. Section 1 carries more degeneration, so that
sections 2 to 4 carry less signal and stay linear at the largest input, and
taps 1 and 2 make up the gain. With equal sections the spacing at fast grew
from 461 / 470 ps at 50 mVppd to 515 / 542 ps at 0.7 Vppd (ctf_spacing, fast,
band 0 fine 117, the design notes, section Input buffer and filter, entry 10).

Each section's degeneration has band legs. A leg is in when its band bit is 1,
where the ring's band decode adds tail current and lowers the load, so that
the section gain holds at every band. Each switch sits at its leg's midpoint,
where the differential signal is nil.

A section's capacitors are the ring cell's MIM areas times 0.246, plus a fixed
capacitor (Cx) for the device load that the ring has and a section lacks, so
that two sections track the ring at every band. Cx was set at 31 fF, and at 46
fF on section 1 (the design notes, section Input buffer and filter, entry 16).
Section 1 carries 1.68 times the others' MIM because its input edge is
sharper, which evens pairs 1-2 and 3-4. Each Cx is then cut by a share of its
node's drawn wiring over the estimate it was set with, which was 5 fF on s1
and s3 and 8 fF on s2 and s4. The share is a quarter on sections 1 and 2 and
0.7 on sections 3 and 4, which holds the spacing inside 465 to 535 ps at tt,
slow and fast (`layout/node_caps.py`, run P3, extracted). Section 7.1 gives
each node and the reason for the shares. A later change of the ring cell's
capacitors must be carried into the filter by the same factor.

The following table gives the three taps. A slice's tail unit is W 1 / L 2 at
10 uA.

| tap | sign | input | bits | slices at full code | pair a slice | degeneration a slice | tail units a side a slice |
|---|---|---|---|---|---|---|---|
| 0 | + | filter input | 4 | 15 | W 1.6 / L 0.25 | 6.30 kohm | 6 |
| 1 | − | section 2 | 5 | 31 | W 1 / L 0.35 | 1.47 kohm | 3 |
| 2 | + | section 4 | 3 | 7 | W 4.43 / L 0.25 | 4.00 kohm | 4 |

In every tap, a bit's tail current steers into the pair when the bit is 1 and
into the summer's own side when it is 0, so that the output common mode holds
at every code. The tails are at L 2, because a tail's mismatch reaches the
output in full, whether its bit is on or off. The pairs of taps 0 and 2 are
at L 0.25 for matching, and tap 1's at L 0.35 (below). Tap 0 has two 10 fF MIMs across each slice's degeneration. They are
crossed so that each source carries one bottom plate, and they make a zero
near 1.3 GHz that offsets the summer's output pole.

Dummy loads even out the sections' outputs. A tap-1 pair hangs on s1 and on s3
and a section pair on s4, so that every section output carries the same load.

The summer's loads are 600 ohm a side. Its bleeds are 10 units of 100 uA a
side, which carry about half of the taps' current, since with the whole tap
current in the load resistors the output common mode fell to 1.0 to 1.15 V and
the summer went into triode (design deck, DC, tt, the design notes, section
Input buffer and filter, entry 5). The bleeds are W 16 / L 0.5 for a low
Vdsat, which keeps the top of the swing linear at the slow corner, and L 0.5
holds their mismatch down. Units of W 4 / L 0.25 had compressed the output
(the design notes, section Input buffer and filter, entry 6).

The taps do not add. A slice that is on loads the summer with its pair's
output conductance, while one that is off hangs on a cascoded tail and does
not. The summer's half-circuit impedance is 562.5 ohm with no tap on and 511.9
ohm at codes 15, 21, 4 (ctf_load.sp, tt, band 4 fine 285, a D3 design run).
The link model therefore takes the whole filter's steps (section 6.13, and the
design notes, section Link model, entry 7).

The path offset at the slicer inputs, split by block with mismatch in one
block at a time, is 9.3 mV sigma from the sections, 8.3 mV from the tap cells,
3.3 mV from the summer and 2.5 mV from the input buffer (design runs at tt,
the design notes, section Input buffer and filter, entry 18). Tap 1's pair is
the largest single source. The kit scales a device's threshold mismatch up for
short and narrow devices, and tap 1's W 1 / L 0.25 unit carried 1.85 times the
plain area figure. A wider tap 1 pair met the offset row but cost about 0.4
dB of gain at 1 GHz through its drain load on the summer (the design notes,
section Input buffer and filter, entries 19 and 20). Tap 1's pairs and the
dummy rows on s1 and s3 are therefore longer at the same width, W 1 /
L 0.35, which adds no drain load, with the degeneration cut from 2.75 to
1.47 kohm a slice so that a slice's Gm stays 1 % under the old pair's at
tt, and each section's fixed MIM cut by the added gate load (entries 22 to
28). Section 5 gives the path offset.

At ss, 1.71 V and −40 °C with high passives, at the ring's 500 MHz codes (band
7 fine 188), the spacing is 543 / 546 ps for a small step and 584 / 614 ps for
the full one (pairs 1-2 / 3-4), against the row's 450 to 550 ps
(`make cross-corners`, the design notes, section Input buffer and filter,
entry 21). Against the ring's own two stages the sections are 9 to 10 % slow
for a small step and 16 to 23 % for the full step there, at both passive
corners. The likely cause, not shown by a run of its own, is the sections'
headroom, which the cold threshold takes. This is not fixed.

### 6.6 Ring delay cell and ring (cml_stage, ring)

Netlists: `analog/cml_stage.spice` and `analog/ring.spice`.

cml_stage is the delay cell of the CDR's ring, which holds four of them. It is
also the cell that the filter's delay sections copy in everything that sets
delay. The stage does not invert, so out_p follows in_p, and stage 0 takes the
ring's wrap inversion. An NMOS pair steers the tail current into two PMOS
triode loads whose gates sit on vbp. Band capacitors hang on both outputs and
are switched by band2 to band0. The ring's bias network sets vbn from the band
decode and the fine DAC, and a replica loop sets vbp.

The following table gives the stage's operating point from the schematic at
tt.

| quantity | value |
|---|---|
| tail | 3 units on vbn, 3 x the ring's vbn diode current. 290 uA at band 0 and fine 0, up to 490 uA at band 7 and fine 255, and about 390 uA at lock (500 MHz). The ring's band decode and fine DAC move vbn, not this cell. |
| swing | I_tail x R_load = vdd/4, which is 0.45 V at 1.8 V, held by the ring's replica loop through vbp. The ring swings about 0.55 to 0.6 Vppd differential, since its stages do not settle fully. |
| load | pfet_01v8_lvt W 8 / L 0.35 in triode. vbp is 0.40 to 0.70 V at tt, a gate overdrive of 0.7 to 1.0 V against a source-drain voltage of 0 to 0.45 V. |
| capacitors | Per side, a fixed MIM of 10.4 x 10.4 um (223 fF) plus band capacitors, each in when its band bit is 0, so that band 0 has the most C and the lowest f. band2 adds 86 fF, band1 41 fF and band0 20.5 fF, so band 0 adds 148 fF. With the ring's band current this steps f by about 9.9 % a band. |
| delay | 250 ps a stage at lock (4 stages, 500 MHz). |

The input pair's inputs sit within 0.45 V of vdd, so the tail node sits a Vgs
below them, about 0.8 to 0.9 V, and the tail device has ample headroom.

The stage's devices and the reasons for their sizes are these.

| device | size | reason |
|---|---|---|
| input pair | 2 x W 5 at minimum L | gm*R of about 3 at balance, where the ring needs more than 1.41 and a quick start from a kick. It steers the whole tail with about 0.3 V of input, and its about 20 fF of gate load is small beside the MIM. |
| tail | 3 copies of the ring's vbn diode, W 6 / L 0.5 | L 0.5 for output resistance and matching, with a Vdsat of about 0.25 V against about 0.85 V of headroom. |
| loads | lvt PMOS W 8 / L 0.35 in triode | W 8 keeps vbp above 0.3 V at the highest current and the slow corner. vbp sets R = (vdd/4) / I_tail. |
| fixed capacitor | MIM 10.4 x 10.4 um, 223 fF per side | With R of about 1.2 kohm and about 150 fF of device, clkbuf and wire load, it sets the 250 ps stage delay. A MIM for linearity and low temperature drift. |
| band capacitors | MIMs of 6.4, 4.4 and 3.05 um square, each in series with an NMOS switch to vss | The switch's W makes Ron*C less than 25 ps, and its drain junction (about 2 fF) leaves less than 5 % of C when it is off. |

The band bits are inverted locally, and a switch is on, with its capacitor in,
when its bit is 0. Each output carries an estimated 10 fF of route to the next
stage and two clkbufs.

The first cut's pair of W 4 gave gm*R of about 1.6, barely above the √2 that
four stages need, and the ring swung 57 mVppd 10 to 30 ns after its kick. The
pair of 2 x W 5 reaches full swing within two periods (ring.sp, tt, band 0
fine 0, the design notes, section Ring cell, ring and bias, entry 1). The
swing reference sits at vdd/4 because the stages reach only about 63 % of the
fully steered I*R at 250 ps a stage. At vdd/4 the ring swings 543 to 574 mVppd
at tt, 518 to 529 at slow and 574 to 585 at fast (ring.sp, the design notes,
section Ring cell, ring and bias, entry 2).

The ring's bias is built from unit devices, nu (nfet W 1 / L 4) and pu (pfet W
1 / L 4), so that every copy is a whole number of units. The first fine DAC,
with PMOS copies of W 0.97 against a W 10 diode, was wrong by 2x (DC run of
the ring's bias network, tt, the design notes, section Ring cell, ring and
bias, entry 3). The bias current ibias runs into 16 nu. The band decode's node
pc sinks 16 nu plus 4, 2 and 1 nu on band2, band1 and band0, and 19 pu on pc
give each pu copy I(pc)/19. The main current into vbn is 128 pu less the DAC's
standing 639 LSB, which at fine 0 leaves 4.15 x I(pc) for vbn. The vbn diode
is one unit of the stage's tail, and a 10 x 10 um MIM on vbn is small, so that
vbn follows a fine step within a nanosecond.

In the fine DAC a low bit sinks its current from vbn through the cascode on
pull, and a high bit sends it to vdd through the cascode on dump. Each
cascode's gate is driven by a one-transistor amplifier that holds its source
at the same Vgs, so that pull and dump stay within a few mV of each other at
any code and a switched node moves little charge into vbn. 128 LSB stand on
each side, so that a step from fine 0 is seen (the design notes, section Ring
cell, ring and bias, entry 11). Charge dummies on pull are driven the other
way. Most of a pull switch's channel charge goes to pull, and a dummy of W
0.58 against the switch's 0.84 takes most of it back. A full-size dummy
overshoots at every corner.

The swing replica is a third of a stage whose whole tail runs through one
input held on. The replica amplifier is a symmetrical OTA whose output is vbp,
and it holds the replica's drop at a reference of vdd/4 below vdd. Eight units
of tail (about 60 uA) and short mirrors let the swing loop follow a fine step
within a word at every corner without ringing. A 10 x 10 um MIM holds the
loads' gates against the ring's ripple. The routes of vbn and vbp to the
filter are estimated at 30 fF each.

The following table gives the ring's design figures after the changes that the
design notes record, each with its deck.

| figure | value | run |
|---|---|---|
| fine LSB | 603 to 645 ppm | ring.sp, tt (entry 9) |
| fine step settled | 3.5 to 7.4 ns at the lock code | ring.sp step deck, tt (entry 10) |
| carry 127 to 128 | 8.1 ns, about 1.5 ps of phase | tt (entry 12) |
| DNL at 127 to 128 | −0.27 LSB | DC sweep, tt (entry 13) |
| worst band step | 10.1 % | ring.sp, tt (entry 5) |
| drift at a fixed code, at −40 and 125 °C | +1.20 % / −0.18 % | ring_table.sp, tt, band 4 fine 284 (entry 8) |

The entries are those of the design notes, section Ring cell, ring and bias.
At slow the drift share adds current hot, and band 7 had compressed to a 24 %
range with vbp at 0.07 V at fine 511. The pc diode of 19 units in place of 16
scales every ring current by 0.84 (ring_table.sp, slow, entry 15). The ring's
stage input pairs give much of the clock edges' mismatch (section 6.7).

The ring decks measure the ring. The one-code deck (`benches/blocks/ring.sp`)
starts the ring from an .ic kick or from a 100 ns supply ramp, with eight
clkbufs on one ib_clk net, each ck into an estimated 25 fF. The ring table
deck (`ring_table.sp`) reads both ends of every band and nine codes in the
bands next to the lock target, and takes the one-LSB step at the lock code.
Each control level comes through 1 kohm, as from a logic buffer.

### 6.7 Clock buffers (clkbuf)

Netlist: `analog/clkbuf.spice`.

clkbuf converts one crossing of the ring from CML to CMOS. Only the rising
edge of ck is used, with one buffer for each crossing. ck rises when in_p
crosses above in_n. The eight buffers must carry equal loads, so that their
edges fall within ±10 ps of their nominal places.

The buffer has two stages and two inverters, which the following table
describes.

| part | what it does |
|---|---|
| stage 1 | An NMOS pair on the ring's CML levels, whose high level is near vdd, works into res_high_po loads. Its gain is about 5, and its outputs xp and xn sit about 0.45 V below vdd, where stage 2 has headroom. Stage 2's offset is divided by this gain. Stage 1's pair (W 4 / L 0.3) sets most of the buffer's offset, and so most of the mismatch of its edge, against the about 12 fF (differential, at the crossing) that it puts on the ring. |
| stage 2 | A symmetrical comparator. An lvt NMOS pair works into two PMOS diodes u and d. u's current is copied up into n2 and d's current down through an NMOS mirror, so that n2 swings rail to rail and passes mid rail when the pair's currents are equal, which is at the input crossing. |
| inverters | Two inverters, from n2 through nb to ck, skewed for ck's rising edge and sized for one slicer clk pin, one deser ph pin and the route (about 30 fF). |

ibias sinks 20 uA into the buffer's own diode. The eight clkbufs share one
ib_clk net, fed with 8 x 20 uA, so that eight such diodes stand in parallel.
Stage 1's tail is 8x the diode (160 uA), built as one W 16 / L 1 device in 4
fingers, and stage 2's tail is 12x the diode (240 uA), on which n2 slews. A
buffer draws about 0.59 mA in all at 500 MHz (tt). The bias diode is W 2 / L
1. It is long, so that the tails' copies match to about 2.5 %, since the
buffer's delay moves 1.3 ps per % of current (clkbuf.sp, tt, ibias ±5 %, the
design notes, section Clock buffers and divider, entry 5).

The following table gives the devices and the reasons for their sizes.

| device | size | reason |
|---|---|---|
| stage 1 pair | W 4 / L 0.3 | Its sigma(Vt) is about 3.8 mV a device (A_vt 3.4 mV um and the kit's short-channel factor), and its Vov of about 0.15 V lets it steer fully at ±200 mV. L 0.3 rather than more W keeps the Miller load on the ring low. |
| stage 1 loads | res_high_po W 1, about 5.3 kohm each | They drop about 0.45 V at the balanced 80 uA, for an output common mode of about 1.3 V. W 1 for matching (0.5 % a resistor). The bias current is V/R of the kit's poly, so I*R holds over the resistor corners. |
| stage 2 pair | lvt W 4 / L 0.3 | lvt, so that its tail node t2 sits about 0.5 V up on stage 1's about 1.3 V. Its sigma(Vt) of about 8 mV is divided by stage 1's gain. |
| PMOS diodes and copies | standard Vt W 6 / L 0.35 | The copies' ratio errors set how fast n2 slews in each buffer, and so its edge. The standard PMOS (A_vt 5.9 mV um against the lvt's 10.9) halved the delay spread of eight buffers in a mismatch sample. u and d sit about 0.25 V above t2, with stage 2's input at about 1.3 V. |
| pull-up | u's copy, 1:1 into n2 | 240 uA once stage 2 has switched. |
| pull-down | d's copy 1:1, then an NMOS mirror W 2 / L 0.3 1:1 into n2 | The mirror's mismatch stays a few mV. |
| inverter 1 | NMOS 3 um against PMOS 1 um | It trips low, early on n2's rising edge, and pulls nb down hard. |
| inverter 2 | PMOS 2 x 4 um | It pulls ck's about 30 fF up in about 35 ps (20 to 80 %). The NMOS only has to return ck low within the about 1 ns low half. |

The buffer reached this form in steps (the design notes, section Clock buffers
and divider, entries 1 to 6). A single-ended mirror load left the second stage
fighting its sink, with a delay of 580 ps at tt. An lvt pair straight on the
ring worked in triode. A comparator alone on the ring referred its mirror's
and its lvt PMOS's mismatch straight to the input, offsets of −37 to +10 mV
and delays of 209 to 243 ps over eight buffers with mismatch at tt, which the
resistor-loaded stage 1 now divides. With lvt PMOS diodes and copies the
delays of eight buffers still spread 277 to 299 ps, and the standard-Vt PMOS
with the 240 uA stage-2 tail brought them to 307.6 to 318.7 ps on the same
bench at tt, at 311 ps nominal.

Under mismatch the clock edges miss their ±10 ps budget. In clock_edges.sp at
tt, band 4 fine 284, with one mismatch sample for each of seeds 1 to 8, the
largest edge error of a seed is 15.3 to 32.1 ps with mismatch everywhere, 10.6
to 28.1 ps with mismatch in the buffers alone (`benches/edges_split.sh`) and
5.7 to 20.6 ps in the ring alone. Within a buffer (clkbuf_match.sp, seeds 1 to
4) the stage-2 NMOS mirror gives 6.9 ps sigma, the input pair 5.2 ps, the PMOS
copies 3.9 ps and all devices together 10.5 ps. A mirror of W 4 / L 0.6 gave
8.3 ps on the bench, but in the ring only 12.6 against 13.3 ps sigma, with 50
ps more delay, so it was not kept. The input pair is bounded by the ring's 15
fF a pin. The ring's share comes from its stages' input pairs. Both sets of
input pairs would need about four times their area, which moves the ring's
load and so the filter's tap spacing (the design notes, section Clock buffers
and divider, entry 10). This is not fixed. Run E1 measures the sigma of the
edge errors at 14.23 ps, and the link model draws its edges at that sigma
(section 6.13).

Three decks measure the buffers. In the single-buffer deck
(`benches/blocks/clkbuf.sp`) each side of the ring crossing swings vid/2 peak
to peak around vdd − 0.2 V behind a stage's load, ib_clk feeds the buffer and
seven diodes like its own, and the figures are measured over the settled
cycles 8 to 11. In the matching deck (`clkbuf_match.sp`) a sine of vid peak to
peak differential around vdd − 0.2 V crosses at about 0.94 V/ns, near the
ring's slope at 500 MHz, and the eight buffers share one ib_clk of 8 x 20 uA.
The clock-edge deck (`clock_edges.sp`) runs the ring, the eight buffers and
the divider, each on a supply of its own, with each ck into one slicer, one
deserialiser ph pin and the route.

### 6.8 Divider (div4)

Netlist: `analog/div4.spice`.

div4 divides clkbuf 0's CMOS clock by 4 in two TSPC divide-by-2 stages. ck2
toggles on the rising edges of ck (250 MHz from 500 MHz), and ck4 toggles on
the rising edges of ck2, which makes it the 125 MHz word clock. The divider
has no reset. Each stage is a positive-edge TSPC flop whose output feeds its
own input (q+ = not q), so that any start state toggles from the first edge
on. Which ring cycles the deserialiser pairs into a word is therefore set by
the divider's start state (section 6.10).

The TSPC flop has nine transistors in three stages, which the following table
describes.

| stage | what it does |
|---|---|
| A | A p-stack, transparent while the clock is low, giving n1 = not D. Its 1 um PMOS lets n1 follow q1 within a quarter of 900 MHz's period. |
| B | Precharged high while the clock is low, with a precharge PMOS and an evaluating n-stack. It evaluates n2 = not n1 on the rising edge. |
| C | An n-stack that gives q = not n2 while the clock is high. q is held on its own capacitance while the clock is low. |

The input is a small inverter pair, so that ck loads clkbuf 0 with about 1.5
fF and not with the flop's four clock gates. The first inverter is of minimum
size, and the second drives the 4 clock gates. The outputs are inverter pairs
sized for ck2's load at the deserialiser (about 40 fF, estimate) and ck4's
route to the logic (about 20 fF, estimate). q1 is dynamic while the clock is
low, so the ck2 buffer puts only a small gate on it. The ck2 driver is 4 um /
2 um and gives about 40 ps edges into about 40 fF plus stage 2's clock gates.
Stage 2 is clocked by the ck2 net itself, so ck4 steps on ck2's edges. Its
devices have the same sizes as stage 1's.

ck4 rises 174 to 285 ps after ck2, the divider at fast and slow. The logic's
timing constraints take this as ck4's source latency (section 7.2). The
divider deck (`benches/blocks/div4.sp`) lets ck4 rise 6 times after settling
and takes ck4's edges 3 to 5 and ck2's edges 7 to 11. It takes the delay to
ck2 from the last rising edge of ck before ck2's edge 7, and ck4's edge 3
against the last rising edge of ck2 before it, since the divider's start
places its first edges anywhere.

### 6.9 Slicer (slicer)

Netlist: `analog/slicer.spice`.

The slicer is a StrongARM latch with an NMOS input pair, followed by an SR
latch. q is 1 when in_p is above in_n at clk's rising edge, and q and qb hold
until the next rising edge. While clk is low the latch is precharged, with on
and op high and son and sop low, and the SR latch holds. The input common mode
is 1.0 to 1.5 V, since the filter's summer hangs from vdd. The slicer draws no
static current, as the tail conducts only while clk is high.

The following table gives the StrongARM's devices and the reasons for their
sizes.

| device | size | reason |
|---|---|---|
| tail | 8 um (4 x 2) at minimum L | It pulls tl down fast, so that a 1.0 V input common mode still resolves 10 mV in less than 400 ps at slow, where 4.5 um gave 420 ps. A total W of 5 to 7 um at L 0.15 is a model bin that fails its parameter check. |
| input pair | W 8 / L 0.25, W*L = 2 um^2 each | A_vt 3.36 mV*um, x1.2 at L 0.25, puts about 4.5 mV of sigma(offset) here, and 8 um also gives the gm for the integration. |
| cross-coupled NMOS | W 2 at minimum L | Minimum L for regeneration. Their offset is divided by the input pair's gain during integration. |
| cross-coupled PMOS | W 2 at minimum L | They restore the winning side to vdd. |
| precharge | PMOS switches on the nodes on, op, dp and dn | While clk is low, on and op are precharged, reset within 150 ps, and so are the pair's drains dp and dn, so that no charge of the last decision is left. |

The SR latch is two NOR gates behind one inverter on each of on and op, so
that on and op see only two equal inverters, whatever q holds. The inverters
make son rise when in_p wins and sop when in_n wins. At 1.5/0.75 um they drive
the NOR gates in about 70 ps at slow while loading on and op with about 3 fF
each. The latch gives q = nor(sop, qb) and qb = nor(son, q). Its PMOS stacks
are 3 um, because q's rise, in which son makes qb fall and then q rise, is the
slower path and drives the deserialiser's input and the route (about 5 fF).

The latch took this form in two steps (the design notes, section Slicer and
deserialiser, entries 1 and 2). A NAND SR latch with on and op on the top NMOS
of each stack gave q = 0 for +10 mV and for −10 mV (slicer bench, tt). With on
and op on the bottom NMOS the NAND still loaded the side that had to flip the
held state more, through its PMOS's drain on q, which gave the slicer 2.1 mV
of hysteresis (`benches/offset.sp`, tt, mismatch off) and 37 and 43 errors of
80 in the deserialiser deck at ±1 mV. With the inverters and the NOR latch the
hysteresis is at most 0.125 mV, the search's step, with 0 errors at ±1 mV at
every corner. The slower path costs about one gate, about 40 ps at slow. The
tail and pair sizes came from a 10 mV decision at a 1.0 V common mode at slow,
which took 516 ps with a 4 um / 0.3 um pair and a 3 um tail and 378 ps with
the present pair and tail (slicer bench, the design notes, section Slicer and
deserialiser, entry 4).

Two decks measure the slicer. The slicer deck (`benches/blocks/slicer.sp`)
drives one slicer through 300 ohm per side, the filter summer's source, from a
differential of ±vin/2 around vcm that flips sign 400 ps before each rising
clk edge, with clk at 500 MHz and 50 ps 10 to 90 % edges behind 100 ohm. q and
qb each carry one deserialiser flop input (estimate 3 fF) and 2 fF of wire,
and the summer's node carries 40 fF for its own load and the 7 other slicers
(estimate). The deck reads cycles 6 to 9 and prints the clk-to-q delay (the
slower of q's rise and fall), the kickback at the pins in differential and
common mode, also 250 ps after the clk edge when the next slicer on the node
samples, the supply current at 500 MHz and one pin's capacitance with clk low.
The offset deck (`benches/offset.sp`) gives the input-referred offset of one
slicer for a mismatch sample, over 40 seeds. Two bisections run side by side
in each transient, one after a preset decision of each sign, so that the
latch's memory of its last decision cancels in their mean. Each search halves
a ±64 mV bracket 10 times, to 0.125 mV. The following table gives the four
cycles of a transient.

| cycle | input | q |
|---|---|---|
| 1 | −64 mV | preset to 0 |
| 2 | test value va | search A |
| 3 | +64 mV | preset to 1 |
| 4 | test value vb | search B |

The offset is the mean of A and B. In the end checks, with −64 mV and +64 mV
in both test cycles, q must read 0 and 1. Section 5 gives the sigma of the 40
samples.

### 6.10 Deserialiser (deser)

Netlist: `analog/deser.spice`.

deser takes the eight slicer outputs, four data bits d and four edge bits e,
at 500 MHz and delivers them as d8 and e8 at 250 MHz.

One retiming phase cannot serve slicers 250 ps apart, so the block works in
the four steps of the following table.

| step | what it does |
|---|---|
| capture A | d0, e0, d1 and e1, from the slicers on phases 0 to 3, are captured on ph7's rising edge. |
| capture B | d2, e2, d3 and e3, from phases 4 to 7, are captured on ph3's rising edge, 1 ns later. |
| merge | A's four flops pass into four more on ph3. This gives one 4+4-bit word w of one ring cycle, which changes just after each ph3 edge (500 MHz). |
| 1:2 | On ck2's rising edge the word is held (h). On ck2's falling edge d8 and e8 [3:0] take h, the earlier word, and d8 and e8 [7:4] take w, the later word. |

The outputs of phases 0 to 3 are captured on ph7, which lies 1.0 to 1.75 ns
after their clocks and so inside every one's valid window. Group B's outputs
of phases 4 to 7 are captured on ph3, 1 ns after ph7. In the merge, group A
moves flop to flop onto ph3, so that w is one 4+4-bit word of the same ring
cycle, changing once per 2 ns just after ph3.

Ring cycle n carries the data bits d0 to d3, from phases 0, 2, 4 and 6, and
the edge bits e0 to e3, from phases 1, 3, 5 and 7. e_i lies between d_i and
d_(i+1). With words n (held) and n+1, d8_i = d_i(n) and d8_(4+i) = d_i(n+1),
and e8 is built the same way. Which cycles pair up is set by div4's start
state, and the logic aligns words on its PRBS or frame.

d8 and e8 change on ck2's falling edges, 2 ns from ck4's edges, since ck4
toggles on ck2's rising edges. That is about 2.1 ns after ck4. The latency
from data slicer d0's clock edge to d8_0 is 6.5 to 6.8 ns (fast to slow). d8_j
is 0.5*j ns less, d8_(4+j) is 2 ns less again, and e8_j is 0.25 ns less than
d8_j. With the divider's delay, d8 and e8 change 0.27 to 0.44 ns after ck2's
falling edge at fast and slow, and the logic's budget allows 0.8 ns (section
7.2).

The flop is a static positive-edge master-slave flop. It has an input
inverter, transmission gates, clocked-inverter keepers on master and slave,
and an output inverter, so that q = D. All devices are at L 0.15. The flop's
devices are at the minimum 0.42 um except the PMOS of the inverters (0.84) and
the output inverters.

Every ph pin sees the same first inverter (2/1 um), so that the eight clkbufs
carry equal loads and their edges stay within ±10 ps. The six phases not used
here end in a dummy of the same size, with the same input as the clock
drivers. The following table gives the clock drivers.

| clock | path | load |
|---|---|---|
| group A | ph7 through cab to ca, 2/1 um then 2/1 um | 4 flops' 16 clock gates |
| group B and merge | ph3 through cbb to cb | 8 flops' 32 clock gates |
| 250 MHz | ck2 through c2i, which is small because ck2 is div4's output, to c2 and c2b, 4/2 um drivers | 24 flops' 48 clock gates (about 45 fF) on each of c2 and c2b |

The output inverters are 1.5/0.75 um for the route to the logic. The first
deserialiser's 250 MHz drivers were named the wrong way round, so that the
output flops took c2 for c2b and changed on ck2's rising edge, with 46 of 80
bits wrong (deserialiser deck, tt, 300 mV, the design notes, section Slicer
and deserialiser, entry 5). The driver now runs ck2, c2i, c2 (true) and c2b.

The deserialiser deck (`benches/blocks/deser.sp`) drives eight real slicers
into the deserialiser and gives its setup and hold margins and bit errors, at
a slicer input of 1 mV or 300 mV. Slicer k samples its own input pair, driven
through 300 ohm per side from sources at vcm ± vin/2 that hold bit 8n+k of
PRBS7 from 1 ns before to 1 ns after the slicer's n-th clock edge. Phase k
rises at t0 + 2n + 0.25k ns (t0 = 1 ns) with 50 ps 10 to 90 % edges behind 100
ohm, and ck2 comes from the project's div4 on ph0. The deck reads each output
word 2 ns after ck2's falling edge. It takes the capture margins for each of
the eight capture flops over every cycle in which its slicer's bit changes.
Setup is the flop's local clock rising (50 %) less the new bit reaching 50 %
on the master latch's second node, and hold is the next bit reaching 50 %
behind the flop's input inverter less the local clock rising. It also prints
the latency, the delay from ck4's edge to the output change and the
deserialiser's own supply current. The deck runs outside the check, as
`make review-runs`.

### 6.11 Bias (bias)

Netlist: `analog/bias.spice`.

The bias block is the lane's current reference. It sets a current of V/R,
copies it to each block, and adds to the ring's output a share that rises with
temperature.

The reference voltage vref is vdd/4 from a divider of four 27 kohm units. The
third unit is split into 8.5 kohm of high_po and 18.4 kohm of xhigh_po for the
temperature match. The xhigh_po piece makes vref rise with temperature as the
reference resistor does, so that the declared coefficients cancel in V/R. It
sits in the divider, whose voltages the supply alone sets, because the kit's
voltage fit of its body turns negative past about 20 V, and on the loop's node
the operating point settled on that false branch. There the operating point
was dead at 6 of 34 temperatures at tt, 6 at slow and 2 at fast (`bias_op.sp`,
op every 5 °C from −40 to 125 °C). In the divider it is live at all 34
temperatures at nine supply and process points (the design notes, section Ring
cell, ring and bias, entry 16). A 10 x 10 um MIM filters vref.

The reference resistor is 22.5 kohm of high_po, which gives 20 uA at vdd/4.
ngspice applies no temperature coefficient to the xhigh_po body, so in
simulation V/R falls 0.045 %/K.

The amplifier's tail has a resistor of its own, so that the amplifier is
biased before the loop starts. Its PMOS pair sits near 0.45 V and works into
an NMOS mirror, and its output is vpb. A MIM capacitor on vpb sets the loop's
dominant pole. That capacitor, about 1.3 pF slewed by about 7 uA, and the
ring's vbp take about 1 us to start from a 100 ns supply ramp, so the ring's
power-up case runs 2 us (ring.sp kick=0, tt, the design notes, section Ring
cell, ring and bias, entry 6).

The pass device and its copies are one unit of W 4 / L 2 for 20 uA. L 2 holds
the copies within 2 % for drains from 0.5 to 1.4 V. The following table gives
the outputs.

| output | current | copies |
|---|---|---|
| ib_term | 20 uA | one unit |
| ib_inbuf | 20 uA | one unit |
| ib_ctf | 20 uA | one unit |
| ib_clk | 160 uA | eight units, one for each clkbuf |
| ib_ring | 8.2 uA of V/R plus the drift share | a W 1.66 / L 2 device and the share's mirror |

About 58 % of ib_ring at 27 °C rises with temperature, by 0.17 %/K. The ring's
own delay grows with temperature at a fixed current, and this share flattens
its frequency at a fixed code. The share comes from a weak-inversion pair fed
by a 3 uA copy of V/R. The second device of the pair is eight times wider and
stands on a resistor, whose voltage is then PTAT. The resistor is 63 kohm of
high_po, for 1.35 uA at 27 °C, and eight copies of that current go into
ib_ring, 11.5 uA at 27 °C. Without the share the ring drifted +7.1 % / −8.5 %
at a fixed code at −40 and 125 °C, and with it +1.20 % / −0.18 % (ring.sp and
ring_table.sp, tt, the design notes, section Ring cell, ring and bias, entry
8). The first drift run on the ring without the share lost lock in 8 of 12
cases, and the rerun on the present ring held 12 of 12 (`make drift`, model,
the design notes, section Ring cell, ring and bias, entry 19).

The bias decks (`benches/blocks/bias.sp` and `bias_op.sp`) take each output
into its block's diode through a current reading, with the ring's reference
diode at 16 nu. The bias has started when every output is within 25 % of
nominal.

### 6.12 Logic (hemmer_tap_logic)

Source: `logic/hemmer_tap_logic.sv` and its modules in `logic/`.

hemmer_tap_logic brings the lane up and keeps it running. It calibrates the
termination, finds the ring's band and fine code against the 125 MHz
reference, closes a second-order bang-bang phase loop, searches tap 1's code,
and checks PRBS7 or PRBS31. Its ports, registers, presets, status flags and
bring-up sequence are in section 3. This section gives the design of each
part.

The logic has three clocks. refclk drives the reference domain, which holds
the reference timer, the common-mode hold and the tick. ck4 drives the word
domain, and ck2 drives the first half of the 1:2 deserialiser. rst_n is
asserted asynchronously and released synchronously in each domain. cm_fast and
the tick toggle cross from the reference domain as levels through two-flop
synchronisers on ck4. The tick of 128 reference cycles is 1.024 us, half the
band window.

**Deserialiser (deser2).** Every ck2 rising edge takes d8 and e8 and every
falling edge passes them on, so the half taken 4 ns before a ck4 rising edge
is held across that edge from 2 ns before to 2 ns after. No path needs ck4's
phase. An enable worked out on ck2's falling edge left half a ck2 cycle for a
flop, its fanout and a mux, which the slow corner does not meet. The later
half is taken straight from d8 on ck4's edge, which is a ck2 rising edge, so
there is one register less between the slicers and the loop. The phase
detector reads the word register's inputs. The last edge bit, which lies
between the word's last data bit and the next word's first, reaches the loop
from the word register as word_e[15].

**Phase detector.** The phase detector votes only where two neighbouring data
bits differ. An edge bit equal to the earlier data bit means that the clock is
early. The late and early bits are worked out from the word register's inputs
and registered beside the word, which takes their gates off the path to fine
and keeps that path's one register. The counts and sums over the sixteen
positions are balanced trees, since a running count is sixteen adders deep and
misses the word clock at the slow corner. Sums of votes are held as thermometer
codes. Bit j of a sum is set when the sum, over a range of −n to n, is at
least j − n + 1. Two sums combine by AND-OR terms, a few gates a level where
adders would need several, since the loop needs only the sign of the whole
word's sum. The sum is a module of its own (`vote_sign`), kept whole through
synthesis so that it maps alone and no later logic is merged into it. The
loop moves on the sign of the late votes less the early votes over the
sixteen positions. A silent line votes by its slicers' offsets alone, so the
loop holds until every data slicer has been seen at 0 and at 1 in eight words.

**Loop filter.** Every outcome of a word is worked out from the registers
while the votes are summed, and the word's sign only chooses among three next
states, so that the path from the word to fine fits one word clock. The
integral register holds the integral that the word's fine code uses, and its
outcomes are its sum with the integral gain either way, saturated at both
ends. Each outcome of the fine code adds the integral's fraction, the carried
fraction and the proportional step. The proportional step is a whole number
of 1024ths of an LSB, so the fractions' low ten bits add alone, and the top
bits are added for both carries out of them and chosen by that carry. The
sum's carry of −4 to +5 chooses the fine code among the integral's whole part
plus −4 to +5, each held to the DAC's range. The seed, the host's writes and
the hold are folded into one next state for each sign (up, down and level)
before the sign arrives, and the sign chooses among the three through two
multiplexers in a module kept whole through synthesis (`sign_choice`). The
fraction reaches the DAC as a first-order sigma-delta carry, since a truncated
integral holds the code a whole LSB off for many words at a time. There is one
register from the word to fine, since the loop's latency sets its dither. The
fine code and its carried fraction equal, at every word, those of the loop
that took the integral's step a word late from a register (`make
cdr-compare`, 4 seeds of 200,000 words, runs V9 and V12), whose dither on the
model moved by −0.011 to +0.003 UIpp a training from the loop before it (runs
M4 and M6, the design notes, section Logic flow, entries 22 and 29). The gains
are in section 3. With the carry, a proportional step of one LSB and 127
words of settling on the chosen tap code, the dither is 0.060 to 0.070 UIpp on
the long channel and 0.060 to 0.065 UIpp on the short one (`link train`,
synthetic folder, 10^6 bits, seeds 1 to 3, model, the design notes, section
Logic, entry 8).

**Lock detector.** The lock rule is in section 3. Its need for each of the
four data slicers seen at 0 and at 1 means that a silent line whose slicer
offsets pair up cannot pass. On a good lock PRBS31 at 300 ppm failed the
eight-word rule 16 words in a row, never 32, in 10^7 bits, so HOLD_WORDS is
64, twice PRBS31's bound. The detector judges each word one word later, from
its registered vote counts, since the counts and the rule together do not fit
one word clock at the slow corner. The flag rises and falls one word after the
word that decides it. The window's totals hold at most 128 votes, so no sum
wraps.

Lock also needs the frequency verdict. With the ring 16 % short of 500 MHz the
phase moves several UI a word, the votes balance and every data slicer sees
both levels, so the eight-word rule alone gave a false lock
(`make logic-training`, the design notes, section Logic, entries 4 and 5). A
far end 1 % off the reference still holds a false lock. A proportional step of
one LSB, about 450 ppm, cannot pull the loop in, the phase turns 0.16 UI a
word, the eight-word rule still passes, and the monitor counts 2047 because
the ring sits on the reference (logic bench, `far_end_1_percent_fast`, the
design notes, section Logic, entry 9). This case is counted apart as a listed
miss and is not fixed.

**Frequency search (fll).** A window is a whole number of ticks of 128
reference cycles. The ring divided by 4 at 125 MHz counts one word clock a
reference cycle. The band window is 2 ticks (256 cycles) and the fine window 8
ticks (1024 cycles). The search takes the lower band when 500 MHz sits nearer
that band's middle, that is when its count lay nearer the target. That count
is below the target and the present one above, so the two distances compare as
one sum against twice the target. The fine search is a binary search for the
largest code below 500 MHz. A 1024-cycle count resolves 977 ppm, or 1.7 codes
of the synthetic table (model, logic tests on the model).

**Frequency monitor.** A window is 16 ticks of 128 reference cycles, in which
the ring divided by 4 at the far end's rate counts 2048 word clocks. Locked,
the ring runs at the far end's rate whatever its code, since the fine range
spans the band spacing and the drift. The window's tolerance of 4 counts then
holds 0.6 count for the far end's 300 ppm, 2 for the two synchronised window
ends and 1.3 for the phase slipped in the first window's pull-in. A ring
outside it has run out of fine code and slips phase. The first tick after the
loop starts opens the first window. The monitor's first verdict comes about
2100 words into the phase loop, so the search's verdict stands until then and
the lock time is not lengthened.

**Termination calibration (termcal).** The code changes as cal_clk rises, and
the comparator decides as cal_clk falls, four words later. cal_q is read as
cal_clk next rises. The binary search finds the largest code with cal_q high,
and the bracket check then walks toward the sign change. With no sign change
in time the walk sits at the nearer end code.

**Tap search (tapsearch).** The word's errors are compared with the room left
below the fewest so far, worked out from registers, rather than through their
sum. After the sweep the search settles on the chosen code before the errors
count for the run. The step back from the sweep's last code moves the eye's
crossing, and the phase loop takes about 100 words to follow it at one LSB,
which sets the apply time of 127 words. The centre rule puts the chosen code
in the middle of the longest error-free range. The short preset's tap 2 of 7
puts the best tap-1 code near mid range, where that rule lands. With tap 2 at
0 the error-free range ran from code 0 and the rule's code gave 0.76 of the
best eye, and with tap 2 at 5 on the drawn filter it gave 0.88.

**Sequencer.** The sequencer's time-outs count ticks of 1.024 us, and the
calibration keeps its own time-out. A block ignores its own done flag in the
cycle of its start, when the flag still holds the previous run's value. The
tick count clears in a step's first cycle, so a time-out reads it only after
that cycle. The flag lock_seen records lock in the present phase step, which
shows that a line is there. The step to the tap search waits for the frequency
monitor's first window, which covers the phase loop's pull-in from the
search's code. The search leaves the ring up to about 2000 ppm below the far
end, and the integral takes about 10 us to follow, during which the eight-word
rule could already pass (logic bench, the design notes, section Logic, entry
7). A trained start has no pull-in and runs at lock.

**PRBS generator and checker (prbs).** Bit k of a word sits at index 31 + k of
a line whose lower 31 bits are the bits before it, oldest at index 0. The
generator is seeded with all ones. A plain self-synchronising checker reads a
silent line as PRBS with no errors, so a bit whose history is all zero counts
as an error. Whether each tail of the history is all zero is registered with
the history, so that only the new word's bits are searched in the word they
arrive in. quiet_long[k] means that the history's bits 30 to k are all zero
(PRBS31's bit k), and quiet_short[k] that the history's bits 30 to 24 + k are
all zero (PRBS7's bit k). received_before[k] means that the word's bits below
k are all zero. The error count is a balanced sum, four adders deep.

The logic's own tests run in Icarus Verilog from `logic/tests/`. The following
table gives them. The logic bench on the link model is in section 6.13.

| test | what it runs | what it checks |
|---|---|---|
| lock | The logic from a trained start, as the transistor lane runs it, on PRBS7 with the clock centred, reset released two words into the data. | Lock at each of the 16 word offsets, counted in word clock edges from the word domain's release. A silent line with every sign pattern of the four data and four edge slicers, each for 1400 word clocks (11 us, past the 10-tick time-out). Lock held on PRBS7 and then lost on a silent line. |
| prbs | A bench transmitter that follows b[k] = b[k−6] ^ b[k−7] from all ones, and PRBS31 alike. | A serial checker with the same all-zero rule counts from bit 32 on. Words 0 and 1 fill the checker's history and are not counted. |
| termcal | A behavioural comparator, unknown from each falling edge of cal_clk until 2 ns after it, then high while the code sits below the target. | A read in that window breaks the search. A noisy case of 0.7 code of peak noise over 20 runs accepts codes 12 to 14. The last cases put the reference resistor outside the trim range on either side. |
| training | A behavioural ring that moves 10 % a band and 30 % over the fine range, with band 4's middle at 497.8 MHz, and slicers that take sixteen samples a ck2 period, data and edge in turn. Its arguments set the ring's speed, the far end's offset, the error-free tap-1 range, the termination's balance point and a silent line. | Training, then the run with the trained codes, reporting the fine code's spread over 10 000 bits. A silent line gives each slicer a fixed level of its own. |
| reset | The logic after reset. | No output bit unknown. |

### 6.13 Link model

Source: `model/link/`, with the measurement library in `model/measure/`.

The link model is a C++ simulator of the lane around the Verilated logic. It
runs the logic bit by bit on a lane whose analog behaviour comes from a
parameter folder, and it gives the training, the errors, the eyes and the
margins that section 5 marks "model". The blocks bench writes a folder at each
corner from transistor runs of the blocks, with the filter extracted. The
logic bench runs on a synthetic folder whose figures are worked by hand.

**Parameter folder.** A folder is a `model.txt` and its data files. It holds
the front-end pulses over the long and the short channel, the ring table with
the ring's settling time constant, the calibration's comparator table, the
summer's load, the taps' steps, the whole filter's steps, and the sigma and
seed of the clock edges' mismatch. The ring frequency at a code is linear in
fine between the codes measured in its band. A training folder holds all that
a training run reads, and a front-end folder only what the pulse and its eyes
read. The reader is strict. Every failure names the file and, where it has
one, the line, so that a check that cannot run never reads as a pass.

**Pulse.** The front-end pulse is the response at the input buffer's input to
one UI at the "1" level from idle, taken as the front end's step less the same
step one UI later. Each filter step becomes a pulse component p_fe * h, where
h is the step's derivative over its amplitude. The model takes twice the step
at half amplitude, since the full 0.7 V step compresses the filter by up to 5
% while the one-UI pulse stays in its small-signal range (the design notes,
section Link model, entry 8). The filter's taps do not add (section 6.5).
Where the folder holds the whole filter's steps at a code's taps 0 and 2 and
gain select, with tap 1 at 0, 11, 21 and 31, the pulse is those components
interpolated linearly in tap 1. Elsewhere it is the taps' components, each
weighted by c_k / c_k,full and passed through the summer's load at those codes
against the load it was taken into. Tap k's step was taken alone at full code
into the summer's node Y_k = G_k + s C_k, and at codes c the node is Y = G + s
C, so tap k's part is its component times

    Y_k / Y = C_k / C + (G_k − G C_k / C) / (G + s C).

The second term is a one-pole low pass, taken once for the three taps' sum.
With every tap at 0 the pulse is nil.

**Signals, slicers and edges.** PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 +
x^28 + 1, both from the all-ones state, and the model loops PRBS31's first
2^24 bits. The slicer input is v(t) = sum_n symbol(n) * p(t − start − n
period), each symbol +1 or −1, and the line idles at 0 V differential before
the first bit, after the last and when silent. The slicer offsets are one path
offset shared by all eight slicers plus each slicer's own, drawn from a fixed
seed by Box-Muller on mt19937_64, which gives the same draw on any standard
library. With no signal the decisions are the offsets' signs alone. Each clock
edge is its crossing's nominal offset plus a fixed-seed draw at edge_sigma,
less the eight draws' mean, since the mismatch run that sets the sigma
measures each edge from the mean of its eight and the phase loop takes out a
shift that they share. The blocks bench writes run E1's 14.23 ps with seed 1,
and the lane's folders keep the nominal edges, since the transistor lane has
no mismatch (the design notes, section Link model, entry 10).

**Ring.** The ring's frequency relaxes to its target with time constant tau
after a code change, so the phase in cycles from the last change at t_a is

    phase(t) = phase_a + f_t (t − t_a) + (f_a − f_t) tau (1 − exp(−(t − t_a) / tau)).

**Eyes and bathtub.** For random data the model builds, at the trained codes,
the distribution of every other cursor's sum for random symbols at each phase
of a 1 ps grid, as point masses on 1/4000 of the pulse's peak. It takes each
data slicer's error rate at its drawn offset, spreads it over 2 ps rms of
random jitter, each phase taking the Gaussian's mass over its own cell, and
reads the bathtub at 1e-12 against the phases that the slicer sampled at. The
eye at 1e-12 is the inner height of the same distribution at threshold 0 (the
design notes, section Link model, entry 11). The PRBS7 eye comes from the
slicer input for an endless PRBS7 on the same grid, and its bathtub holds the
times inside [left, right] where Q((t − left) / sigma) + Q((right − t) /
sigma) is at most the rate. The decisions carry no noise.

**Training runs.** `link train` trains the logic from reset on a channel and a
far-end offset and then compares bits. The blocks bench trains four times, on
both channels at ±300 ppm, with 10^6 bits after training each. A run's time
limit is the training's 2 ms allowance and then 1.1 UI for each bit asked, and
a run that compares fewer bits than asked exits 1 with both counts (the design
notes, section Link model, entry 9). A sample half a UI from its centre takes
the neighbouring bit, so a phase spread of 0.5 UI or more counts as a slip,
with its errors unknown.

**Drift run.** The drift run (`make drift`) trains on the ring table of one
temperature end and then moves the table to the other end's in equal steps,
each a blend linear in frequency, while the far end keeps sending. A step
lasts 4096 bits, since the integral moves half an LSB in 1024, and 65536 bits
are held before the first step and after the last. A run holds when the lock
flag never drops after training, no bit is in error, no cycle slips, the far
end's rate stays inside the trained band and the fine code never reaches an
end of its range. A pinned code is judged from the table, since it would keep
the old frequency. The architecture's budgets leave 1 % of frequency on either
side of the code after the drift. The document "Drift of the trained code over
temperature" gives the runs.

**Logic bench.** The logic bench (`logic_bench`) runs the logic on the
synthetic folder in the cases of the following table, which the transistor
lane cannot reach.

| case | pass |
|---|---|
| training on both channels at ±300 ppm | ready within 300 us, cm_fast held 32 us before calibration, then 0 errors in 100 000 bits |
| reference resistor outside the trim range on either side | cal_done and cal_timeout set, the code at its end code |
| PRBS7 at any word offset, the line idle until the frequency search ends | lock within 9 words |
| silent line, every sign pattern of the eight slicers' offsets at the budget's sigma, watched for 20 us after no_signal | lock never rises, no_signal set, ready low |
| ring table scaled so that its top code sits 16 % short of 500 MHz, or its bottom code 16 % past it | lock never rises, fll_timeout set |
| far end 10 000 ppm off the reference | lock does not stand at the end and a monitor window is flagged |
| lock hold, 1 000 000 clean bits, long enough for every word offset of PRBS7 and many of PRBS31's | lock never falls after the phase step, lock_lost clear |
| silent line from 2 us after ready, watched for 5 us | lock falls and lock_lost is set |

## 7. Layout

### 7.1 The filter's layout

Source: `layout/ctf.py`, with `layout/fold.py`, `layout/node_caps.py` and
`layout/png.py`.

The filter is the one drawn block of the lane. `layout/ctf.py` draws it from
its netlist with klayout.db (`make layout`), with the kit's layers for each
unit device, straight metal of its own, and a check of its own drawn nets
against the netlist (`--check`, shorts and opens). The block is 169.3 x 243.8
um (41,281 um2). Magic's extraction writes each unit copy as its own device
(1146 devices), and `layout/fold.py` folds them into 300 devices of
`m=N mult=N` and keeps all 2616 capacitors. Every bench that uses the filter
simulates this folded netlist (the design notes, section Filter layout, entry
1). Its DRC and LVS results are in section 5.

The four delay sections stand in a row 32 um apart, drawn alike. Each holds,
from the bottom, its MIMs, the band switches, the pair with its loads and
tails, and the degeneration and band resistors (the design notes, section
Filter layout, entry 1). A section draws its capacitor band and band-capacitor
switches as the p half and then its mirror. The degeneration and band legs are
symmetric about the channel, and the band-leg switches stay clear of the
resistors' metal 1. The x-node verticals run down to the tails' tracks. The
input column on the left holds tap 0's degeneration and crossed capacitors.

Band C holds tap 1's pair rows under section 2, the same rows drawn as the
dummy loads under sections 1 and 3 with their resistors under them, and the
section-pair dummy under section 4. The nets of the dummies and of the
section-pair dummy each take a line in their column. The cluster under
sections 2 and 3 holds every device on the summer's output. Taps 0 and 2's
pairs stand side by side, then come the three taps' steering switches, and
then the summer's loads, bleeds and their reference. The summer's loads stand
beside the bleeds, with their output ends on the bleeds' output tracks. The
tails of taps 0 and 1 take two columns, with the bit inverters under them. The
bit inputs leave at the bottom edge, and the bias line runs under everything.
The band-bit inverters sit right of section 4, under its band tracks.

Pairs are drawn in runs p n p that share their drains, so that both sides have
one centroid, and every row ends in a shorted dummy unit. A row is drawn
mirrored about the strip's centre, with its tracks above and its gates below.
Up to 2 um a column's local interconnect carries its current alone and meets
metal 1 under the strip, which keeps the drain's metal away from the source's
beside it. Each gate is poly over the strip with a contact pad above it and
metal 1 up. A shorted dummy has its pad tied to the vss column beside it.
Metal 2 tracks run over the whole row for the nets it uses. Metal 1 and metal
2 are drawn wide enough to land a via1, and metal 3 and metal 4 wide enough
for a via2 or via3. Every MIM is contacted by one row of vias along one edge,
since Magic extracts metal 4 over a MIM's metal 3 plate as wiring, 2.36 fF on
a 5 x 5 um MIM covered in metal 4 against 0.59 fF contacted along one edge
(design runs, the design notes, section Filter layout, entry 4).

The channels carry the s-node lines and their shield from the arrays up to the
pair gates. Each section's s-node lines run from below its capacitors to the
next section's pair gates, p and n 1.4 um apart, and on down to the pair rows'
gate tracks. The inputs run down to tap 0's pair gates in the cluster, and
section 4's lines run on down to tap 2's pair gates there. The cluster's
verticals place the outputs in column 2 and tap 1's nets in columns 2 and 3.
Tap 0's sources go in column 0 and its other nets in column 1, and tap 2's
nets in columns 3 and 4. The lines shared by the sections run out to the band
inverters at the right.

For vdd, a riser stands at each column's right edge from the bottom line up to
the arrays, with one beyond section 4 up to the sections' vdd track. Every
other vdd line joins its column's riser in metal 4 at its foot, and the well's
rail reaches the supply through a track piece at its end. The vss spines stand
at the column edges and join every rail they cross.

The schematic's estimated wire loads before the filter was drawn, and the
sides of the fixed MIMs (Cx) that were set with them, are the reference for
the cuts. The share of each node's excess taken off its fixed MIM is less than
the whole. A whole cut left tt 36 to 71 ps short of 500 and slow on it, since
the wiring does not follow the kit's capacitor corner as the MIM does (run P2,
extracted). The shares put pairs 1-2 and 3-4 inside 465 to 535 ps at tt, slow
and fast (run P3, extracted, the design notes, section Filter layout, entry
7). The following table gives each node's extracted wiring against its
estimate, the share of the excess cut from its fixed MIM and the MIM's side
before and after (Magic's extraction of the final layout, the design notes,
section Filter layout, entry 6).

| node | wiring (fF) | estimate (fF) | excess (fF) | share | side before (um) | side after (um) |
|---|---|---|---|---|---|---|
| s1p | 33.7 | 5 | 28.7 | 0.25 | 4.73 | 4.35 |
| s1n | 32.4 | 5 | 27.4 | 0.25 | 4.73 | 4.365 |
| s2p | 33.6 | 8 | 25.6 | 0.25 | 4.07 | 3.675 |
| s2n | 32.3 | 8 | 24.3 | 0.25 | 4.07 | 3.695 |
| s3p | 33.1 | 5 | 28.1 | 0.70 | 4.07 | 2.68 |
| s3n | 31.9 | 5 | 26.9 | 0.70 | 4.07 | 2.755 |
| s4p | 28.4 | 8 | 20.4 | 0.70 | 4.07 | 3.12 |
| s4n | 27.8 | 8 | 19.8 | 0.70 | 4.07 | 3.15 |

The summer's outputs carry 89.1 and 101.5 fF of wiring against estimates of 10
fF, and about 40 fF a side was the aim (run X3). The largest parts are the
bleeds and their loads, about 27 fF a side, 18 of it to vdd, taps 0 and 2's
pairs, about 17 to 20 fF, the output verticals, about 15 fF, each tap's
steering switches, 8 to 10 fF, and tap 1's pair rows, 6 to 8 fF each. Of the
totals, 19.0 and 20.5 fF couple to vdd and 15.9 fF couples from one output to
the other, which counts twice for a differential signal (design runs, the
design notes, section Filter layout, entry 9). This is not mended, since the
rows that the output pole feeds are met at every corner.

`layout/node_caps.py` compares each section and output node's drawn wiring
with the estimate it was set with, and is run as
`python3 layout/node_caps.py build/layout/magic/ctf.spice analog/ctf.spice`.
`layout/png.py` draws the picture of the filter in KLayout and is run as
`klayout -zz -r layout/png.py -rd gds=build/layout/ctf.gds -rd png=doc/ctf_layout.png`.
Its palette of 64 colours keeps the committed file small.

![The filter's layout](ctf_layout.png)

### 7.2 The logic's routed layout

Source: `flow/`.

The logic goes through the kit's stock OpenROAD flow by `flow/flow.py`
(`make flow`, and the command bench `flow`). Its settings are in
`flow/config.mk` and its constraints in `flow/hemmer_tap_logic.sdc`. The
flow bench of the clean-clone CI run of commit b471eed routed the logic with
no violation, no net that breaks the antenna rules and no unclocked register
pin. The block holds 60,603 um2 of cells, 6,508 cells without fill and tap
cells, 68 % of the core. The run took 20.9 CPU-minutes on two threads, alone
on an AMD EPYC, and run F60 gave the same figures on the same logic and
settings (the design notes, section Logic flow, entry 29). The following
table gives its figures, from the routed layout with its extracted
parasitics, with a 5 % derate.

| figure | slow (ss, 1.60 V, 100 °C) | fast (ff, 1.95 V, −40 °C) |
|---|---|---|
| worst setup slack | +0.617 ns | +1.128 ns |
| worst hold slack | +0.321 ns | +0.095 ns |
| the reference clock's domain, setup and hold | +3.84 ns, +0.35 ns | +5.25 ns, +0.10 ns |
| violations after detailed routing | 0 | |
| nets that break the antenna rules | 0 | |
| register clock pins without a clock | 0 of 741 | |

Yosys's own abc pass maps adders to slow ripple chains on sky130hd, so generic
synthesis skips it and no adder cell map is used. The logic's counts are
balanced trees in the RTL itself. The placer's arithmetic swaps and the
hierarchical netlist of run F5 are off, and the core is at 50 % utilisation
and 0.65 placement density (the design notes, section Logic flow, entry 11).
The kit's slowest cells at the slow view are kept out of synthesis. They take
0.58 to 1.65 ns at 0.2 ns slew and 5 fF in ss at 1.60 V and 100 °C, against
0.10 to 0.40 ns for the inverting two- and three-input gates. They are OR2 to
OR4 and their inverted-input forms, NOR4, MAJ3, XOR3, XNOR3, MUX4, and A2111O,
O2111A and O41A.

The kit has no Liberty at the specification's slow corner (1.71 V, 125 °C).
Its slowest hot view, ss at 1.60 V and 100 °C, stands for it with 110 mV less
supply. ff at 1.95 V and −40 °C lies beyond the fast corner's 1.89 V.

The core margin is 4 um. Pins on met3 at a 1 um margin sat too close to the
core's power and left metal spacing faults that the router did not clear (run
F2, the design notes, section Logic flow, entry 7).

The clock tree's repair takes every failing endpoint towards 0.5 ns over,
which the routed wires take back in part, and the repair after global
routing works on global routing's wires. Every port has a buf_4, since the
resizer's own choice, a clock delay cell of 0.53 ns at slow, sat on the
deserialiser's 2 ns port paths. The host port's address and read data pins
sit side by side on the top edge (`pins.tcl`), since the read data follow
the address without a clock and the path has 4 ns between the two ports'
budgets. The constraints hold every slew to
0.5 ns in place of the kit's 1.5 ns, so that the repairs size up a small
cell that drives a long wire. Without them a one-x cell on a routed wire of
30 to 40 fF took 0.7 to 0.9 ns a stage at slow, and the same logic routed at
−0.87 ns (the design notes, section Logic flow, entry 28).

Global routing leaves met1 to the cells' pins (`fastroute.tcl`). Shorts on
met1 were most of the detailed router's faults at its first iteration. The
other layers keep the platform's 20 % adjustment. Pin access is worked out
once, before global routing, with one access point a pin at least
(`global_route.tcl`), and detailed routing reuses it. With one access point a
pin in place of three, pin access and each detailed-routing iteration take
about a third of the time, and the slack at slow on the logic of commit 9606f60 was −0.32 ns
against −0.34 with three (the design notes, section Logic flow, entries 12, 13
and 15). Antennas are repaired after detailed routing with diodes, and pin
access is worked out again for the new diodes before the second routing
(`detail_route.tcl`), since the router stopped on diodes without it. The
repair and the second routing cost about 4.7 CPU-minutes. Global routing's
jumpers did not survive detailed routing, and diodes placed before pin
access missed the nets that the router closes through met4 (the design
notes, section Logic flow, entries 23 to 27). The flow bench reads the
antenna checker's count after the last detailed routing and checks it
against the checker's report.

The phase loop works out every outcome of a word from its registers, and
the word's sign chooses among three next states in a kept module
(section 6.12). The vote sum maps alone in a kept module of its own. The
worst path at slow is now the host's read, from `host_addr` to
`host_rdata`, at +0.617 ns, and the worst path between registers is the
PRBS checker's error count at +0.73 ns (run F60), inside the +0.5 ns of room
that the design keeps for the adaptive logic. The routed slack still moves
by about 0.1 ns from run to run with the same settings (the design notes,
section Logic flow, entries 17 to 22, 28 and 29).

The following table gives the constraints.

| item | constraint |
|---|---|
| ck2 | 4 ns clock on its port, in one group with ck4, so that the deserialiser's half-cycle and full-cycle paths between them are timed |
| ck4 | 8 ns clock on its port, with a source latency of 0.17 to 0.29 ns, the divider's delay from ck2 at fast and slow (section 6.8) |
| refclk | 8 ns, asynchronous to the ck2 and ck4 group. Its two crossings, cm_fast and the tick toggle, are levels that two-flop synchronisers on ck4 take. |
| uncertainty | 0.10 ns for setup and 0.05 ns for hold, for the ring's jitter and edge placement |
| derate | 0.95 early and 1.05 late on every cell and net |
| d8 and e8 | 0.0 to 0.8 ns after ck2 falls, from the analog deserialiser's change (section 6.10) |
| host port and outputs | the budgets of section 3, with cm_fast's counted from refclk |
| cal_q and mode | asynchronous levels into synchronisers, bounded at one word clock with no hold check |
| rst_n | asserted at once and released through a synchroniser in each domain, so it has no timing |
| drive and load | inputs driven by a buf_4, outputs loaded with 20 fF |

The ports' budgets count from the clock's edge at the port, since the analog
deserialiser and the host see the clocks there and not behind the logic's
clock tree.

The per-corner report gives the slack at each corner and the unclocked
register pins, which the flow bench reads. The flow sources
`corner_report.tcl` after its final report, with the routed design, its
extracted parasitics and propagated clocks loaded. Figures go to
`6_corners.rpt` as "name = value" lines, and paths to `6_corners_paths.rpt`.
The report writes one line for each launch and capture clock that has timed
paths, with the count of endpoints timed, so that the reference domain's paths
can be seen among them. It counts the unclocked register pins again from each
register's clock pin, as a check on the parse of check_setup, and the bench
fails when the two counts differ. The flow bench counts the cells less the
fill and tap cells, from the last cell type report. With `--picture PATH` it
draws the last run's layout and runs nothing else. The flow's own `make lvs`
gives no result for the logic. As installed, KLayout with the kit's deck stops
while reading the schematic netlist, since the kit's netlist describes the
tie cell `conb_1` with two resistors valued `short`, which it refuses (run
F33). Neither a match nor a mismatch is known.

![The logic's routed layout, the clean-clone CI run of commit b471eed](logic_routed.png)

## 8. Board channels

Source: `channel/make_channel.py`, which writes `channel/long.spice` and
`channel/short.spice`.

The two board channels are the project's own models of a long and a short host
link. The long channel is 80 cm of FR4 stripline with a loss tangent of 0.02
through two connectors, with 16 dB of loss at 1 GHz. The short channel is a 10
cm trace plus two package traces with via stubs, with 4 dB of loss at 1 GHz.
The loss is taken between 50 ohm ports (100 ohm differential) with the pads
excluded, and the specification's limits are 16.0 to 16.5 dB for the long
channel and 4.0 to 4.5 dB for the short one. Each side of a pair is the same
single-ended 50 ohm line and the two sides are not coupled, so the
differential loss equals the single-ended loss. Ground is node 0 in both
models. The channels are plain R, L, C and T, with no kit model and no corner
dependence.

### 8.1 Physics of the lossy line

The model starts from a physical description of a lossy line, per metre, with
f in hertz and ω = 2πf. The series impedance is Z(ω) = Rdc·√(1 + j·f/fs) +
jωL. The conductor shows its DC resistance Rdc at low frequency and skin loss
that rises as (1 + j)·√f above the skin corner fs. The shunt admittance is
Y(ω) = jωC·ε(ω)/ε′(1 GHz). The dielectric follows a wideband Debye model whose
loss tangent is flat from 1 kHz (ω1) to 1 THz (ω2), ε(ω) = ε∞ + Δε·ln((ω2 +
jω)/(ω1 + jω))/ln(ω2/ω1), with ε′ = εr and tan δ equal to the stated value at
1 GHz. The line inductance and capacitance are L = Z0·√εr/c0 and C =
√εr/(c0·Z0), with Z0 = 50 ohm at 1 GHz.

The skin corner fs is set from the skin resistance at 1 GHz (Rac1g). It is the
fs at which the real part of Rdc·√(1 + j·1 GHz/fs) equals Rac1g, and Rac1g
itself is the value that the stated loss needs (section 8.4).

### 8.2 Circuit model

Each side of a channel is a lossless transmission line element (T, rel=10)
that carries the bulk delay, followed by a ladder of four symmetric sections
that carries the loss with the delay taken out. Each section's series arm is a
DC resistance and a set of skin rungs, each rung a resistor in parallel with
an inductor. The rung corner frequencies are fixed, two a decade, eleven
corners from 0.3 MHz to 30 GHz. Each section's shunt arm holds series R-C
branches to ground, and each branch is the dual of one rung, with R′ = Z0²/R =
2500/R and C′ = L/Z0² = L/2500. The end sections carry half series arms.

A rung and its dual together give a loss that rises with frequency while the
section stays at 50 ohm. The rungs are fitted so that the ladder's loss
follows the line's skin loss (rising as √f) and dielectric loss (rising as f)
together. A line stays matched with series loss only because its ωL is much
larger than R. A ladder without the delay lacks that ωL, so a ladder that
lumps the loss the way the line holds it, skin in series and dielectric in
shunt, reflects. In that first form the return loss fell to 7.6 dB at 100 MHz,
and with the duals it is 23 to 32 dB from 10 MHz to 2 GHz
(`make_channel.py --report`, the design notes, section Board channels and
bench transmitter, entry 1). `make_channel.py --report` prints that contrast
next to the fit.

Four sections fit the physics within 0.2 dB to 0.4 dB up to 3 GHz and within
about 1 dB up to 6 GHz. Six sections cost 11.2 s per 100 000 transient steps
and four sections 5.9 s, with the fit as good (the design notes, section Board
channels and bench transmitter, entry 2). The ladder holds no L-C resonance.
Its shortest time constant is L/R of the top rung, about 5 ps, and the
trapezoidal integration in transient runs takes steps far longer than that
without trouble.

Connectors are short L-C-L sections. The long channel runs through two
backplane connectors, each 0.8 nH, 0.55 pF and 0.8 nH, which is 54 ohm and 30
ps, typical of a press-fit connector. A via stub is an open stub written as a
series L-C to ground. Its C is the stub's whole capacitance (its delay over
its impedance), and its L resonates that C at the quarter-wave frequency
1/(4·td), which gives L = 4·Z·td/π². The stub is 3 mm long below the stripline
layer at 35 ohm. The AC coupling of 100 nF a side sits at the receiver end,
between the line and rx_p or rx_n.

The following table gives the physical parameters of the long channel.

| part | value |
|---|---|
| stripline | 80 cm, εr 4.1, tan δ 0.02, Rdc 7.5 ohm/m (6 ohm a side, 0.5 dB at DC) |
| connectors | 0.8 nH, 0.55 pF, 0.8 nH at each end |
| AC coupling | 100 nF a side at the receiver end |

The following table gives those of the short channel, which runs package
trace, via and stub, board trace, via and stub, and package trace, then the
coupling.

| part | value |
|---|---|
| board trace | 10 cm of the long channel's stripline |
| package traces | 20 mm, εr 3.5, tan δ 0.015, Rdc 57 ohm/m (a 20 um by 15 um build-up trace) |
| via stubs | 35 ohm, 3 mm below the stripline layer, one at each end of the board trace |
| AC coupling | 100 nF a side at the receiver end |

### 8.3 Fit

The rung resistances and the delay of the T element are fitted to the physical
S21 with its delay removed. The first guess comes from a non-negative
least-squares fit (Lawson and Hanson) that is linear in the rungs. A
Levenberg-Marquardt fit on the exact ABCD cascade of the whole channel,
connectors, stubs and coupling included, then refines it. The fit runs on 500
logarithmic points from 100 kHz to 20 GHz. Points from 10 MHz to 6 GHz carry
full weight and points outside that band carry 0.3. The band from 0.3 GHz to 2
GHz, around the Nyquist frequency, counts three times, which brought the loss
at 1 GHz from 0.11 dB off the physics to 0.02 dB (the design notes, section
Board channels and bench transmitter, entry 3). Rungs under 10 mohm are
dropped.

### 8.4 Loss

The skin resistance at 1 GHz is tuned by a secant search until the model's
loss at 1 GHz, with connectors, stubs and coupling included, sits at the
middle of the loss window, 16.25 dB for the long channel and 4.25 dB for the
short one, within 0.005 dB. The short channel's board trace is the same
stripline as the long channel and takes its skin resistance. The short
channel's search tunes the package traces' skin resistance instead.

The committed models give the figures in the following table.

| figure | long | short |
|---|---|---|
| skin resistance at 1 GHz, stripline | 198 ohm/m | 198 ohm/m |
| skin resistance at 1 GHz, package trace | not used | 611.7 ohm/m |
| via stub as L and C | not used | 0.287423 nH and 0.578928 pF, quarter wave at 12.3 GHz |
| loss at 1 GHz | 16.251 dB | 4.249 dB |
| loss at 1 MHz | 0.57 dB | 0.27 dB |
| delay in the T elements | 5.298 ns | 0.908 ns |
| group delay of the whole channel at 1 GHz | 5.555 ns | 0.988 ns |

The channel loss deck (`benches/blocks/channel_loss.sp`) measures both
channels' loss at 1 GHz in each blocks run and writes the loss from 10 MHz to
5 GHz, which `channel/plot_loss.py` draws as the loss picture of section 4
(`make plots`).

### 8.5 Touchstone files

`make touchstone` writes the 4-port S-parameters of each channel,
`build/channel/long.s4p` and `build/channel/short.s4p`, through scikit-rf's
Touchstone writer, with the frequency in hertz, real and imaginary parts, and
50 ohm at every port. The ports are numbered in the subcircuit's own order, as
the following table gives. The files state the same order in their comment
lines and in the Port lines that scikit-rf reads back.

| port | node |
|---|---|
| 1 | tx_p |
| 2 | tx_n |
| 3 | rx_p |
| 4 | rx_n |

The frequencies are those of the channel test, a point at 1 MHz and then 10
MHz to 20 GHz every 10 MHz, 2001 points in all. The files hold no point at DC.
The 100 nF coupling at rx_p and rx_n blocks DC below its corner near 16 kHz,
and the 1 MHz point stands for DC. The differential S21 is half of
S(rx_p,tx_p) − S(rx_p,tx_n) − S(rx_n,tx_p) + S(rx_n,tx_n).

One ngspice run a channel, in batch with one thread, drives each port in turn.
Each port has a source behind 50 ohm, and the undriven sources stay at 0 V, so
each undriven port ends in 50 ohm. With 1 V behind 50 ohm at port j, the
incident wave there is a_j = 1/(2√Z0) and the wave leaving port i is b_i =
(v_i − Z0·i_i)/(2√Z0) = (2·v_i − e_i)/(2√Z0), where e_i is the source voltage
at port i. S_ij is therefore 2·v_i, less 1 where i = j.

### 8.6 Channel test

The channel test (`make channel-test`) runs ngspice in batch, one thread,
between 50 ohm ports. Its AC run gives S21 from 10 MHz to 20 GHz every 10 MHz,
with a point at 1 GHz exactly and one at 1 MHz, and the loss at 1 GHz must lie
in its window. Its transient run sends a one-UI pulse of the bench
transmitter's shape, 500 ps at 50 % with 80 ps edges from 10 % to 90 % and 0.8
V differential open circuit, at a largest step of 10 ps. The response must
match the inverse Fourier transform of S21 times the pulse's trapezoid
spectrum within 3 % of the peak at every point from 0 to 30 ns, with the peak
within 3 % and its time within 10 ps. The test also checks the bench
transmitter's PRBS7 and levels, and it checks the Touchstone writer on a unit
network worked by hand, a series 50 ohm resistor and a 50 ohm line of 100 ps,
which ngspice and the formula met within 2e-16. It then reads each channel's
file through scikit-rf and compares the differential S21 formed from the ports
by name at 100 MHz, 1 GHz, 2 GHz and 5 GHz with its own differential AC run,
within 0.001 dB and 0.01°. With ngspice-45 and scikit-rf 2.3.0 the two were
1.4e-8 dB and 2.1e-8° apart on the long channel and 1.9e-8 dB and 3.8e-8°
apart on the short one. With the receiver ports of the short channel's file
swapped the check failed by 180°, and with the short channel's file in place
of the long one it failed by 31 dB. The reader refuses a missing, unreadable,
garbled or truncated file, a file of other than four ports, other port names
or another reference, and a grid without one of the check frequencies. The
test prints one line a check, marked ok or FAIL, and exits non-zero on a
failure.

## 9. Open items

The slice meets every binding figure at the three corners of the
characterisation. The tap spacing fails its 450 to 550 ps row at the
crossings ss, 1.71 V, −40 °C and ff, 125 °C (at 1.71 V and at 1.89 V).
The release check, which runs the three corners, passes on both
configurations (section 9.1). The first table below gives the binding row
that fails, and the second each figure that misses the design's own
target, a stretch figure or a budget, each with its best figure and the run
that made it. The list `signoff/pending` holds each of them with its reason
and attempts, and CI prints it.

| item | limit | figures | run | status |
|---|---|---|---|---|
| tap spacing at the crossed corners (section 5.8) | 450 to 550 ps at every corner | 622.0 ps at ss, 1.71 V, −40 °C (ss_cold); 421.2 ps at ff, 1.71 V, 125 °C (ff_hot); 430.1 ps at ff, 1.89 V, 125 °C (ff_hot_high); 446.1 (ss_high) and 564.4 ps (ff_low), corners that cross the passives against the transistors | K2, K3, extracted | binding row, fails, not fixed |

| item | limit or target | best figure | run | status |
|---|---|---|---|---|
| margin at 1e-12, random data, clock edges drawn (stretch) | ≥ 0.2 UI | 0.183 / 0.097 / 0.213 UI at tt / slow / fast, long channel | CI 1e1bf13, model | not fixed |
| the logic's flow time | 26 CPU-minutes alone on an AMD EPYC, set from CI 353e34a (about 33 on the Xeon by the machines' ratio, against its earlier 20) | 20.9 alone | CI b471eed, flow | the budget is not measured on the Xeon |
| the whole check's CPU time | ≤ 170 CPU-minutes on the slowest machine seen | 125.9 CPU-minutes alone on an AMD EPYC of 8 cores, about 201 on the Xeon by the machines' ratio | CI b471eed | not measured on the Xeon, where the same benches took 1.6 times the AMD EPYC's CPU time |
| the path offset's 40 samples on the extracted filter | a figure that a new layout alone does not move | 9.49 mV extracted against 11.53 mV on the schematic, the same design and seeds | P11, P12 | Magic writes the devices in the drawing's order, so each layout draws the samples afresh |
| the summer's output wiring | about 40 fF a side | 89.1 / 101.5 fF | P5, extracted | the rows it feeds are met |
| the filter's gain at 1 GHz at the highest-boost codes | ≥ +5 dB (the design's target) | +2.07 / +0.06 / +3.05 dB | CI 1e1bf13, extracted | the summer's output range caps the taps' gain |
| tap spacing | 500 ± 25 ps (the design's target, inside the 450 to 550 ps limit) | 475.4 / 539.0 / 521.9 ps | CI 1e1bf13, extracted | the sections' tt to slow gap leaves no cut of the fixed MIMs that centres both |
| the eight clock edges under mismatch | ±10 ps | largest of a seed 15.3 to 32.1 ps | clock_edges.sp at tt, seeds 1 to 8, schematic | needs larger input pairs in the clock buffers |
| the phase loop's dither on the model | ≤ 0.08 UIpp | 0.092 / 0.091 / 0.088 UIpp (long), 0.090 / 0.089 / 0.104 (short) | CI 1e1bf13, model | not fixed |
| a far end 1 % fast (outside the ±300 ppm rating) | no false lock | holds a false lock | the logic bench's listed miss | a rule that sees the phase turn is not built |
| the taps alone at the full step against twice the half step | ≤ 5 % | 5.76 / 5.93 / 6.49 % | R1r, extracted, the filter before tap 1's longer pairs | the model takes the half-amplitude step |
| the ring's top code at ff_hot and ff_hot_high | ≤ 900 MHz (the divider's budget) | 947.6 / 982.1 MHz | K2, K3, schematic | the divider still starts there |
| the centre tap's settling at ff_hot and ff_hot_high | ≤ 32 µs | not settled by 50 µs | K2, K3, schematic | not fixed |

The stretch eye width of 0.55 UI is met (0.808 UI at
slow, CI b471eed). The logic's setup slack at slow, +0.617 ns in CI
b471eed, has the +0.5 ns of room that the design keeps for the adaptive
logic (section 7.2). The short channel's tap search sets `tap_edge` at every corner
(section 5.3), which the datasheet counts as normal operation on that
channel.

### 9.1 Release

`make release` runs the sign-off command's release check (`signoff run
--release`) on each configuration in `signoff/`. On a clean clone of commit b471eed, alone on an AMD EPYC of 8 cores after the CI run of the same commit, it took 1,215 s and ended `SIGNOFF PASS ctf: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS hemmer_tap: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, with 34 of 34 rows met, no item open and the four planted faults caught. It ran before on a clean clone of commit 1e1bf13, beside the CI run of the same commit on the same machine, and ended `SIGNOFF PASS ctf: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS hemmer_tap: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, with every one of the 34 rows met, no item open, and the four planted faults caught. No row holds an `out_of_reach` entry.

## 10. What was run and what was not

The check (`.ci/run`) builds everything from source and runs `signoff run`
on both configurations in `signoff/`. It runs the blocks bench and the long
lane at tt, slow and fast, the model's front-end row at tt, the two mismatch
rows (40 samples each at tt), the logic's bench and reset test, the logic's
flow, the filter's DRC, LVS, extraction and its own row at the three
corners, and four planted faults. Its clean-clone run of commit b471eed passed alone on an AMD EPYC of 8 cores in 1,303 s and 125.9 CPU-minutes, and ended SIGNOFF PASS on both configurations, 34 of 34 binding rows met and the four planted faults caught (section 9 and the README). The earlier runs of commits 1e1bf13 and 353e34a passed in 187.9 CPU-minutes beside the release run and 139.7 alone.

The following were run for this datasheet and are recorded with their
failures, but are outside the check. The short channel's transistor lane
(run C2, on the earlier filter and loop) is a make target, `make
lane-short`, which took 27 to 32 CPU-minutes a corner in run C2. The
crossed corners (runs K2 and K3) and the drift over temperature (run H3)
are the make targets `make cross-corners` and `make drift`. The release check is
`make release` (section 9.1). The old and new phase loops ran side by side
in Verilator (`make cdr-compare`, runs V1 to V9 and V12, the design notes,
section Logic flow, entries 22 and 29).

The following were not run, and nothing in this datasheet claims them.

- No error rate below about 1 in 150 is shown on transistors. The lane
  compares 144 to 160 bits a corner, and ngspice's devices add no noise in
  transient. Every lower rate is a model estimate with the noise and jitter
  that section 5.1 states.
- No block other than the filter is drawn. The lane's other blocks are
  schematics with estimated wire loads, and no layout of the whole slice
  exists.
- The lane on transistors runs with the far end at +300 ppm alone. The
  −300 ppm case and the whole training from reset run on the model.
- PRBS31 runs only on the model and in the logic's bench, never on
  transistors.
- The logic's routed layout is timed by OpenSTA with its extracted
  parasitics, and its LVS is not run (the flow's own LVS stops on the tie
  cell's `short` resistors in the kit's netlist as installed, run F33).
- The short channel's transistor lane, the drift run and the bathtubs were
  not run again on this design's filter (tap 1's longer pairs). The drift
  run H3 holds the loop that took the integral's step a word late, with the
  earlier filter. The reworked loop's fine code equals that loop's at every
  word (runs V9 and V12), and `make drift` was not run on it.
- The filter's DRC runs the kit's rules without the antenna and density
  rules, which the sign-off command leaves out for this block, and its
  extraction is of capacitance only.
- No supply noise, substrate coupling, crosstalk between the pair's sides
  or from other lanes, electrostatic discharge, electromigration or ageing
  is simulated.
- The channels are the project's own models, and no compliance with a
  standard is claimed or tested.
