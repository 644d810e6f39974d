# Inputs of the measurement unit tests

Written by the project for `model/measure`'s tests; each is checked by the
test that reads it.

| file | what it is |
|---|---|
| `prbs7_508.txt` | PRBS7 (x^7 + x^6 + 1, from the all-ones state), four periods, 127 bits a line. The test recomputes it. |
| `rx_planted.txt` | 200 received bits: rx[i] = tx[i + 37] of `prbs7_508.txt`, the first 4 inverted (a start-up to skip), and errors planted at received indices 20, 57, 100, 150, 199. Expected with skip 4: offset 37, 5 errors in 196 bits; offsets 164 and 291 tie (the PRBS7 period). The test recomputes it. |
| `rc_impedance.sp` | ngspice deck: Zin of 100 Ω ‖ 0.4 pF, AC 10 points a decade, 10 MHz to 1 GHz. |
| `rc_100r_0p4pf_reim.txt` | its `wrdata real(z) imag(z)`: f, Re, f, Im. RL against 100 Ω: −20 log10(x / √(4 + x²)), x = 2πf·100 Ω·0.4 pF; 18.083 dB at 1 GHz, the band's least. |
| `rc_100r_0p4pf_complex.txt` | its `wrdata z`: f, Re, Im. |
| `tran_sample.sp` | ngspice deck: a pulse train into 1 kΩ and 0.1 pF. |
| `tran_two_vectors.txt` | its `wrdata v(a) v(b)`: t, v, t, v (229 rows). |
| `tran_names.txt` | the same with the `wr_vecnames` header line. |
| `truncated_row.txt` | rows of `tran_two_vectors.txt`, the last one a column short. |
| `cut_mid_number.txt` | the same, cut in the middle of a number (no line end). |
| `garbled.txt` | a row with `0.31x` in it. |
| `blank_between_rows.txt` | a blank line between rows (two data sets in one file). |
| `empty.txt` | nothing. |
| `time_backwards.txt` | a time axis that goes back. |
| `bits_garbled.txt` | a `2` among the bits. |
| `bits_empty.txt` | whitespace only. |
| `five_columns.txt` | an AC table with a fifth column. |
| `frequency_mismatch.txt` | the f, Re, f, Im layout with the two frequencies apart on one row. |
| `rl_truncated.txt` | an AC table cut in the middle of a row. |

Every damaged file must make the readers and the tools refuse (exit 1 with a
message). The eye's waveform is not stored: the tests write it from the
formula in `model/measure/tests/synth.hpp` (NRZ with raised-cosine edges over
0.6 UI and a post-cursor of −0.5 of the main, amplitude 150 mV: inner height
150 mV, width 0.9 UI at 0 V).
