*==============================================================================
* short.spice    short board channel, from channel/make_channel.py
*==============================================================================
* Do not edit by hand, run python3 channel/make_channel.py to write it again.

*------ model -----------------------------------------------------------------
* package traces         20 mm, er 3.5, tan d 0.015, 611.7 ohm/m at 1 GHz
* via stubs              open, 0.287423 nH and 0.578928 pF, quarter wave at 12.3 GHz
* board trace            10 cm of the long channel's stripline, 198 ohm/m at 1 GHz
* order                  package trace, via and stub, board trace, via and stub, package trace
* AC coupling            100 nF at the receiver end
* sides                  identical and uncoupled, ground at node 0
* each side              lossless T (rel=10) for the bulk delay, then a dual ladder of 4 sections
* loss                   4.249 dB at 1 GHz, 0.27 dB at 1 MHz
* delay in T elements    0.908 ns
* group delay            0.988 ns at 1 GHz

*------ rungs, total a side ---------------------------------------------------
* corner      R
* 3 MHz       0.21 ohm
* 9.49 MHz    1.3 ohm
* 30 MHz      1.38 ohm
* 94.9 MHz    3.67 ohm
* 300 MHz     5.62 ohm
* 949 MHz     14.4 ohm
* 3 GHz       24.8 ohm
* 9.49 GHz    58.8 ohm
* 30 GHz      157 ohm

.subckt channel_short tx_p tx_n rx_p rx_n
* transmitter package trace, via and open stub
Tpk1_p tx_p 0 via1_p 0 z0=50 td=1.24808e-10 rel=10
Lsb1_p via1_p sb1_p 2.87423e-10
Csb1_p sb1_p 0 5.78928e-13
* line bulk delay
Tln_p via1_p 0 lad0_p 0 z0=50 td=6.58013e-10 rel=10
* ladder series arm 0, half
Rdc0_p lad0_p s0r0_p 0.37875
Rsk0_0_p s0r0_p s0r1_p 0.0262838
Lsk0_0_p s0r0_p s0r1_p 1.3944e-09
Rsk0_1_p s0r1_p s0r2_p 0.162119
Lsk0_1_p s0r1_p s0r2_p 2.71978e-09
Rsk0_2_p s0r2_p s0r3_p 0.173014
Lsk0_2_p s0r2_p s0r3_p 9.17865e-10
Rsk0_3_p s0r3_p s0r4_p 0.459301
Lsk0_3_p s0r3_p s0r4_p 7.70542e-10
Rsk0_4_p s0r4_p s0r5_p 0.703065
Lsk0_4_p s0r4_p s0r5_p 3.72987e-10
Rsk0_5_p s0r5_p s0r6_p 1.79913
Lsk0_5_p s0r5_p s0r6_p 3.01829e-10
Rsk0_6_p s0r6_p s0r7_p 3.10541
Lsk0_6_p s0r6_p s0r7_p 1.64747e-10
Rsk0_7_p s0r7_p s0r8_p 7.35379
Lsk0_7_p s0r7_p s0r8_p 1.2337e-10
Rsk0_8_p s0r8_p sh1_p 19.5753
Lsk0_8_p s0r8_p sh1_p 1.0385e-10
* ladder shunt arm 1, rung duals
Rdi1_0_p sh1_p d1_0_p 47557.8
Cdi1_0_p d1_0_p 0 1.11552e-12
Rdi1_1_p sh1_p d1_1_p 7710.37
Cdi1_1_p d1_1_p 0 2.17582e-12
Rdi1_2_p sh1_p d1_2_p 7224.87
Cdi1_2_p d1_2_p 0 7.34292e-13
Rdi1_3_p sh1_p d1_3_p 2721.53
Cdi1_3_p d1_3_p 0 6.16433e-13
Rdi1_4_p sh1_p d1_4_p 1777.93
Cdi1_4_p d1_4_p 0 2.9839e-13
Rdi1_5_p sh1_p d1_5_p 694.78
Cdi1_5_p d1_5_p 0 2.41463e-13
Rdi1_6_p sh1_p d1_6_p 402.523
Cdi1_6_p d1_6_p 0 1.31798e-13
Rdi1_7_p sh1_p d1_7_p 169.98
Cdi1_7_p d1_7_p 0 9.86961e-14
Rdi1_8_p sh1_p d1_8_p 63.8561
Cdi1_8_p d1_8_p 0 8.308e-14
* ladder series arm 1
Rdc1_p sh1_p s1r0_p 0.7575
Rsk1_0_p s1r0_p s1r1_p 0.0525676
Lsk1_0_p s1r0_p s1r1_p 2.7888e-09
Rsk1_1_p s1r1_p s1r2_p 0.324239
Lsk1_1_p s1r1_p s1r2_p 5.43956e-09
Rsk1_2_p s1r2_p s1r3_p 0.346027
Lsk1_2_p s1r2_p s1r3_p 1.83573e-09
Rsk1_3_p s1r3_p s1r4_p 0.918602
Lsk1_3_p s1r3_p s1r4_p 1.54108e-09
Rsk1_4_p s1r4_p s1r5_p 1.40613
Lsk1_4_p s1r4_p s1r5_p 7.45975e-10
Rsk1_5_p s1r5_p s1r6_p 3.59826
Lsk1_5_p s1r5_p s1r6_p 6.03658e-10
Rsk1_6_p s1r6_p s1r7_p 6.21083
Lsk1_6_p s1r6_p s1r7_p 3.29495e-10
Rsk1_7_p s1r7_p s1r8_p 14.7076
Lsk1_7_p s1r7_p s1r8_p 2.4674e-10
Rsk1_8_p s1r8_p sh2_p 39.1505
Lsk1_8_p s1r8_p sh2_p 2.077e-10
* ladder shunt arm 2, rung duals
Rdi2_0_p sh2_p d2_0_p 47557.8
Cdi2_0_p d2_0_p 0 1.11552e-12
Rdi2_1_p sh2_p d2_1_p 7710.37
Cdi2_1_p d2_1_p 0 2.17582e-12
Rdi2_2_p sh2_p d2_2_p 7224.87
Cdi2_2_p d2_2_p 0 7.34292e-13
Rdi2_3_p sh2_p d2_3_p 2721.53
Cdi2_3_p d2_3_p 0 6.16433e-13
Rdi2_4_p sh2_p d2_4_p 1777.93
Cdi2_4_p d2_4_p 0 2.9839e-13
Rdi2_5_p sh2_p d2_5_p 694.78
Cdi2_5_p d2_5_p 0 2.41463e-13
Rdi2_6_p sh2_p d2_6_p 402.523
Cdi2_6_p d2_6_p 0 1.31798e-13
Rdi2_7_p sh2_p d2_7_p 169.98
Cdi2_7_p d2_7_p 0 9.86961e-14
Rdi2_8_p sh2_p d2_8_p 63.8561
Cdi2_8_p d2_8_p 0 8.308e-14
* ladder series arm 2
Rdc2_p sh2_p s2r0_p 0.7575
Rsk2_0_p s2r0_p s2r1_p 0.0525676
Lsk2_0_p s2r0_p s2r1_p 2.7888e-09
Rsk2_1_p s2r1_p s2r2_p 0.324239
Lsk2_1_p s2r1_p s2r2_p 5.43956e-09
Rsk2_2_p s2r2_p s2r3_p 0.346027
Lsk2_2_p s2r2_p s2r3_p 1.83573e-09
Rsk2_3_p s2r3_p s2r4_p 0.918602
Lsk2_3_p s2r3_p s2r4_p 1.54108e-09
Rsk2_4_p s2r4_p s2r5_p 1.40613
Lsk2_4_p s2r4_p s2r5_p 7.45975e-10
Rsk2_5_p s2r5_p s2r6_p 3.59826
Lsk2_5_p s2r5_p s2r6_p 6.03658e-10
Rsk2_6_p s2r6_p s2r7_p 6.21083
Lsk2_6_p s2r6_p s2r7_p 3.29495e-10
Rsk2_7_p s2r7_p s2r8_p 14.7076
Lsk2_7_p s2r7_p s2r8_p 2.4674e-10
Rsk2_8_p s2r8_p sh3_p 39.1505
Lsk2_8_p s2r8_p sh3_p 2.077e-10
* ladder shunt arm 3, rung duals
Rdi3_0_p sh3_p d3_0_p 47557.8
Cdi3_0_p d3_0_p 0 1.11552e-12
Rdi3_1_p sh3_p d3_1_p 7710.37
Cdi3_1_p d3_1_p 0 2.17582e-12
Rdi3_2_p sh3_p d3_2_p 7224.87
Cdi3_2_p d3_2_p 0 7.34292e-13
Rdi3_3_p sh3_p d3_3_p 2721.53
Cdi3_3_p d3_3_p 0 6.16433e-13
Rdi3_4_p sh3_p d3_4_p 1777.93
Cdi3_4_p d3_4_p 0 2.9839e-13
Rdi3_5_p sh3_p d3_5_p 694.78
Cdi3_5_p d3_5_p 0 2.41463e-13
Rdi3_6_p sh3_p d3_6_p 402.523
Cdi3_6_p d3_6_p 0 1.31798e-13
Rdi3_7_p sh3_p d3_7_p 169.98
Cdi3_7_p d3_7_p 0 9.86961e-14
Rdi3_8_p sh3_p d3_8_p 63.8561
Cdi3_8_p d3_8_p 0 8.308e-14
* ladder series arm 3
Rdc3_p sh3_p s3r0_p 0.7575
Rsk3_0_p s3r0_p s3r1_p 0.0525676
Lsk3_0_p s3r0_p s3r1_p 2.7888e-09
Rsk3_1_p s3r1_p s3r2_p 0.324239
Lsk3_1_p s3r1_p s3r2_p 5.43956e-09
Rsk3_2_p s3r2_p s3r3_p 0.346027
Lsk3_2_p s3r2_p s3r3_p 1.83573e-09
Rsk3_3_p s3r3_p s3r4_p 0.918602
Lsk3_3_p s3r3_p s3r4_p 1.54108e-09
Rsk3_4_p s3r4_p s3r5_p 1.40613
Lsk3_4_p s3r4_p s3r5_p 7.45975e-10
Rsk3_5_p s3r5_p s3r6_p 3.59826
Lsk3_5_p s3r5_p s3r6_p 6.03658e-10
Rsk3_6_p s3r6_p s3r7_p 6.21083
Lsk3_6_p s3r6_p s3r7_p 3.29495e-10
Rsk3_7_p s3r7_p s3r8_p 14.7076
Lsk3_7_p s3r7_p s3r8_p 2.4674e-10
Rsk3_8_p s3r8_p sh4_p 39.1505
Lsk3_8_p s3r8_p sh4_p 2.077e-10
* ladder shunt arm 4, rung duals
Rdi4_0_p sh4_p d4_0_p 47557.8
Cdi4_0_p d4_0_p 0 1.11552e-12
Rdi4_1_p sh4_p d4_1_p 7710.37
Cdi4_1_p d4_1_p 0 2.17582e-12
Rdi4_2_p sh4_p d4_2_p 7224.87
Cdi4_2_p d4_2_p 0 7.34292e-13
Rdi4_3_p sh4_p d4_3_p 2721.53
Cdi4_3_p d4_3_p 0 6.16433e-13
Rdi4_4_p sh4_p d4_4_p 1777.93
Cdi4_4_p d4_4_p 0 2.9839e-13
Rdi4_5_p sh4_p d4_5_p 694.78
Cdi4_5_p d4_5_p 0 2.41463e-13
Rdi4_6_p sh4_p d4_6_p 402.523
Cdi4_6_p d4_6_p 0 1.31798e-13
Rdi4_7_p sh4_p d4_7_p 169.98
Cdi4_7_p d4_7_p 0 9.86961e-14
Rdi4_8_p sh4_p d4_8_p 63.8561
Cdi4_8_p d4_8_p 0 8.308e-14
* ladder series arm 4, half
Rdc4_p sh4_p s4r0_p 0.37875
Rsk4_0_p s4r0_p s4r1_p 0.0262838
Lsk4_0_p s4r0_p s4r1_p 1.3944e-09
Rsk4_1_p s4r1_p s4r2_p 0.162119
Lsk4_1_p s4r1_p s4r2_p 2.71978e-09
Rsk4_2_p s4r2_p s4r3_p 0.173014
Lsk4_2_p s4r2_p s4r3_p 9.17865e-10
Rsk4_3_p s4r3_p s4r4_p 0.459301
Lsk4_3_p s4r3_p s4r4_p 7.70542e-10
Rsk4_4_p s4r4_p s4r5_p 0.703065
Lsk4_4_p s4r4_p s4r5_p 3.72987e-10
Rsk4_5_p s4r5_p s4r6_p 1.79913
Lsk4_5_p s4r5_p s4r6_p 3.01829e-10
Rsk4_6_p s4r6_p s4r7_p 3.10541
Lsk4_6_p s4r6_p s4r7_p 1.64747e-10
Rsk4_7_p s4r7_p s4r8_p 7.35379
Lsk4_7_p s4r7_p s4r8_p 1.2337e-10
Rsk4_8_p s4r8_p lout_p 19.5753
Lsk4_8_p s4r8_p lout_p 1.0385e-10
* via and open stub, receiver package trace
Lsb2_p lout_p sb2_p 2.87423e-10
Csb2_p sb2_p 0 5.78928e-13
Tpk2_p lout_p 0 ac_p 0 z0=50 td=1.24808e-10 rel=10
* AC coupling at the receiver end
Cac_p ac_p rx_p 1e-07
* transmitter package trace, via and open stub
Tpk1_n tx_n 0 via1_n 0 z0=50 td=1.24808e-10 rel=10
Lsb1_n via1_n sb1_n 2.87423e-10
Csb1_n sb1_n 0 5.78928e-13
* line bulk delay
Tln_n via1_n 0 lad0_n 0 z0=50 td=6.58013e-10 rel=10
* ladder series arm 0, half
Rdc0_n lad0_n s0r0_n 0.37875
Rsk0_0_n s0r0_n s0r1_n 0.0262838
Lsk0_0_n s0r0_n s0r1_n 1.3944e-09
Rsk0_1_n s0r1_n s0r2_n 0.162119
Lsk0_1_n s0r1_n s0r2_n 2.71978e-09
Rsk0_2_n s0r2_n s0r3_n 0.173014
Lsk0_2_n s0r2_n s0r3_n 9.17865e-10
Rsk0_3_n s0r3_n s0r4_n 0.459301
Lsk0_3_n s0r3_n s0r4_n 7.70542e-10
Rsk0_4_n s0r4_n s0r5_n 0.703065
Lsk0_4_n s0r4_n s0r5_n 3.72987e-10
Rsk0_5_n s0r5_n s0r6_n 1.79913
Lsk0_5_n s0r5_n s0r6_n 3.01829e-10
Rsk0_6_n s0r6_n s0r7_n 3.10541
Lsk0_6_n s0r6_n s0r7_n 1.64747e-10
Rsk0_7_n s0r7_n s0r8_n 7.35379
Lsk0_7_n s0r7_n s0r8_n 1.2337e-10
Rsk0_8_n s0r8_n sh1_n 19.5753
Lsk0_8_n s0r8_n sh1_n 1.0385e-10
* ladder shunt arm 1, rung duals
Rdi1_0_n sh1_n d1_0_n 47557.8
Cdi1_0_n d1_0_n 0 1.11552e-12
Rdi1_1_n sh1_n d1_1_n 7710.37
Cdi1_1_n d1_1_n 0 2.17582e-12
Rdi1_2_n sh1_n d1_2_n 7224.87
Cdi1_2_n d1_2_n 0 7.34292e-13
Rdi1_3_n sh1_n d1_3_n 2721.53
Cdi1_3_n d1_3_n 0 6.16433e-13
Rdi1_4_n sh1_n d1_4_n 1777.93
Cdi1_4_n d1_4_n 0 2.9839e-13
Rdi1_5_n sh1_n d1_5_n 694.78
Cdi1_5_n d1_5_n 0 2.41463e-13
Rdi1_6_n sh1_n d1_6_n 402.523
Cdi1_6_n d1_6_n 0 1.31798e-13
Rdi1_7_n sh1_n d1_7_n 169.98
Cdi1_7_n d1_7_n 0 9.86961e-14
Rdi1_8_n sh1_n d1_8_n 63.8561
Cdi1_8_n d1_8_n 0 8.308e-14
* ladder series arm 1
Rdc1_n sh1_n s1r0_n 0.7575
Rsk1_0_n s1r0_n s1r1_n 0.0525676
Lsk1_0_n s1r0_n s1r1_n 2.7888e-09
Rsk1_1_n s1r1_n s1r2_n 0.324239
Lsk1_1_n s1r1_n s1r2_n 5.43956e-09
Rsk1_2_n s1r2_n s1r3_n 0.346027
Lsk1_2_n s1r2_n s1r3_n 1.83573e-09
Rsk1_3_n s1r3_n s1r4_n 0.918602
Lsk1_3_n s1r3_n s1r4_n 1.54108e-09
Rsk1_4_n s1r4_n s1r5_n 1.40613
Lsk1_4_n s1r4_n s1r5_n 7.45975e-10
Rsk1_5_n s1r5_n s1r6_n 3.59826
Lsk1_5_n s1r5_n s1r6_n 6.03658e-10
Rsk1_6_n s1r6_n s1r7_n 6.21083
Lsk1_6_n s1r6_n s1r7_n 3.29495e-10
Rsk1_7_n s1r7_n s1r8_n 14.7076
Lsk1_7_n s1r7_n s1r8_n 2.4674e-10
Rsk1_8_n s1r8_n sh2_n 39.1505
Lsk1_8_n s1r8_n sh2_n 2.077e-10
* ladder shunt arm 2, rung duals
Rdi2_0_n sh2_n d2_0_n 47557.8
Cdi2_0_n d2_0_n 0 1.11552e-12
Rdi2_1_n sh2_n d2_1_n 7710.37
Cdi2_1_n d2_1_n 0 2.17582e-12
Rdi2_2_n sh2_n d2_2_n 7224.87
Cdi2_2_n d2_2_n 0 7.34292e-13
Rdi2_3_n sh2_n d2_3_n 2721.53
Cdi2_3_n d2_3_n 0 6.16433e-13
Rdi2_4_n sh2_n d2_4_n 1777.93
Cdi2_4_n d2_4_n 0 2.9839e-13
Rdi2_5_n sh2_n d2_5_n 694.78
Cdi2_5_n d2_5_n 0 2.41463e-13
Rdi2_6_n sh2_n d2_6_n 402.523
Cdi2_6_n d2_6_n 0 1.31798e-13
Rdi2_7_n sh2_n d2_7_n 169.98
Cdi2_7_n d2_7_n 0 9.86961e-14
Rdi2_8_n sh2_n d2_8_n 63.8561
Cdi2_8_n d2_8_n 0 8.308e-14
* ladder series arm 2
Rdc2_n sh2_n s2r0_n 0.7575
Rsk2_0_n s2r0_n s2r1_n 0.0525676
Lsk2_0_n s2r0_n s2r1_n 2.7888e-09
Rsk2_1_n s2r1_n s2r2_n 0.324239
Lsk2_1_n s2r1_n s2r2_n 5.43956e-09
Rsk2_2_n s2r2_n s2r3_n 0.346027
Lsk2_2_n s2r2_n s2r3_n 1.83573e-09
Rsk2_3_n s2r3_n s2r4_n 0.918602
Lsk2_3_n s2r3_n s2r4_n 1.54108e-09
Rsk2_4_n s2r4_n s2r5_n 1.40613
Lsk2_4_n s2r4_n s2r5_n 7.45975e-10
Rsk2_5_n s2r5_n s2r6_n 3.59826
Lsk2_5_n s2r5_n s2r6_n 6.03658e-10
Rsk2_6_n s2r6_n s2r7_n 6.21083
Lsk2_6_n s2r6_n s2r7_n 3.29495e-10
Rsk2_7_n s2r7_n s2r8_n 14.7076
Lsk2_7_n s2r7_n s2r8_n 2.4674e-10
Rsk2_8_n s2r8_n sh3_n 39.1505
Lsk2_8_n s2r8_n sh3_n 2.077e-10
* ladder shunt arm 3, rung duals
Rdi3_0_n sh3_n d3_0_n 47557.8
Cdi3_0_n d3_0_n 0 1.11552e-12
Rdi3_1_n sh3_n d3_1_n 7710.37
Cdi3_1_n d3_1_n 0 2.17582e-12
Rdi3_2_n sh3_n d3_2_n 7224.87
Cdi3_2_n d3_2_n 0 7.34292e-13
Rdi3_3_n sh3_n d3_3_n 2721.53
Cdi3_3_n d3_3_n 0 6.16433e-13
Rdi3_4_n sh3_n d3_4_n 1777.93
Cdi3_4_n d3_4_n 0 2.9839e-13
Rdi3_5_n sh3_n d3_5_n 694.78
Cdi3_5_n d3_5_n 0 2.41463e-13
Rdi3_6_n sh3_n d3_6_n 402.523
Cdi3_6_n d3_6_n 0 1.31798e-13
Rdi3_7_n sh3_n d3_7_n 169.98
Cdi3_7_n d3_7_n 0 9.86961e-14
Rdi3_8_n sh3_n d3_8_n 63.8561
Cdi3_8_n d3_8_n 0 8.308e-14
* ladder series arm 3
Rdc3_n sh3_n s3r0_n 0.7575
Rsk3_0_n s3r0_n s3r1_n 0.0525676
Lsk3_0_n s3r0_n s3r1_n 2.7888e-09
Rsk3_1_n s3r1_n s3r2_n 0.324239
Lsk3_1_n s3r1_n s3r2_n 5.43956e-09
Rsk3_2_n s3r2_n s3r3_n 0.346027
Lsk3_2_n s3r2_n s3r3_n 1.83573e-09
Rsk3_3_n s3r3_n s3r4_n 0.918602
Lsk3_3_n s3r3_n s3r4_n 1.54108e-09
Rsk3_4_n s3r4_n s3r5_n 1.40613
Lsk3_4_n s3r4_n s3r5_n 7.45975e-10
Rsk3_5_n s3r5_n s3r6_n 3.59826
Lsk3_5_n s3r5_n s3r6_n 6.03658e-10
Rsk3_6_n s3r6_n s3r7_n 6.21083
Lsk3_6_n s3r6_n s3r7_n 3.29495e-10
Rsk3_7_n s3r7_n s3r8_n 14.7076
Lsk3_7_n s3r7_n s3r8_n 2.4674e-10
Rsk3_8_n s3r8_n sh4_n 39.1505
Lsk3_8_n s3r8_n sh4_n 2.077e-10
* ladder shunt arm 4, rung duals
Rdi4_0_n sh4_n d4_0_n 47557.8
Cdi4_0_n d4_0_n 0 1.11552e-12
Rdi4_1_n sh4_n d4_1_n 7710.37
Cdi4_1_n d4_1_n 0 2.17582e-12
Rdi4_2_n sh4_n d4_2_n 7224.87
Cdi4_2_n d4_2_n 0 7.34292e-13
Rdi4_3_n sh4_n d4_3_n 2721.53
Cdi4_3_n d4_3_n 0 6.16433e-13
Rdi4_4_n sh4_n d4_4_n 1777.93
Cdi4_4_n d4_4_n 0 2.9839e-13
Rdi4_5_n sh4_n d4_5_n 694.78
Cdi4_5_n d4_5_n 0 2.41463e-13
Rdi4_6_n sh4_n d4_6_n 402.523
Cdi4_6_n d4_6_n 0 1.31798e-13
Rdi4_7_n sh4_n d4_7_n 169.98
Cdi4_7_n d4_7_n 0 9.86961e-14
Rdi4_8_n sh4_n d4_8_n 63.8561
Cdi4_8_n d4_8_n 0 8.308e-14
* ladder series arm 4, half
Rdc4_n sh4_n s4r0_n 0.37875
Rsk4_0_n s4r0_n s4r1_n 0.0262838
Lsk4_0_n s4r0_n s4r1_n 1.3944e-09
Rsk4_1_n s4r1_n s4r2_n 0.162119
Lsk4_1_n s4r1_n s4r2_n 2.71978e-09
Rsk4_2_n s4r2_n s4r3_n 0.173014
Lsk4_2_n s4r2_n s4r3_n 9.17865e-10
Rsk4_3_n s4r3_n s4r4_n 0.459301
Lsk4_3_n s4r3_n s4r4_n 7.70542e-10
Rsk4_4_n s4r4_n s4r5_n 0.703065
Lsk4_4_n s4r4_n s4r5_n 3.72987e-10
Rsk4_5_n s4r5_n s4r6_n 1.79913
Lsk4_5_n s4r5_n s4r6_n 3.01829e-10
Rsk4_6_n s4r6_n s4r7_n 3.10541
Lsk4_6_n s4r6_n s4r7_n 1.64747e-10
Rsk4_7_n s4r7_n s4r8_n 7.35379
Lsk4_7_n s4r7_n s4r8_n 1.2337e-10
Rsk4_8_n s4r8_n lout_n 19.5753
Lsk4_8_n s4r8_n lout_n 1.0385e-10
* via and open stub, receiver package trace
Lsb2_n lout_n sb2_n 2.87423e-10
Csb2_n sb2_n 0 5.78928e-13
Tpk2_n lout_n 0 ac_n 0 z0=50 td=1.24808e-10 rel=10
* AC coupling at the receiver end
Cac_n ac_n rx_n 1e-07
.ends channel_short
