# Inputs of the channel test

These inputs are written by the project for the Touchstone reader of
`tests/test_channel.py`. Each is the channel test's unit network (a series
50 Ω resistor from tx_p to rx_p and a 50 Ω line of 100 ps from tx_n to rx_n)
at 100 MHz, 1 GHz, 2 GHz and 5 GHz, written by `channel/touchstone.py` through
scikit-rf and then damaged by hand. The table lists them.

| file | what it is |
|---|---|
| `garbled.s4p` | S13 at 1 GHz reads `0.66666666x6666669` |
| `truncated.s4p` | cut in the middle of a number in the 5 GHz block, with no line end |

The reader must refuse each of them. Undamaged, the same file passes the
reader, which the test shows by writing it again and reading it back.
