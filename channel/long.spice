*==============================================================================
* long.spice    long board channel, from channel/make_channel.py
*==============================================================================
* Do not edit by hand, run python3 channel/make_channel.py to write it again.

*------ model -----------------------------------------------------------------
* trace                  80 cm of FR4 stripline, er 4.1, tan d 0.02, 50 ohm, 6 ohm DC
* connectors             one at each end, L-C-L, 0.8 nH, 0.55 pF, 0.8 nH
* skin resistance        198 ohm/m at 1 GHz, tuned to the loss at 1 GHz
* AC coupling            100 nF at the receiver end
* sides                  identical and uncoupled, ground at node 0
* each side              lossless T (rel=10) for the bulk delay, then a dual ladder of 4 sections
* loss                   16.251 dB at 1 GHz, 0.57 dB at 1 MHz
* delay in T elements    5.298 ns
* group delay            5.555 ns at 1 GHz

*------ rungs, total a side ---------------------------------------------------
* corner      R
* 3 MHz       3.23 ohm
* 9.49 MHz    3.16 ohm
* 30 MHz      4.1 ohm
* 94.9 MHz    15.3 ohm
* 300 MHz     25.4 ohm
* 949 MHz     50 ohm
* 3 GHz       110 ohm
* 30 GHz      1410 ohm

.subckt channel_long tx_p tx_n rx_p rx_n
* connector at the transmitter's card
Lcn1a_p tx_p cn1m_pa 8e-10
Ccn1_p cn1m_pa 0 5.5e-13
Lcn1b_p cn1m_pa ln_p 8e-10
* line bulk delay
Tln_p ln_p 0 lad0_p 0 z0=50 td=5.29804e-09 rel=10
* ladder series arm 0, half
Rdc0_p lad0_p s0r0_p 0.75
Rsk0_0_p s0r0_p s0r1_p 0.403208
Lsk0_0_p s0r0_p s0r1_p 2.13909e-08
Rsk0_1_p s0r1_p s0r2_p 0.39537
Lsk0_1_p s0r1_p s0r2_p 6.63289e-09
Rsk0_2_p s0r2_p s0r3_p 0.512157
Lsk0_2_p s0r2_p s0r3_p 2.71708e-09
Rsk0_3_p s0r3_p s0r4_p 1.91575
Lsk0_3_p s0r3_p s0r4_p 3.21395e-09
Rsk0_4_p s0r4_p s0r5_p 3.17396
Lsk0_4_p s0r4_p s0r5_p 1.68384e-09
Rsk0_5_p s0r5_p s0r6_p 6.24383
Lsk0_5_p s0r5_p s0r6_p 1.04749e-09
Rsk0_6_p s0r6_p s0r7_p 13.7066
Lsk0_6_p s0r6_p s0r7_p 7.27156e-10
Rsk0_7_p s0r7_p sh1_p 175.798
Lsk0_7_p s0r7_p sh1_p 9.32637e-10
* ladder shunt arm 1, rung duals
Rdi1_0_p sh1_p d1_0_p 3100.13
Cdi1_0_p d1_0_p 0 1.71127e-11
Rdi1_1_p sh1_p d1_1_p 3161.59
Cdi1_1_p d1_1_p 0 5.30632e-12
Rdi1_2_p sh1_p d1_2_p 2440.66
Cdi1_2_p d1_2_p 0 2.17366e-12
Rdi1_3_p sh1_p d1_3_p 652.484
Cdi1_3_p d1_3_p 0 2.57116e-12
Rdi1_4_p sh1_p d1_4_p 393.83
Cdi1_4_p d1_4_p 0 1.34707e-12
Rdi1_5_p sh1_p d1_5_p 200.198
Cdi1_5_p d1_5_p 0 8.37992e-13
Rdi1_6_p sh1_p d1_6_p 91.1971
Cdi1_6_p d1_6_p 0 5.81725e-13
Rdi1_7_p sh1_p d1_7_p 7.11043
Cdi1_7_p d1_7_p 0 7.4611e-13
* ladder series arm 1
Rdc1_p sh1_p s1r0_p 1.5
Rsk1_0_p s1r0_p s1r1_p 0.806417
Lsk1_0_p s1r0_p s1r1_p 4.27817e-08
Rsk1_1_p s1r1_p s1r2_p 0.790741
Lsk1_1_p s1r1_p s1r2_p 1.32658e-08
Rsk1_2_p s1r2_p s1r3_p 1.02431
Lsk1_2_p s1r2_p s1r3_p 5.43416e-09
Rsk1_3_p s1r3_p s1r4_p 3.83151
Lsk1_3_p s1r3_p s1r4_p 6.42789e-09
Rsk1_4_p s1r4_p s1r5_p 6.34792
Lsk1_4_p s1r4_p s1r5_p 3.36768e-09
Rsk1_5_p s1r5_p s1r6_p 12.4877
Lsk1_5_p s1r5_p s1r6_p 2.09498e-09
Rsk1_6_p s1r6_p s1r7_p 27.4131
Lsk1_6_p s1r6_p s1r7_p 1.45431e-09
Rsk1_7_p s1r7_p sh2_p 351.596
Lsk1_7_p s1r7_p sh2_p 1.86527e-09
* ladder shunt arm 2, rung duals
Rdi2_0_p sh2_p d2_0_p 3100.13
Cdi2_0_p d2_0_p 0 1.71127e-11
Rdi2_1_p sh2_p d2_1_p 3161.59
Cdi2_1_p d2_1_p 0 5.30632e-12
Rdi2_2_p sh2_p d2_2_p 2440.66
Cdi2_2_p d2_2_p 0 2.17366e-12
Rdi2_3_p sh2_p d2_3_p 652.484
Cdi2_3_p d2_3_p 0 2.57116e-12
Rdi2_4_p sh2_p d2_4_p 393.83
Cdi2_4_p d2_4_p 0 1.34707e-12
Rdi2_5_p sh2_p d2_5_p 200.198
Cdi2_5_p d2_5_p 0 8.37992e-13
Rdi2_6_p sh2_p d2_6_p 91.1971
Cdi2_6_p d2_6_p 0 5.81725e-13
Rdi2_7_p sh2_p d2_7_p 7.11043
Cdi2_7_p d2_7_p 0 7.4611e-13
* ladder series arm 2
Rdc2_p sh2_p s2r0_p 1.5
Rsk2_0_p s2r0_p s2r1_p 0.806417
Lsk2_0_p s2r0_p s2r1_p 4.27817e-08
Rsk2_1_p s2r1_p s2r2_p 0.790741
Lsk2_1_p s2r1_p s2r2_p 1.32658e-08
Rsk2_2_p s2r2_p s2r3_p 1.02431
Lsk2_2_p s2r2_p s2r3_p 5.43416e-09
Rsk2_3_p s2r3_p s2r4_p 3.83151
Lsk2_3_p s2r3_p s2r4_p 6.42789e-09
Rsk2_4_p s2r4_p s2r5_p 6.34792
Lsk2_4_p s2r4_p s2r5_p 3.36768e-09
Rsk2_5_p s2r5_p s2r6_p 12.4877
Lsk2_5_p s2r5_p s2r6_p 2.09498e-09
Rsk2_6_p s2r6_p s2r7_p 27.4131
Lsk2_6_p s2r6_p s2r7_p 1.45431e-09
Rsk2_7_p s2r7_p sh3_p 351.596
Lsk2_7_p s2r7_p sh3_p 1.86527e-09
* ladder shunt arm 3, rung duals
Rdi3_0_p sh3_p d3_0_p 3100.13
Cdi3_0_p d3_0_p 0 1.71127e-11
Rdi3_1_p sh3_p d3_1_p 3161.59
Cdi3_1_p d3_1_p 0 5.30632e-12
Rdi3_2_p sh3_p d3_2_p 2440.66
Cdi3_2_p d3_2_p 0 2.17366e-12
Rdi3_3_p sh3_p d3_3_p 652.484
Cdi3_3_p d3_3_p 0 2.57116e-12
Rdi3_4_p sh3_p d3_4_p 393.83
Cdi3_4_p d3_4_p 0 1.34707e-12
Rdi3_5_p sh3_p d3_5_p 200.198
Cdi3_5_p d3_5_p 0 8.37992e-13
Rdi3_6_p sh3_p d3_6_p 91.1971
Cdi3_6_p d3_6_p 0 5.81725e-13
Rdi3_7_p sh3_p d3_7_p 7.11043
Cdi3_7_p d3_7_p 0 7.4611e-13
* ladder series arm 3
Rdc3_p sh3_p s3r0_p 1.5
Rsk3_0_p s3r0_p s3r1_p 0.806417
Lsk3_0_p s3r0_p s3r1_p 4.27817e-08
Rsk3_1_p s3r1_p s3r2_p 0.790741
Lsk3_1_p s3r1_p s3r2_p 1.32658e-08
Rsk3_2_p s3r2_p s3r3_p 1.02431
Lsk3_2_p s3r2_p s3r3_p 5.43416e-09
Rsk3_3_p s3r3_p s3r4_p 3.83151
Lsk3_3_p s3r3_p s3r4_p 6.42789e-09
Rsk3_4_p s3r4_p s3r5_p 6.34792
Lsk3_4_p s3r4_p s3r5_p 3.36768e-09
Rsk3_5_p s3r5_p s3r6_p 12.4877
Lsk3_5_p s3r5_p s3r6_p 2.09498e-09
Rsk3_6_p s3r6_p s3r7_p 27.4131
Lsk3_6_p s3r6_p s3r7_p 1.45431e-09
Rsk3_7_p s3r7_p sh4_p 351.596
Lsk3_7_p s3r7_p sh4_p 1.86527e-09
* ladder shunt arm 4, rung duals
Rdi4_0_p sh4_p d4_0_p 3100.13
Cdi4_0_p d4_0_p 0 1.71127e-11
Rdi4_1_p sh4_p d4_1_p 3161.59
Cdi4_1_p d4_1_p 0 5.30632e-12
Rdi4_2_p sh4_p d4_2_p 2440.66
Cdi4_2_p d4_2_p 0 2.17366e-12
Rdi4_3_p sh4_p d4_3_p 652.484
Cdi4_3_p d4_3_p 0 2.57116e-12
Rdi4_4_p sh4_p d4_4_p 393.83
Cdi4_4_p d4_4_p 0 1.34707e-12
Rdi4_5_p sh4_p d4_5_p 200.198
Cdi4_5_p d4_5_p 0 8.37992e-13
Rdi4_6_p sh4_p d4_6_p 91.1971
Cdi4_6_p d4_6_p 0 5.81725e-13
Rdi4_7_p sh4_p d4_7_p 7.11043
Cdi4_7_p d4_7_p 0 7.4611e-13
* ladder series arm 4, half
Rdc4_p sh4_p s4r0_p 0.75
Rsk4_0_p s4r0_p s4r1_p 0.403208
Lsk4_0_p s4r0_p s4r1_p 2.13909e-08
Rsk4_1_p s4r1_p s4r2_p 0.39537
Lsk4_1_p s4r1_p s4r2_p 6.63289e-09
Rsk4_2_p s4r2_p s4r3_p 0.512157
Lsk4_2_p s4r2_p s4r3_p 2.71708e-09
Rsk4_3_p s4r3_p s4r4_p 1.91575
Lsk4_3_p s4r3_p s4r4_p 3.21395e-09
Rsk4_4_p s4r4_p s4r5_p 3.17396
Lsk4_4_p s4r4_p s4r5_p 1.68384e-09
Rsk4_5_p s4r5_p s4r6_p 6.24383
Lsk4_5_p s4r5_p s4r6_p 1.04749e-09
Rsk4_6_p s4r6_p s4r7_p 13.7066
Lsk4_6_p s4r6_p s4r7_p 7.27156e-10
Rsk4_7_p s4r7_p lout_p 175.798
Lsk4_7_p s4r7_p lout_p 9.32637e-10
* connector at the receiver's card
Lcn2a_p lout_p cn2m_pa 8e-10
Ccn2_p cn2m_pa 0 5.5e-13
Lcn2b_p cn2m_pa ac_p 8e-10
* AC coupling at the receiver end
Cac_p ac_p rx_p 1e-07
* connector at the transmitter's card
Lcn1a_n tx_n cn1m_na 8e-10
Ccn1_n cn1m_na 0 5.5e-13
Lcn1b_n cn1m_na ln_n 8e-10
* line bulk delay
Tln_n ln_n 0 lad0_n 0 z0=50 td=5.29804e-09 rel=10
* ladder series arm 0, half
Rdc0_n lad0_n s0r0_n 0.75
Rsk0_0_n s0r0_n s0r1_n 0.403208
Lsk0_0_n s0r0_n s0r1_n 2.13909e-08
Rsk0_1_n s0r1_n s0r2_n 0.39537
Lsk0_1_n s0r1_n s0r2_n 6.63289e-09
Rsk0_2_n s0r2_n s0r3_n 0.512157
Lsk0_2_n s0r2_n s0r3_n 2.71708e-09
Rsk0_3_n s0r3_n s0r4_n 1.91575
Lsk0_3_n s0r3_n s0r4_n 3.21395e-09
Rsk0_4_n s0r4_n s0r5_n 3.17396
Lsk0_4_n s0r4_n s0r5_n 1.68384e-09
Rsk0_5_n s0r5_n s0r6_n 6.24383
Lsk0_5_n s0r5_n s0r6_n 1.04749e-09
Rsk0_6_n s0r6_n s0r7_n 13.7066
Lsk0_6_n s0r6_n s0r7_n 7.27156e-10
Rsk0_7_n s0r7_n sh1_n 175.798
Lsk0_7_n s0r7_n sh1_n 9.32637e-10
* ladder shunt arm 1, rung duals
Rdi1_0_n sh1_n d1_0_n 3100.13
Cdi1_0_n d1_0_n 0 1.71127e-11
Rdi1_1_n sh1_n d1_1_n 3161.59
Cdi1_1_n d1_1_n 0 5.30632e-12
Rdi1_2_n sh1_n d1_2_n 2440.66
Cdi1_2_n d1_2_n 0 2.17366e-12
Rdi1_3_n sh1_n d1_3_n 652.484
Cdi1_3_n d1_3_n 0 2.57116e-12
Rdi1_4_n sh1_n d1_4_n 393.83
Cdi1_4_n d1_4_n 0 1.34707e-12
Rdi1_5_n sh1_n d1_5_n 200.198
Cdi1_5_n d1_5_n 0 8.37992e-13
Rdi1_6_n sh1_n d1_6_n 91.1971
Cdi1_6_n d1_6_n 0 5.81725e-13
Rdi1_7_n sh1_n d1_7_n 7.11043
Cdi1_7_n d1_7_n 0 7.4611e-13
* ladder series arm 1
Rdc1_n sh1_n s1r0_n 1.5
Rsk1_0_n s1r0_n s1r1_n 0.806417
Lsk1_0_n s1r0_n s1r1_n 4.27817e-08
Rsk1_1_n s1r1_n s1r2_n 0.790741
Lsk1_1_n s1r1_n s1r2_n 1.32658e-08
Rsk1_2_n s1r2_n s1r3_n 1.02431
Lsk1_2_n s1r2_n s1r3_n 5.43416e-09
Rsk1_3_n s1r3_n s1r4_n 3.83151
Lsk1_3_n s1r3_n s1r4_n 6.42789e-09
Rsk1_4_n s1r4_n s1r5_n 6.34792
Lsk1_4_n s1r4_n s1r5_n 3.36768e-09
Rsk1_5_n s1r5_n s1r6_n 12.4877
Lsk1_5_n s1r5_n s1r6_n 2.09498e-09
Rsk1_6_n s1r6_n s1r7_n 27.4131
Lsk1_6_n s1r6_n s1r7_n 1.45431e-09
Rsk1_7_n s1r7_n sh2_n 351.596
Lsk1_7_n s1r7_n sh2_n 1.86527e-09
* ladder shunt arm 2, rung duals
Rdi2_0_n sh2_n d2_0_n 3100.13
Cdi2_0_n d2_0_n 0 1.71127e-11
Rdi2_1_n sh2_n d2_1_n 3161.59
Cdi2_1_n d2_1_n 0 5.30632e-12
Rdi2_2_n sh2_n d2_2_n 2440.66
Cdi2_2_n d2_2_n 0 2.17366e-12
Rdi2_3_n sh2_n d2_3_n 652.484
Cdi2_3_n d2_3_n 0 2.57116e-12
Rdi2_4_n sh2_n d2_4_n 393.83
Cdi2_4_n d2_4_n 0 1.34707e-12
Rdi2_5_n sh2_n d2_5_n 200.198
Cdi2_5_n d2_5_n 0 8.37992e-13
Rdi2_6_n sh2_n d2_6_n 91.1971
Cdi2_6_n d2_6_n 0 5.81725e-13
Rdi2_7_n sh2_n d2_7_n 7.11043
Cdi2_7_n d2_7_n 0 7.4611e-13
* ladder series arm 2
Rdc2_n sh2_n s2r0_n 1.5
Rsk2_0_n s2r0_n s2r1_n 0.806417
Lsk2_0_n s2r0_n s2r1_n 4.27817e-08
Rsk2_1_n s2r1_n s2r2_n 0.790741
Lsk2_1_n s2r1_n s2r2_n 1.32658e-08
Rsk2_2_n s2r2_n s2r3_n 1.02431
Lsk2_2_n s2r2_n s2r3_n 5.43416e-09
Rsk2_3_n s2r3_n s2r4_n 3.83151
Lsk2_3_n s2r3_n s2r4_n 6.42789e-09
Rsk2_4_n s2r4_n s2r5_n 6.34792
Lsk2_4_n s2r4_n s2r5_n 3.36768e-09
Rsk2_5_n s2r5_n s2r6_n 12.4877
Lsk2_5_n s2r5_n s2r6_n 2.09498e-09
Rsk2_6_n s2r6_n s2r7_n 27.4131
Lsk2_6_n s2r6_n s2r7_n 1.45431e-09
Rsk2_7_n s2r7_n sh3_n 351.596
Lsk2_7_n s2r7_n sh3_n 1.86527e-09
* ladder shunt arm 3, rung duals
Rdi3_0_n sh3_n d3_0_n 3100.13
Cdi3_0_n d3_0_n 0 1.71127e-11
Rdi3_1_n sh3_n d3_1_n 3161.59
Cdi3_1_n d3_1_n 0 5.30632e-12
Rdi3_2_n sh3_n d3_2_n 2440.66
Cdi3_2_n d3_2_n 0 2.17366e-12
Rdi3_3_n sh3_n d3_3_n 652.484
Cdi3_3_n d3_3_n 0 2.57116e-12
Rdi3_4_n sh3_n d3_4_n 393.83
Cdi3_4_n d3_4_n 0 1.34707e-12
Rdi3_5_n sh3_n d3_5_n 200.198
Cdi3_5_n d3_5_n 0 8.37992e-13
Rdi3_6_n sh3_n d3_6_n 91.1971
Cdi3_6_n d3_6_n 0 5.81725e-13
Rdi3_7_n sh3_n d3_7_n 7.11043
Cdi3_7_n d3_7_n 0 7.4611e-13
* ladder series arm 3
Rdc3_n sh3_n s3r0_n 1.5
Rsk3_0_n s3r0_n s3r1_n 0.806417
Lsk3_0_n s3r0_n s3r1_n 4.27817e-08
Rsk3_1_n s3r1_n s3r2_n 0.790741
Lsk3_1_n s3r1_n s3r2_n 1.32658e-08
Rsk3_2_n s3r2_n s3r3_n 1.02431
Lsk3_2_n s3r2_n s3r3_n 5.43416e-09
Rsk3_3_n s3r3_n s3r4_n 3.83151
Lsk3_3_n s3r3_n s3r4_n 6.42789e-09
Rsk3_4_n s3r4_n s3r5_n 6.34792
Lsk3_4_n s3r4_n s3r5_n 3.36768e-09
Rsk3_5_n s3r5_n s3r6_n 12.4877
Lsk3_5_n s3r5_n s3r6_n 2.09498e-09
Rsk3_6_n s3r6_n s3r7_n 27.4131
Lsk3_6_n s3r6_n s3r7_n 1.45431e-09
Rsk3_7_n s3r7_n sh4_n 351.596
Lsk3_7_n s3r7_n sh4_n 1.86527e-09
* ladder shunt arm 4, rung duals
Rdi4_0_n sh4_n d4_0_n 3100.13
Cdi4_0_n d4_0_n 0 1.71127e-11
Rdi4_1_n sh4_n d4_1_n 3161.59
Cdi4_1_n d4_1_n 0 5.30632e-12
Rdi4_2_n sh4_n d4_2_n 2440.66
Cdi4_2_n d4_2_n 0 2.17366e-12
Rdi4_3_n sh4_n d4_3_n 652.484
Cdi4_3_n d4_3_n 0 2.57116e-12
Rdi4_4_n sh4_n d4_4_n 393.83
Cdi4_4_n d4_4_n 0 1.34707e-12
Rdi4_5_n sh4_n d4_5_n 200.198
Cdi4_5_n d4_5_n 0 8.37992e-13
Rdi4_6_n sh4_n d4_6_n 91.1971
Cdi4_6_n d4_6_n 0 5.81725e-13
Rdi4_7_n sh4_n d4_7_n 7.11043
Cdi4_7_n d4_7_n 0 7.4611e-13
* ladder series arm 4, half
Rdc4_n sh4_n s4r0_n 0.75
Rsk4_0_n s4r0_n s4r1_n 0.403208
Lsk4_0_n s4r0_n s4r1_n 2.13909e-08
Rsk4_1_n s4r1_n s4r2_n 0.39537
Lsk4_1_n s4r1_n s4r2_n 6.63289e-09
Rsk4_2_n s4r2_n s4r3_n 0.512157
Lsk4_2_n s4r2_n s4r3_n 2.71708e-09
Rsk4_3_n s4r3_n s4r4_n 1.91575
Lsk4_3_n s4r3_n s4r4_n 3.21395e-09
Rsk4_4_n s4r4_n s4r5_n 3.17396
Lsk4_4_n s4r4_n s4r5_n 1.68384e-09
Rsk4_5_n s4r5_n s4r6_n 6.24383
Lsk4_5_n s4r5_n s4r6_n 1.04749e-09
Rsk4_6_n s4r6_n s4r7_n 13.7066
Lsk4_6_n s4r6_n s4r7_n 7.27156e-10
Rsk4_7_n s4r7_n lout_n 175.798
Lsk4_7_n s4r7_n lout_n 9.32637e-10
* connector at the receiver's card
Lcn2a_n lout_n cn2m_na 8e-10
Ccn2_n cn2m_na 0 5.5e-13
Lcn2b_n cn2m_na ac_n 8e-10
* AC coupling at the receiver end
Cac_n ac_n rx_n 1e-07
.ends channel_long
