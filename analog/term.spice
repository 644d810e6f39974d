*==============================================================================
* term.spice    trimmed 50 ohm termination, calibration and coupling
*==============================================================================

.subckt term in_p in_n out_p out_n rext code4 code3 code2 code1 code0 cal_clk cal_q cm_fast ibias vdd vss

*------ termination, side p ---------------------------------------------------
* The switches sit at the ct end, so that their drains reach the pad only
* through the leg resistors.
* fixed leg, few and wide
XRfp1    in_p ct vss              sky130_fd_pr__res_high_po    w=5.73 l=0.89
XRfp2    in_p ct vss              sky130_fd_pr__res_high_po    w=5.73 l=0.89
* trim leg 0, 1 unit
XRtp0_0  in_p t0_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtp0    t0_p code0 ct vss        sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* trim leg 1, 2 units
XRtp1_0  in_p t1_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp1_1  in_p t1_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtp1    t1_p code1 ct vss        sky130_fd_pr__nfet_01v8      w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
* trim leg 2, 4 units
XRtp2_0  in_p t2_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp2_1  in_p t2_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp2_2  in_p t2_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp2_3  in_p t2_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtp2    t2_p code2 ct vss        sky130_fd_pr__nfet_01v8      w=8.8 l=0.15 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94
* trim leg 3, 8 units
XRtp3_0  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp3_1  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp3_2  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp3_3  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp3_4  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp3_5  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp3_6  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp3_7  in_p t3_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtp3    t3_p code3 ct vss        sky130_fd_pr__nfet_01v8      w=17.6 l=0.15 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9
* trim leg 4, 16 units
XRtp4_0  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_1  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_2  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_3  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_4  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_5  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_6  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_7  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_8  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_9  in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_10 in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_11 in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_12 in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_13 in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_14 in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtp4_15 in_p t4_p vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtp4    t4_p code4 ct vss        sky130_fd_pr__nfet_01v8      w=35.2 l=0.15 nf=16 ad=5.104 as=5.742 pd=39.84 ps=44.82

*------ termination, side n ---------------------------------------------------
* fixed leg, few and wide
XRfn1    in_n ct vss              sky130_fd_pr__res_high_po    w=5.73 l=0.89
XRfn2    in_n ct vss              sky130_fd_pr__res_high_po    w=5.73 l=0.89
* trim leg 0, 1 unit
XRtn0_0  in_n t0_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtn0    t0_n code0 ct vss        sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* trim leg 1, 2 units
XRtn1_0  in_n t1_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn1_1  in_n t1_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtn1    t1_n code1 ct vss        sky130_fd_pr__nfet_01v8      w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
* trim leg 2, 4 units
XRtn2_0  in_n t2_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn2_1  in_n t2_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn2_2  in_n t2_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn2_3  in_n t2_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtn2    t2_n code2 ct vss        sky130_fd_pr__nfet_01v8      w=8.8 l=0.15 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94
* trim leg 3, 8 units
XRtn3_0  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn3_1  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn3_2  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn3_3  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn3_4  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn3_5  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn3_6  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn3_7  in_n t3_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtn3    t3_n code3 ct vss        sky130_fd_pr__nfet_01v8      w=17.6 l=0.15 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9
* trim leg 4, 16 units
XRtn4_0  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_1  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_2  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_3  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_4  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_5  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_6  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_7  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_8  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_9  in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_10 in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_11 in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_12 in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_13 in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_14 in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRtn4_15 in_n t4_n vss            sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMtn4    t4_n code4 ct vss        sky130_fd_pr__nfet_01v8      w=35.2 l=0.15 nf=16 ad=5.104 as=5.742 pd=39.84 ps=44.82

*------ centre tap ------------------------------------------------------------
* vdd/4 from four equal units, 20 uA
XRct1    vdd ct_a vss             sky130_fd_pr__res_high_po    w=0.69 l=47
XRct2    ct_a ct_b vss            sky130_fd_pr__res_high_po    w=0.69 l=47
XRct3    ct_b ct vss              sky130_fd_pr__res_high_po    w=0.69 l=47
XRct4    ct vss vss               sky130_fd_pr__res_high_po    w=0.69 l=47
* 10 pF, common-mode return and reservoir
XCct     ct vss                   sky130_fd_pr__cap_mim_m3_1   w=70.7 l=70.7

*------ coupling to the input buffer ------------------------------------------
* 5.8 pF a side, 69 kHz corner with 400 kohm
XCcp     in_p out_p               sky130_fd_pr__cap_mim_m3_1   w=54 l=54
XCcn     in_n out_n               sky130_fd_pr__cap_mim_m3_1   w=54 l=54
* bottom plate to substrate
Cwmp     out_p vss                40f
Cwmn     out_n vss                40f
* 400 kohm bias, 0.35 um wide for about 1 fF
XRbp     out_p vb12 vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=54
XRbn     out_n vb12 vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=54
* vb12 at 2/3 vdd, 6 uA
XRv1     vdd vb12 vss             sky130_fd_pr__res_xhigh_po   w=0.35 l=13.6
XRv2     vb12 vb_m vss            sky130_fd_pr__res_xhigh_po   w=0.35 l=13.6
XRv3     vb_m vss vss             sky130_fd_pr__res_xhigh_po   w=0.35 l=13.6
XCvb     vb12 vss                 sky130_fd_pr__cap_mim_m3_1   w=31.6 l=31.6

*------ calibration feed and replica ------------------------------------------
* The feed is on only while cal_clk is high and a few ns after it falls.
* 40 um shared switch, 60 mV at 2.3 mA
XMpen    vs en_b vdd vdd          sky130_fd_pr__pfet_01v8      w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 1.2 kohm feeds put both nodes near vdd/4. The replica's is 1 % shorter, so
* the search's last code with cal_q high lies within 1 % of the target.
XRfa     vs vt vss                sky130_fd_pr__res_high_po    w=5.73 l=19.69
XRfb     vs rext vss              sky130_fd_pr__res_high_po    w=5.73 l=19.9
* replica fixed leg, 8 x the termination
XRrf1    vt rf_1 vss              sky130_fd_pr__res_high_po    w=5.73 l=0.89
XRrf2    rf_1 rf_2 vss            sky130_fd_pr__res_high_po    w=5.73 l=0.89
XRrf3    rf_2 rf_3 vss            sky130_fd_pr__res_high_po    w=5.73 l=0.89
XRrf4    rf_3 vss vss             sky130_fd_pr__res_high_po    w=5.73 l=0.89
* replica leg 0
XMr00_0  vt code0 rs00_0 vss      sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr00_1  rs00_0 code0 rs00_1 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr00_2  rs00_1 code0 rs00_2 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr00_3  rs00_2 code0 rs00_3 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr00_4  rs00_3 code0 rs00_4 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr00_5  rs00_4 code0 rs00_5 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr00_6  rs00_5 code0 rs00_6 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr00_7  rs00_6 code0 rs00_7 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRr00_0  rs00_7 rr00_0 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr00_1  rr00_0 rr00_1 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr00_2  rr00_1 rr00_2 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr00_3  rr00_2 rr00_3 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr00_4  rr00_3 rr00_4 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr00_5  rr00_4 rr00_5 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr00_6  rr00_5 rr00_6 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr00_7  rr00_6 vss vss           sky130_fd_pr__res_high_po    w=0.69 l=5.3
* replica leg 1
XMr10_0  vt code1 rs10_0 vss      sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr10_1  rs10_0 code1 rs10_1 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr10_2  rs10_1 code1 rs10_2 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr10_3  rs10_2 code1 rs10_3 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRr10_0  rs10_3 rr10_0 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr10_1  rr10_0 rr10_1 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr10_2  rr10_1 rr10_2 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr10_3  rr10_2 vss vss           sky130_fd_pr__res_high_po    w=0.69 l=5.3
* replica leg 2
XMr20_0  vt code2 rs20_0 vss      sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMr20_1  rs20_0 code2 rs20_1 vss  sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRr20_0  rs20_1 rr20_0 vss        sky130_fd_pr__res_high_po    w=0.69 l=5.3
XRr20_1  rr20_0 vss vss           sky130_fd_pr__res_high_po    w=0.69 l=5.3
* replica leg 3
XMr30_0  vt code3 rs30_0 vss      sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRr30_0  rs30_0 vss vss           sky130_fd_pr__res_high_po    w=0.69 l=5.3
* replica leg 4
XMr40_0  vt code4 rs40_0 vss      sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRr40_0  rs40_0 vss vss           sky130_fd_pr__res_high_po    w=0.69 l=5.3
XMr41_0  vt code4 rs41_0 vss      sky130_fd_pr__nfet_01v8      w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRr41_0  rs41_0 vss vss           sky130_fd_pr__res_high_po    w=0.69 l=5.3

*------ calibration clock -----------------------------------------------------
XMck1n   ckb cal_clk vss vss      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMck1p   ckb cal_clk vdd vdd      sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMck2n   ck ckb vss vss           sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMck2p   ck ckb vdd vdd           sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* L 0.5 into 0.2 pF holds the feed 3 to 9 ns
XMdl1n   dl1 ck vss vss           sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl1p   dl1 ck vdd vdd           sky130_fd_pr__pfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCdl     dl1 vss                  sky130_fd_pr__cap_mim_m3_1   w=10 l=10
XMdl2n   ckd dl1 vss vss          sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl2p   ckd dl1 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* feed enable
XMen1    en_x ck vdd vdd          sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMen2    en_b ckd en_x vdd        sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMen3    en_b ck vss vss          sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen4    en_b ckd vss vss         sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*------ comparator ------------------------------------------------------------
* A PMOS-input StrongARM, because an NMOS pair has almost no overdrive at
* 0.45 V at slow. It decides on the falling edge of cal_clk.
* 5 pF a side, 2.5 mV of equal kickback
XCkv     vt vss                   sky130_fd_pr__cap_mim_m3_1   w=50 l=50
XCkx     rext vss                 sky130_fd_pr__cap_mim_m3_1   w=50 l=50
XMct     sx ck vdd vdd            sky130_fd_pr__pfet_01v8      w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMc1     sp1 vt sx vdd            sky130_fd_pr__pfet_01v8      w=6 l=0.4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMc2     sp2 rext sx vdd          sky130_fd_pr__pfet_01v8      w=6 l=0.4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMc3     so1 so2 sp1 vdd          sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc4     so2 so1 sp2 vdd          sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc5     so1 so2 vss vss          sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc6     so2 so1 vss vss          sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset
XMcr_sp1 sp1 ck vss vss           sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcr_sp2 sp2 ck vss vss           sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcr_so1 so1 ck vss vss           sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcr_so2 so2 ck vss vss           sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*------ output latch ----------------------------------------------------------
* NOR latch
XMl1a    lq_x so1 vdd vdd         sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl1b    lq lqb lq_x vdd          sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl1c    lq so1 vss vss           sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl1d    lq lqb vss vss           sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl2a    lqb_x so2 vdd vdd        sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl2b    lqb lq lqb_x vdd         sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl2c    lqb so2 vss vss          sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl2d    lqb lq vss vss           sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cal_q, high to raise the code
XMqn     cal_q lqb vss vss        sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqp     cal_q lqb vdd vdd        sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

*------ cm_fast charger -------------------------------------------------------
* Every part is off and draws nothing while cm_fast is low.
XMcmi_n  cmb cm_fast vss vss      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcmi_p  cmb cm_fast vdd vdd      sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* vdd/4 reference, units as ct's
XMrs     ctr_t cmb vdd vdd        sky130_fd_pr__pfet_01v8      w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRcr1    ctr_t cr_a vss           sky130_fd_pr__res_high_po    w=0.69 l=47
XRcr2    cr_a cr_b vss            sky130_fd_pr__res_high_po    w=0.69 l=47
XRcr3    cr_b ctr vss             sky130_fd_pr__res_high_po    w=0.69 l=47
XRcr4    ctr vss vss              sky130_fd_pr__res_high_po    w=0.69 l=47
XCctr    ctr vss                  sky130_fd_pr__cap_mim_m3_1   w=22 l=22
* bias mirror
XMb0     ibias ibias vss vss      sky130_fd_pr__nfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1     b1 ibias vss vss         sky130_fd_pr__nfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1s    pb cm_fast b1 vss        sky130_fd_pr__nfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb0    pb pb vdd vdd            sky130_fd_pr__pfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpbo    pb cm_fast vdd vdd       sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* OTA, 40 uA tail
XMpt     tl pb vdd vdd            sky130_fd_pr__pfet_01v8      w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMoa     oda cf tl vdd            sky130_fd_pr__pfet_01v8      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMob     pg ctr tl vdd            sky130_fd_pr__pfet_01v8      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMola    oda oda vss vss          sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMolb    pg oda vss vss           sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass device, 15 mA at the start
XMpass   cf pg vdd vdd            sky130_fd_pr__pfet_01v8      w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMpgo    pg cm_fast vdd vdd       sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 40 uA bleed keeps the pass device in its loop
XMbl1    cf cm_fast bl vss        sky130_fd_pr__nfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbl2    bl ibias vss vss         sky130_fd_pr__nfet_01v8      w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pad switches 40 um, 25 fF on the pad when off
XMcfp    in_p cm_fast cf vss      sky130_fd_pr__nfet_01v8      w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMcfn    in_n cm_fast cf vss      sky130_fd_pr__nfet_01v8      w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* ct switch, 8 ohm. A wider one dumps enough channel charge on ct as it
* opens to kick the pads' common mode by 10 mV.
XMcfc    ct cm_fast cf vss        sky130_fd_pr__nfet_01v8      w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

*------ estimated wire loads --------------------------------------------------
Cwct     ct vss                   50f
Cwvt     vt vss                   30f
Cwrx     rext vss                 30f
Cwcf     cf vss                   100f
Cwq      cal_q vss                5f

.ends term
