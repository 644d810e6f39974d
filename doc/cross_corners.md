# Cross corners

Every figure below comes from a transistor schematic run with estimated
wire loads, made by `make cross-corners` (tools/cross_corners.py). The
corners cross the specification's ranges as the following table shows.

| corner | process | supply (V) | temperature (C) | resistors and capacitors | reason |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | slow and cold: the least headroom, high resistors and the ring slowest |
| ff_hot | ff | 1.71 | 125 | low | fast and hot at low supply: the most leakage, the ring fastest |
| ss_high | ss | 1.89 | 27 | low | slow transistors against low passives at high supply |
| ff_low | ff | 1.71 | 27 | high | fast transistors against high passives at low supply |
| sf | sf | 1.80 | 27 | nom | slow NMOS against fast PMOS: loads, clock buffers, latches |
| fs | fs | 1.80 | 27 | nom | fast NMOS against slow PMOS: the other skew |

The results follow, one check a row. A row without a verdict is a note.

| corner | block | figure | limit or budget | result |
|---|---|---|---|---|
| ss_cold | bias | every output started 1 | 1 | pass |
| ss_cold | bias | ring current 16.2 uA |  |  |
| ss_cold | term | calibrated code 21 | 0 to 30 (inside the range) | pass |
| ss_cold | term | error at the code -0.0782 % | within 4 % | pass |
| ss_cold | term | undecided cal_q 0 | 0 | pass |
| ss_cold | term | largest code step 1.729 % | 2 % at most | pass |
| ss_cold | term | code 0 68.5 ohm, code 31 44.2 ohm |  |  |
| ss_cold | term | pad capacitance at code 0 117.1 fF | 150 fF at most | pass |
| ss_cold | term | pad capacitance at code 31 65.42 fF | 150 fF at most | pass |
| ss_cold | term | centre tap settles 20.69 us | 32 us at most | pass |
| ss_cold | term | return loss at code 21 25.37 dB | 20 dB at least (row) | pass |
| ss_cold | term | return loss at code 21 25.37 dB | 21 dB at least (budget) | pass |
| ss_cold | ring | lowest frequency 219.3 MHz | 150 MHz at least (divider) | pass |
| ss_cold | ring | highest frequency 596.6 MHz | 900 MHz at most (divider) | pass |
| ss_cold | ring | band 7 fine 188 -38 ppm | within 600 ppm of 500 MHz | pass |
| ss_cold | ring | band 7 spans 439.1 to 596.6 MHz, 39 % of its fine range spare on the nearer side |  |  |
| ss_cold | div4 | starts at 597 MHz (highest) 1 | 1 | pass |
| ss_cold | div4 | starts at 219 MHz (lowest) 1 | 1 | pass |
| ss_cold | clkbuf | largest edge error 1.126 ps | 10 ps at most | pass |
| ss_cold | slicer | delay at 10 mV 359.6 ps | 400 ps at most | pass |
| ss_cold | slicer | kickback 1.692 mV | 5 mV at most | pass |
| ss_cold | deser | errors at 1 mV 0 | 0 | pass |
| ss_cold | deser | setup at 1 mV 511.3 ps | 100 ps at least | pass |
| ss_cold | deser | hold at 1 mV 475.2 ps | 100 ps at least | pass |
| ss_cold | deser | errors at 300 mV 0 | 0 | pass |
| ss_cold | deser | setup at 300 mV 717.5 ps | 100 ps at least | pass |
| ss_cold | deser | hold at 300 mV 269.9 ps | 100 ps at least | pass |
| ss_cold | ctf | lowest boost -5.878 dB | 1 dB at most (row) | pass |
| ss_cold | ctf | highest boost (tap 2 = 7, DC gain 0.12 V/V) 21.78 dB | 9 dB at least (row) | pass |
| ss_cold | ctf | highest boost (tap 2 = 7, DC gain 0.12 V/V) 21.78 dB | 11 dB at least (budget) | pass |
| ss_cold | ctf | tap spacing, worst of four 614 ps | 450 to 550 ps (row) | fail |
| ss_cold | ctf | tap spacing, worst of four 614 ps | 475 to 525 ps (budget) | fail |
| ff_hot | bias | every output started 1 | 1 | pass |
| ff_hot | bias | ring current 23.2 uA |  |  |
| ff_hot | term | calibrated code 6 | 0 to 30 (inside the range) | pass |
| ff_hot | term | error at the code 0.4366 % | within 4 % | pass |
| ff_hot | term | undecided cal_q 0 | 0 | pass |
| ff_hot | term | largest code step 1.636 % | 2 % at most | pass |
| ff_hot | term | code 0 54.9 ohm, code 31 36.8 ohm |  |  |
| ff_hot | term | pad capacitance at code 0 111.3 fF | 150 fF at most | pass |
| ff_hot | term | pad capacitance at code 31 70.1 fF | 150 fF at most | pass |
| ff_hot | term | return loss at code 6 25.55 dB | 20 dB at least (row) | pass |
| ff_hot | term | return loss at code 6 25.55 dB | 21 dB at least (budget) | pass |
| ff_hot | term | centre tap settles 50 us | 32 us at most | fail |
| ff_hot | ring | lowest frequency 367.3 MHz | 150 MHz at least (divider) | pass |
| ff_hot | ring | highest frequency 947.6 MHz | 900 MHz at most (divider) | fail |
| ff_hot | ring | band 1 fine 297 -48 ppm | within 600 ppm of 500 MHz | pass |
| ff_hot | ring | band 1 spans 403.4 to 566.6 MHz, 41 % of its fine range spare on the nearer side |  |  |
| ff_hot | div4 | starts at 948 MHz (highest) 1 | 1 | pass |
| ff_hot | div4 | starts at 367 MHz (lowest) 1 | 1 | pass |
| ff_hot | clkbuf | largest edge error 0.9731 ps | 10 ps at most | pass |
| ff_hot | slicer | delay at 10 mV 269.4 ps | 400 ps at most | pass |
| ff_hot | slicer | kickback 3.188 mV | 5 mV at most | pass |
| ff_hot | deser | errors at 1 mV 0 | 0 | pass |
| ff_hot | deser | setup at 1 mV 725.5 ps | 100 ps at least | pass |
| ff_hot | deser | hold at 1 mV 340.4 ps | 100 ps at least | pass |
| ff_hot | deser | errors at 300 mV 0 | 0 | pass |
| ff_hot | deser | setup at 300 mV 806.3 ps | 100 ps at least | pass |
| ff_hot | deser | hold at 300 mV 260.4 ps | 100 ps at least | pass |
| ff_hot | ctf | lowest boost -3.1 dB | 1 dB at most (row) | pass |
| ff_hot | ctf | highest boost (tap 2 = 0, DC gain 0.17 V/V) 14.91 dB | 9 dB at least (row) | pass |
| ff_hot | ctf | highest boost (tap 2 = 0, DC gain 0.17 V/V) 14.91 dB | 11 dB at least (budget) | pass |
| ff_hot | ctf | tap spacing, worst of four 450.9 ps | 450 to 550 ps (row) | pass |
| ff_hot | ctf | tap spacing, worst of four 450.9 ps | 475 to 525 ps (budget) | fail |
| ss_high | bias | every output started 1 | 1 | pass |
| ss_high | bias | ring current 24.1 uA |  |  |
| ss_high | term | calibrated code 4 | 0 to 30 (inside the range) | pass |
| ss_high | term | error at the code -0.6602 % | within 4 % | pass |
| ss_high | term | undecided cal_q 0 | 0 | pass |
| ss_high | term | largest code step 1.662 % | 2 % at most | pass |
| ss_high | term | code 0 53.1 ohm, code 31 34.7 ohm |  |  |
| ss_high | term | pad capacitance at code 0 106 fF | 150 fF at most | pass |
| ss_high | term | pad capacitance at code 31 58.33 fF | 150 fF at most | pass |
| ss_high | term | centre tap settles 18.05 us | 32 us at most | pass |
| ss_high | term | return loss at code 4 24.82 dB | 20 dB at least (row) | pass |
| ss_high | term | return loss at code 4 24.82 dB | 21 dB at least (budget) | pass |
| ss_high | ring | lowest frequency 358.3 MHz | 150 MHz at least (divider) | pass |
| ss_high | ring | highest frequency 895 MHz | 900 MHz at most (divider) | pass |
| ss_high | ring | band 2 fine 222 110 ppm | within 600 ppm of 500 MHz | pass |
| ss_high | ring | band 2 spans 429.9 to 584.9 MHz, 45 % of its fine range spare on the nearer side |  |  |
| ss_high | div4 | starts at 358 MHz (lowest) 1 | 1 | pass |
| ss_high | div4 | starts at 895 MHz (highest) 1 | 1 | pass |
| ss_high | clkbuf | largest edge error 0.9366 ps | 10 ps at most | pass |
| ss_high | slicer | delay at 10 mV 300.6 ps | 400 ps at most | pass |
| ss_high | slicer | kickback 2.265 mV | 5 mV at most | pass |
| ss_high | deser | errors at 1 mV 0 | 0 | pass |
| ss_high | deser | setup at 1 mV 662.3 ps | 100 ps at least | pass |
| ss_high | deser | hold at 1 mV 369 ps | 100 ps at least | pass |
| ss_high | deser | errors at 300 mV 0 | 0 | pass |
| ss_high | deser | setup at 300 mV 764.1 ps | 100 ps at least | pass |
| ss_high | deser | hold at 300 mV 267.9 ps | 100 ps at least | pass |
| ss_high | ctf | lowest boost -4.952 dB | 1 dB at most (row) | pass |
| ss_high | ctf | tap spacing, worst of four 452.6 ps | 450 to 550 ps (row) | pass |
| ss_high | ctf | tap spacing, worst of four 452.6 ps | 475 to 525 ps (budget) | fail |
| ss_high | ctf | highest boost (tap 2 = 5, DC gain 0.15 V/V) 16.9 dB | 9 dB at least (row) | pass |
| ss_high | ctf | highest boost (tap 2 = 5, DC gain 0.15 V/V) 16.9 dB | 11 dB at least (budget) | pass |
| ff_low | bias | every output started 1 | 1 | pass |
| ff_low | bias | ring current 16.5 uA |  |  |
| ff_low | term | calibrated code 23 | 0 to 30 (inside the range) | pass |
| ff_low | term | error at the code -0.6384 % | within 4 % | pass |
| ff_low | term | undecided cal_q 0 | 0 | pass |
| ff_low | term | largest code step 1.746 % | 2 % at most | pass |
| ff_low | term | code 0 69.8 ohm, code 31 45.1 ohm |  |  |
| ff_low | term | pad capacitance at code 0 109.8 fF | 150 fF at most | pass |
| ff_low | term | pad capacitance at code 31 63.53 fF | 150 fF at most | pass |
| ff_low | term | return loss at code 23 26.23 dB | 20 dB at least (row) | pass |
| ff_low | term | return loss at code 23 26.23 dB | 21 dB at least (budget) | pass |
| ff_low | term | centre tap settles 15.95 us | 32 us at most | pass |
| ff_low | ring | lowest frequency 228.4 MHz | 150 MHz at least (divider) | pass |
| ff_low | ring | highest frequency 641.5 MHz | 900 MHz at most (divider) | pass |
| ff_low | ring | band 6 fine 253 14 ppm | within 600 ppm of 500 MHz | pass |
| ff_low | ring | band 6 spans 417.1 to 580.1 MHz, 49 % of its fine range spare on the nearer side |  |  |
| ff_low | div4 | starts at 641 MHz (highest) 1 | 1 | pass |
| ff_low | div4 | starts at 228 MHz (lowest) 1 | 1 | pass |
| ff_low | clkbuf | largest edge error 0.8847 ps | 10 ps at most | pass |
| ff_low | slicer | delay at 10 mV 263.8 ps | 400 ps at most | pass |
| ff_low | slicer | kickback 2.046 mV | 5 mV at most | pass |
| ff_low | deser | errors at 1 mV 0 | 0 | pass |
| ff_low | deser | setup at 1 mV 725.9 ps | 100 ps at least | pass |
| ff_low | deser | hold at 1 mV 342.4 ps | 100 ps at least | pass |
| ff_low | deser | errors at 300 mV 0 | 0 | pass |
| ff_low | deser | setup at 300 mV 812.7 ps | 100 ps at least | pass |
| ff_low | deser | hold at 300 mV 256.6 ps | 100 ps at least | pass |
| ff_low | ctf | lowest boost -3.949 dB | 1 dB at most (row) | pass |
| ff_low | ctf | highest boost (tap 2 = 7, DC gain 0.15 V/V) 19.1 dB | 9 dB at least (row) | pass |
| ff_low | ctf | highest boost (tap 2 = 7, DC gain 0.15 V/V) 19.1 dB | 11 dB at least (budget) | pass |
| ff_low | ctf | tap spacing, worst of four 549.9 ps | 450 to 550 ps (row) | pass |
| ff_low | ctf | tap spacing, worst of four 549.9 ps | 475 to 525 ps (budget) | fail |
| sf | bias | every output started 1 | 1 | pass |
| sf | bias | ring current 19.6 uA |  |  |
| sf | term | calibrated code 13 | 0 to 30 (inside the range) | pass |
| sf | term | error at the code 0.3384 % | within 4 % | pass |
| sf | term | undecided cal_q 0 | 0 | pass |
| sf | term | largest code step 1.71 % | 2 % at most | pass |
| sf | term | code 0 61.6 ohm, code 31 39.9 ohm |  |  |
| sf | term | pad capacitance at code 0 103.6 fF | 150 fF at most | pass |
| sf | term | pad capacitance at code 31 61.43 fF | 150 fF at most | pass |
| sf | term | centre tap settles 17.27 us | 32 us at most | pass |
| sf | term | return loss at code 13 25.91 dB | 20 dB at least (row) | pass |
| sf | term | return loss at code 13 25.91 dB | 21 dB at least (budget) | pass |
| sf | ring | lowest frequency 280.3 MHz | 150 MHz at least (divider) | pass |
| sf | ring | highest frequency 741 MHz | 900 MHz at most (divider) | pass |
| sf | ring | band 4 fine 293 -28 ppm | within 600 ppm of 500 MHz | pass |
| sf | ring | band 4 spans 411.1 to 561.8 MHz, 41 % of its fine range spare on the nearer side |  |  |
| sf | div4 | starts at 741 MHz (highest) 1 | 1 | pass |
| sf | div4 | starts at 280 MHz (lowest) 1 | 1 | pass |
| sf | clkbuf | largest edge error 1.027 ps | 10 ps at most | pass |
| sf | slicer | delay at 10 mV 287.3 ps | 400 ps at most | pass |
| sf | slicer | kickback 1.828 mV | 5 mV at most | pass |
| sf | deser | errors at 1 mV 0 | 0 | pass |
| sf | deser | setup at 1 mV 699.7 ps | 100 ps at least | pass |
| sf | deser | hold at 1 mV 360.1 ps | 100 ps at least | pass |
| sf | deser | errors at 300 mV 0 | 0 | pass |
| sf | deser | setup at 300 mV 797.4 ps | 100 ps at least | pass |
| sf | deser | hold at 300 mV 263.7 ps | 100 ps at least | pass |
| sf | ctf | lowest boost -4.238 dB | 1 dB at most (row) | pass |
| sf | ctf | highest boost (tap 2 = 6, DC gain 0.16 V/V) 17.74 dB | 9 dB at least (row) | pass |
| sf | ctf | highest boost (tap 2 = 6, DC gain 0.16 V/V) 17.74 dB | 11 dB at least (budget) | pass |
| sf | ctf | tap spacing, worst of four 482.6 ps | 450 to 550 ps (row) | pass |
| sf | ctf | tap spacing, worst of four 482.6 ps | 475 to 525 ps (budget) | pass |
| fs | bias | every output started 1 | 1 | pass |
| fs | bias | ring current 19.9 uA |  |  |
| fs | term | calibrated code 14 | 0 to 30 (inside the range) | pass |
| fs | term | error at the code -0.646 % | within 4 % | pass |
| fs | term | undecided cal_q 0 | 0 | pass |
| fs | term | largest code step 1.667 % | 2 % at most | pass |
| fs | term | code 0 61.6 ohm, code 31 40.2 ohm |  |  |
| fs | term | pad capacitance at code 0 112.6 fF | 150 fF at most | pass |
| fs | term | pad capacitance at code 31 60.57 fF | 150 fF at most | pass |
| fs | term | centre tap settles 17.41 us | 32 us at most | pass |
| fs | term | return loss at code 14 25.07 dB | 20 dB at least (row) | pass |
| fs | term | return loss at code 14 25.07 dB | 21 dB at least (budget) | pass |
| fs | ring | lowest frequency 279.5 MHz | 150 MHz at least (divider) | pass |
| fs | ring | highest frequency 747.5 MHz | 900 MHz at most (divider) | pass |
| fs | ring | band 4 fine 284 136 ppm | within 600 ppm of 500 MHz | pass |
| fs | ring | band 4 spans 411.0 to 566.9 MHz, 43 % of its fine range spare on the nearer side |  |  |
| fs | div4 | starts at 747 MHz (highest) 1 | 1 | pass |
| fs | div4 | starts at 280 MHz (lowest) 1 | 1 | pass |
| fs | clkbuf | largest edge error 0.8091 ps | 10 ps at most | pass |
| fs | slicer | delay at 10 mV 277.6 ps | 400 ps at most | pass |
| fs | slicer | kickback 2.484 mV | 5 mV at most | pass |
| fs | deser | errors at 1 mV 0 | 0 | pass |
| fs | deser | setup at 1 mV 689.2 ps | 100 ps at least | pass |
| fs | deser | hold at 1 mV 354.3 ps | 100 ps at least | pass |
| fs | deser | errors at 300 mV 0 | 0 | pass |
| fs | deser | setup at 300 mV 782.2 ps | 100 ps at least | pass |
| fs | deser | hold at 300 mV 262.2 ps | 100 ps at least | pass |
| fs | ctf | lowest boost -4.151 dB | 1 dB at most (row) | pass |
| fs | ctf | highest boost (tap 2 = 5, DC gain 0.15 V/V) 18.18 dB | 9 dB at least (row) | pass |
| fs | ctf | highest boost (tap 2 = 5, DC gain 0.15 V/V) 18.18 dB | 11 dB at least (budget) | pass |
| fs | ctf | tap spacing, worst of four 465.2 ps | 450 to 550 ps (row) | pass |
| fs | ctf | tap spacing, worst of four 465.2 ps | 475 to 525 ps (budget) | fail |

The sweep made 186 ngspice runs in 49 minutes and recorded 8 failing rows.
Every run used one snapshot of the netlists and decks, taken at the start (analog digest 062c35580029).
The tree's analog digest was 062c35580029 at the end.
