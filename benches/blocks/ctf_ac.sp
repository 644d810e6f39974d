ctf_ac
*==============================================================================
* ctf_ac.sp    small-signal gain of input buffer and filter
*==============================================================================

*------ models, cells and codes -----------------------------------------------
.include header.spice
.include cells.spice
.param band=4 fine=287 c0=15 c1=0 c2=7 gsel=0
.include params.spice
.include root/analog/ring.spice
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}
.param t03={floor(c0/8)-2*floor(c0/16)} t02={floor(c0/4)-2*floor(c0/8)}
+ t01={floor(c0/2)-2*floor(c0/4)} t00={c0-2*floor(c0/2)}
.param t14={floor(c1/16)-2*floor(c1/32)} t13={floor(c1/8)-2*floor(c1/16)}
+ t12={floor(c1/4)-2*floor(c1/8)} t11={floor(c1/2)-2*floor(c1/4)} t10={c1-2*floor(c1/2)}
.param t22={floor(c2/4)-2*floor(c2/8)} t21={floor(c2/2)-2*floor(c2/4)} t20={c2-2*floor(c2/2)}

*------ supply and bias -------------------------------------------------------
Vdd vdd 0 {vdd}
Xb ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd 0 bias
Xdt ib_term ib_term 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdk ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------ control bits ----------------------------------------------------------
* 1 kohm, as a buf_2
Rb2 band2 cb2 1k
Rb1 band1 cb1 1k
Rb0 band0 cb0 1k
Vb2 cb2 0 {b2*vdd}
Vb1 cb1 0 {b1*vdd}
Vb0 cb0 0 {b0*vdd}
Vf8 fine8 0 {f8*vdd}
Vf7 fine7 0 {f7*vdd}
Vf6 fine6 0 {f6*vdd}
Vf5 fine5 0 {f5*vdd}
Vf4 fine4 0 {f4*vdd}
Vf3 fine3 0 {f3*vdd}
Vf2 fine2 0 {f2*vdd}
Vf1 fine1 0 {f1*vdd}
Vf0 fine0 0 {f0*vdd}
Vt03 tap0_3 0 {t03*vdd}
Vt02 tap0_2 0 {t02*vdd}
Vt01 tap0_1 0 {t01*vdd}
Vt00 tap0_0 0 {t00*vdd}
Vt14 tap1_4 0 {t14*vdd}
Vt13 tap1_3 0 {t13*vdd}
Vt12 tap1_2 0 {t12*vdd}
Vt11 tap1_1 0 {t11*vdd}
Vt10 tap1_0 0 {t10*vdd}
Vt22 tap2_2 0 {t22*vdd}
Vt21 tap2_1 0 {t21*vdd}
Vt20 tap2_0 0 {t20*vdd}
Vgs gsel 0 {gsel*vdd}

*------ ring ------------------------------------------------------------------
Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring

*------ input, buffer and filter ----------------------------------------------
* 1.2 V, 0.5 V AC, 50 ohm
Vip sp 0 dc 1.2 ac 0.5
Vin sn 0 dc 1.2 ac 0.5 180
Rsp sp bi_p 50
Rsn sn bi_n 50
Xin bi_p bi_n fi_p fi_n gsel ib_inbuf vdd 0 inbuf
Xf fi_p fi_n o_p o_n vbn vbp band2 band1 band0 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0 ib_ctf vdd 0 ctf

*------ load ------------------------------------------------------------------
* eight slicers, clocks low, route
Vck ck 0 0
Xs o_p o_n ck q qb vdd 0 slicer m=8
Cwop o_p 0 20f
Cwon o_n 0 20f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
op
let icm = v(o_p)
echo "fig: ctf_out_cm_v = $&icm"
ac dec 40 1e6 2e10
let g = db(v(o_p)-v(o_n))
let gre = real(v(o_p)-v(o_n))
meas ac gdc find g at=1e6
meas ac gdcv find gre at=1e6
meas ac g1g find g at=1e9
meas ac gpk max g
let boost = g1g - gdc
let lvl = gpk - 3
meas ac bw when g=$&lvl cross=last
echo "fig: ctf_dc_gain_db = $&gdc"
echo "fig: ctf_dc_gain_v = $&gdcv"
echo "fig: ctf_gain_1g_db = $&g1g"
echo "fig: ctf_boost_db = $&boost"
echo "fig: ctf_bw_hz = $&bw"
.endc
.end
