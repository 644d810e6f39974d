* Behavioural stand-ins for the leaf cells and the ring, with the same names and
* ports as analog/. They closed the lane harness (bench transmitter, channel,
* bit capture, error count, eye) before the transistor blocks existed. They are
* not IP: no sign-off bench and no project test reaches them. They run by hand:
*   HEADER=<a corner header that the sign-off tool wrote, build/signoff/.../header.spice>
*   CELLS=sim/behavioural/cells.spice python3 benches/lane.py lane-behavioural
* Ideal elements here are on purpose.

.subckt rx_pad pad_p pad_n in_p in_n vdd vss
Cp pad_p vss 200f
Cn pad_n vss 200f
Rp pad_p in_p 1m
Rn pad_n in_n 1m
.ends rx_pad

.subckt term in_p in_n out_p out_n rext code4 code3 code2 code1 code0 cal_clk cal_q cm_fast ibias vdd vss
Vct ct vss 0.45
Rtp in_p ct 50
Rtn in_n ct 50
Ccp in_p out_p 10p
Ccn in_n out_n 10p
Vb12 b12 vss 1.2
Rbp out_p b12 100k
Rbn out_n b12 100k
Rq cal_q vss 1k
Rib ibias vss 1meg
Rx rext vss 1meg
.ends term

.subckt inbuf in_p in_n out_p out_n gsel ibias vdd vss
* gain 1 (long) or 0.5 (short), one pole at 5 GHz, common mode 1.3 V
Bo o vss V = (v(gsel) > 0.9 ? 0.5 : 1.0) * (v(in_p) - v(in_n))
Ro o of 100
Co of vss 318f
Ep out_p vss vol = '1.3 + 0.5*v(of)'
En out_n vss vol = '1.3 - 0.5*v(of)'
Rib ibias vss 1meg
.ends inbuf

.subckt ctf in_p in_n out_p out_n vbn vbp band2 band1 band0
+ tap0_3 tap0_2 tap0_1 tap0_0 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0
+ ibias vdd vss
* ideal 3-tap FIR: y = g0 x(t) - g1 x(t-T) + g2 x(t-2T), T = 500 ps (lossless lines)
Ex x0 vss vol = 'v(in_p) - v(in_n)'
Ed1 d1s vss vol = '2*v(x0)'
Rd1 d1s d1a 50
T1 d1a vss d1b vss Z0=50 TD=500p
Rl1 d1b vss 50
Ed2 d2s vss vol = '2*v(d1b)'
Rd2 d2s d2a 50
T2 d2a vss d2b vss Z0=50 TD=500p
Rl2 d2b vss 50
Bc0 c0 vss V = (v(tap0_3)>0.9?8:0)+(v(tap0_2)>0.9?4:0)+(v(tap0_1)>0.9?2:0)+(v(tap0_0)>0.9?1:0)
Bc1 c1 vss V = (v(tap1_4)>0.9?16:0)+(v(tap1_3)>0.9?8:0)+(v(tap1_2)>0.9?4:0)+(v(tap1_1)>0.9?2:0)+(v(tap1_0)>0.9?1:0)
Bc2 c2 vss V = (v(tap2_2)>0.9?4:0)+(v(tap2_1)>0.9?2:0)+(v(tap2_0)>0.9?1:0)
By y vss V = 2.0*(v(c0)/15*v(x0) - 0.9*v(c1)/31*v(d1b) + 0.3*v(c2)/7*v(d2b))
Ry y yf 100
Cy yf vss 400f
Ep out_p vss vol = '1.3 + 0.5*v(yf)'
En out_n vss vol = '1.3 - 0.5*v(yf)'
Rib ibias vss 1meg
Rvn vbn vss 1meg
Rvp vbp vss 1meg
.ends ctf

.subckt ring ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias vdd vss
* eight crossings 250 ps apart at 500 MHz; CML levels vdd-0.4 .. vdd
.param ckhi=1.8 cklo=1.4 cktr=100p
Vp0 ckp0 vss PULSE({cklo} {ckhi} -50p {cktr} {cktr} 900p 2n)
Vn0 ckn0 vss PULSE({cklo} {ckhi} 950p {cktr} {cktr} 900p 2n)
Vp1 ckp1 vss PULSE({cklo} {ckhi} 200p {cktr} {cktr} 900p 2n)
Vn1 ckn1 vss PULSE({cklo} {ckhi} 1200p {cktr} {cktr} 900p 2n)
Vp2 ckp2 vss PULSE({cklo} {ckhi} 450p {cktr} {cktr} 900p 2n)
Vn2 ckn2 vss PULSE({cklo} {ckhi} 1450p {cktr} {cktr} 900p 2n)
Vp3 ckp3 vss PULSE({cklo} {ckhi} 700p {cktr} {cktr} 900p 2n)
Vn3 ckn3 vss PULSE({cklo} {ckhi} 1700p {cktr} {cktr} 900p 2n)
Rvn vbn vss 1meg
Rvp vbp vss 1meg
Rib ibias vss 1meg
.ends ring

.subckt clkbuf in_p in_n ck ibias vdd vss
Bck cki vss V = 0.9*(1 + tanh(40*(v(in_p) - v(in_n))))
Rck cki ck 100
Cck ck vss 20f
Rib ibias vss 1meg
.ends clkbuf

.subckt slicer in_p in_n clk q qb vdd vss
Bcmp cmp vss V = v(in_p) > v(in_n) ? 1.8 : 0
Aadc [cmp clk] [dcmp dclk] sl_adc
Aff dcmp dclk NULL NULL dq dqb sl_dff
Adac [dq dqb] [q qb] sl_dac
.model sl_adc adc_bridge(in_low=0.9 in_high=0.9)
.model sl_dff d_dff(clk_delay=30p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model sl_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends slicer

.subckt div4 ck ck2 ck4 vdd vss
Aadc [ck] [dck] dv_adc
Ad2 dck dck2 dv_div
Ad4 dck2 dck4 dv_div
Adac [dck2 dck4] [ck2 ck4] dv_dac
.model dv_adc adc_bridge(in_low=0.9 in_high=0.9)
.model dv_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model dv_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends div4

.subckt deser d3 d2 d1 d0 e3 e2 e1 e0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 ck2
+ d8_7 d8_6 d8_5 d8_4 d8_3 d8_2 d8_1 d8_0 e8_7 e8_6 e8_5 e8_4 e8_3 e8_2 e8_1 e8_0 vdd vss
* no stand-in deserialiser: the behavioural lane reads the slicers' outputs
R0 d8_0 vss 1k
R1 d8_1 vss 1k
R2 d8_2 vss 1k
R3 d8_3 vss 1k
R4 d8_4 vss 1k
R5 d8_5 vss 1k
R6 d8_6 vss 1k
R7 d8_7 vss 1k
R8 e8_0 vss 1k
R9 e8_1 vss 1k
R10 e8_2 vss 1k
R11 e8_3 vss 1k
R12 e8_4 vss 1k
R13 e8_5 vss 1k
R14 e8_6 vss 1k
R15 e8_7 vss 1k
.ends deser

.subckt bias ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd vss
R1 ib_term vss 1meg
R2 ib_inbuf vss 1meg
R3 ib_ctf vss 1meg
R4 ib_ring vss 1meg
R5 ib_clk vss 1meg
.ends bias
