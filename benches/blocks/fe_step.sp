* fe_step bench
*==============================================================================
* fe_step.sp    front-end steps for the link model
*==============================================================================
.include header.spice
.include cells.spice
.param band=4 fine=116 tcode=14 lc0=15 lc1=23 lc2=4 sc0=15 sc1=16 sc2=0
.include params.spice
.include root/analog/ring.spice
.include root/channel/long.spice
.include root/channel/short.spice

*------ code decode -----------------------------------------------------------
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}
.param tm4={floor(tcode/16)-2*floor(tcode/32)} tm3={floor(tcode/8)-2*floor(tcode/16)}
+ tm2={floor(tcode/4)-2*floor(tcode/8)} tm1={floor(tcode/2)-2*floor(tcode/4)}
+ tm0={tcode-2*floor(tcode/2)}
.param l03={floor(lc0/8)-2*floor(lc0/16)} l02={floor(lc0/4)-2*floor(lc0/8)}
+ l01={floor(lc0/2)-2*floor(lc0/4)} l00={lc0-2*floor(lc0/2)}
.param l14={floor(lc1/16)-2*floor(lc1/32)} l13={floor(lc1/8)-2*floor(lc1/16)}
+ l12={floor(lc1/4)-2*floor(lc1/8)} l11={floor(lc1/2)-2*floor(lc1/4)} l10={lc1-2*floor(lc1/2)}
.param l22={floor(lc2/4)-2*floor(lc2/8)} l21={floor(lc2/2)-2*floor(lc2/4)} l20={lc2-2*floor(lc2/2)}
.param s03={floor(sc0/8)-2*floor(sc0/16)} s02={floor(sc0/4)-2*floor(sc0/8)}
+ s01={floor(sc0/2)-2*floor(sc0/4)} s00={sc0-2*floor(sc0/2)}
.param s14={floor(sc1/16)-2*floor(sc1/32)} s13={floor(sc1/8)-2*floor(sc1/16)}
+ s12={floor(sc1/4)-2*floor(sc1/8)} s11={floor(sc1/2)-2*floor(sc1/4)} s10={sc1-2*floor(sc1/2)}
.param s22={floor(sc2/4)-2*floor(sc2/8)} s21={floor(sc2/2)-2*floor(sc2/4)} s20={sc2-2*floor(sc2/2)}

*------ supply and control levels ---------------------------------------------
Vdd vdd 0 {vdd}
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
Vr4 term4 0 {tm4*vdd}
Vr3 term3 0 {tm3*vdd}
Vr2 term2 0 {tm2*vdd}
Vr1 term1 0 {tm1*vdd}
Vr0 term0 0 {tm0*vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vl03 l0_3 0 {l03*vdd}
Vl02 l0_2 0 {l02*vdd}
Vl01 l0_1 0 {l01*vdd}
Vl00 l0_0 0 {l00*vdd}
Vl14 l1_4 0 {l14*vdd}
Vl13 l1_3 0 {l13*vdd}
Vl12 l1_2 0 {l12*vdd}
Vl11 l1_1 0 {l11*vdd}
Vl10 l1_0 0 {l10*vdd}
Vl22 l2_2 0 {l22*vdd}
Vl21 l2_1 0 {l21*vdd}
Vl20 l2_0 0 {l20*vdd}
Vs03 s0_3 0 {s03*vdd}
Vs02 s0_2 0 {s02*vdd}
Vs01 s0_1 0 {s01*vdd}
Vs00 s0_0 0 {s00*vdd}
Vs14 s1_4 0 {s14*vdd}
Vs13 s1_3 0 {s13*vdd}
Vs12 s1_2 0 {s12*vdd}
Vs11 s1_1 0 {s11*vdd}
Vs10 s1_0 0 {s10*vdd}
Vs22 s2_2 0 {s22*vdd}
Vs21 s2_1 0 {s21*vdd}
Vs20 s2_0 0 {s20*vdd}

*------ ring and bias ---------------------------------------------------------
Xbl lib_term lib_inbuf lib_ctf ib_ring lib_clk vdd 0 bias
Xbs sib_term sib_inbuf sib_ctf sib_ring sib_clk vdd 0 bias
Xds sib_ring sib_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rlk lib_clk vdd 10k
Rsk sib_clk vdd 10k
Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring
Rext rext 0 400

*------ transmitters ----------------------------------------------------------
* Idle to one at 4 ns: the ring's start moves the filter's output by less
* than 0.05 mV, so a longer lead-in only adds time points.
.param tbit=4n
Vtlp tls_p 0 pwl(0 0.45 {tbit-50p} 0.45 {tbit+50p} 0.85)
Vtln tls_n 0 pwl(0 0.45 {tbit-50p} 0.45 {tbit+50p} 0.05)
Rtlp tls_p tl_p 50
Rtln tls_n tl_n 50
Ctlp tl_p 0 200f
Ctln tl_n 0 200f
Vtsp tss_p 0 pwl(0 0.45 {tbit-50p} 0.45 {tbit+50p} 0.85)
Vtsn tss_n 0 pwl(0 0.45 {tbit-50p} 0.45 {tbit+50p} 0.05)
Rtsp tss_p ts_p 50
Rtsn tss_n ts_n 50
Ctsp ts_p 0 200f
Ctsn ts_n 0 200f

*------ long channel receiver -------------------------------------------------
Xchl tl_p tl_n lpad_p lpad_n channel_long
Xpadl lpad_p lpad_n lpin_p lpin_n vdd 0 rx_pad
Xterml lpin_p lpin_n ltin_p ltin_n rext term4 term3 term2 term1 term0 lo lcal_q lo
+ lib_term vdd 0 term
Xinl ltin_p ltin_n lbin_p lbin_n lo lib_inbuf vdd 0 inbuf
Xctfl lbin_p lbin_n lsl_p lsl_n vbn vbp band2 band1 band0 l0_3 l0_2 l0_1 l0_0
+ l1_4 l1_3 l1_2 l1_1 l1_0 l2_2 l2_1 l2_0 lib_ctf vdd 0 ctf
Xsl lsl_p lsl_n lo lq lqb vdd 0 slicer m=8
Cwlp lsl_p 0 20f
Cwln lsl_n 0 20f

*------ short channel receiver ------------------------------------------------
Xchs ts_p ts_n spad_p spad_n channel_short
Xpads spad_p spad_n spin_p spin_n vdd 0 rx_pad
Xterms spin_p spin_n stin_p stin_n rext term4 term3 term2 term1 term0 lo scal_q lo
+ sib_term vdd 0 term
Xins stin_p stin_n sbin_p sbin_n hi sib_inbuf vdd 0 inbuf
Xctfs sbin_p sbin_n ssl_p ssl_n vbn vbp band2 band1 band0 s0_3 s0_2 s0_1 s0_0
+ s1_4 s1_3 s1_2 s1_1 s1_0 s2_2 s2_1 s2_0 sib_ctf vdd 0 ctf
Xss ssl_p ssl_n lo sq sqb vdd 0 slicer m=8
Cwsp ssl_p 0 20f
Cwsn ssl_n 0 20f

*------ analysis --------------------------------------------------------------
.ic v(ckp0)={vdd} v(ckn0)={vdd-0.4} v(ckp1)={vdd-0.4} v(ckn1)={vdd} v(ckp2)={vdd-0.4} v(ckn2)={vdd}
+ v(ckp3)={vdd-0.4} v(ckn3)={vdd}
.save v(ltin_p) v(ltin_n) v(lsl_p) v(lsl_n) v(stin_p) v(stin_n) v(ssl_p) v(ssl_n)
* KLU, faster on extracted wiring
.option klu
* Steps of 20 ps at most are enough, since the bench takes the pulse's
* peak time from a parabola through its samples.
.tran 5p {tbit+24n} 0 20p
.csparam tfinal={tbit+23n}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let in_long = v(ltin_p)-v(ltin_n)
let out_long = v(lsl_p)-v(lsl_n)
let in_short = v(stin_p)-v(stin_n)
let out_short = v(ssl_p)-v(ssl_n)
wrdata fe_step.txt in_long out_long in_short out_short
meas tran fin_long find in_long at=$&tfinal
meas tran fin_short find in_short at=$&tfinal
echo "fig: fe_in_long_final_v = $&fin_long"
echo "fig: fe_in_short_final_v = $&fin_short"
.endc
.end
