*==============================================================================
* afe.spice    analog top of the receiver slice
*==============================================================================
.subckt hemmer_tap_afe pad_p pad_n rext cal_clk cal_q cm_fast gsel
+ term4 term3 term2 term1 term0 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ tap0_3 tap0_2 tap0_1 tap0_0 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0
+ d8_7 d8_6 d8_5 d8_4 d8_3 d8_2 d8_1 d8_0 e8_7 e8_6 e8_5 e8_4 e8_3 e8_2 e8_1 e8_0
+ ck2 ck4 vdd vss

*------ bias ------------------------------------------------------------------
Xbias ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd vss bias

*------ data path -------------------------------------------------------------
Xpad  pad_p pad_n pin_p pin_n vdd vss rx_pad
Xterm pin_p pin_n tin_p tin_n rext term4 term3 term2 term1 term0 cal_clk cal_q
+ cm_fast ib_term vdd vss term
Xinbuf tin_p tin_n bin_p bin_n gsel ib_inbuf vdd vss inbuf
Xctf  bin_p bin_n sl_p sl_n vbn vbp band2 band1 band0
+ tap0_3 tap0_2 tap0_1 tap0_0 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0
+ ib_ctf vdd vss ctf
* summer route, estimate
Cwslp sl_p vss 20f
Cwsln sl_n vss 20f

*------ clock -----------------------------------------------------------------
Xring ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd vss ring
* one buffer a crossing
Xcb0 ckp0 ckn0 ph0 ib_clk vdd vss clkbuf
Xcb1 ckp1 ckn1 ph1 ib_clk vdd vss clkbuf
Xcb2 ckp2 ckn2 ph2 ib_clk vdd vss clkbuf
Xcb3 ckp3 ckn3 ph3 ib_clk vdd vss clkbuf
Xcb4 ckn0 ckp0 ph4 ib_clk vdd vss clkbuf
Xcb5 ckn1 ckp1 ph5 ib_clk vdd vss clkbuf
Xcb6 ckn2 ckp2 ph6 ib_clk vdd vss clkbuf
Xcb7 ckn3 ckp3 ph7 ib_clk vdd vss clkbuf
* clkbuf routes, estimate
Cwph0 ph0 vss 8f
Cwph1 ph1 vss 8f
Cwph2 ph2 vss 8f
Cwph3 ph3 vss 8f
Cwph4 ph4 vss 8f
Cwph5 ph5 vss 8f
Cwph6 ph6 vss 8f
Cwph7 ph7 vss 8f

*------ slicers ---------------------------------------------------------------
* even crossings data, odd edge
Xs0 sl_p sl_n ph0 d0 d0b vdd vss slicer
Xs1 sl_p sl_n ph1 e0 e0b vdd vss slicer
Xs2 sl_p sl_n ph2 d1 d1b vdd vss slicer
Xs3 sl_p sl_n ph3 e1 e1b vdd vss slicer
Xs4 sl_p sl_n ph4 d2 d2b vdd vss slicer
Xs5 sl_p sl_n ph5 e2 e2b vdd vss slicer
Xs6 sl_p sl_n ph6 d3 d3b vdd vss slicer
Xs7 sl_p sl_n ph7 e3 e3b vdd vss slicer

*------ divider and deserialiser ----------------------------------------------
Xdiv ph0 ck2 ck4 vdd vss div4
Xdes d3 d2 d1 d0 e3 e2 e1 e0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 ck2
+ d8_7 d8_6 d8_5 d8_4 d8_3 d8_2 d8_1 d8_0 e8_7 e8_6 e8_5 e8_4 e8_3 e8_2 e8_1 e8_0
+ vdd vss deser
.ends hemmer_tap_afe
