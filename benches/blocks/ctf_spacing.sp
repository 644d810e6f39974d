ctf_spacing
*==============================================================================
* ctf_spacing.sp    tap spacing through the filter's sections
*==============================================================================

*------ models, cells and codes -----------------------------------------------
.include header.spice
.include cells.spice
.param band=4 fine=287 c0=15 c1=21 c2=4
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
* The step comes at 2 ns: with the ring held, the filters stand still from
* their operating point.
.param ts=2n asm=0.05 afu=0.7

*------ supply and control bits -----------------------------------------------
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
Vgs gsel 0 0

*------ ring ------------------------------------------------------------------
* The ring is held still by 1 ohm across stage 0's outputs, and its clock
* buffers are left out, since the filters take only vbn and vbp.
Xbr rb_t rb_i rb_f ib_ring ib_clk vdd 0 bias
Xdrt rb_t rb_t 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdri rb_i rb_i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrf rb_f rb_f 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrk ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring
Rhold ckp0 ckn0 1

*------ steps -----------------------------------------------------------------
* small step a, full step b
Vap sap 0 pwl(0 {1.2-asm/4} {ts} {1.2-asm/4} {ts+100p} {1.2+asm/4})
Van san 0 pwl(0 {1.2+asm/4} {ts} {1.2+asm/4} {ts+100p} {1.2-asm/4})
Vbp sbp 0 pwl(0 {1.2-afu/4} {ts} {1.2-afu/4} {ts+100p} {1.2+afu/4})
Vbn sbn 0 pwl(0 {1.2+afu/4} {ts} {1.2+afu/4} {ts+100p} {1.2-afu/4})
Rap sap ai_p 50
Ran san ai_n 50
Rbp sbp bi_p 50
Rbn sbn bi_n 50

*------ two buffers and filters -----------------------------------------------
Xba ib_a1 ib_a2 ib_a3 ib_a4 ib_a5 vdd 0 bias
Xbb ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 vdd 0 bias
Xda1 ib_a1 ib_a1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xda4 ib_a4 ib_a4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xda5 ib_a5 ib_a5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdb1 ib_b1 ib_b1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdb4 ib_b4 ib_b4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdb5 ib_b5 ib_b5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xia ai_p ai_n fa_p fa_n gsel ib_a2 vdd 0 inbuf
Xib bi_p bi_n fb_p fb_n gsel ib_b2 vdd 0 inbuf
Xfa fa_p fa_n oa_p oa_n vbn vbp band2 band1 band0 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0 ib_a3 vdd 0 ctf
Xfb fb_p fb_n ob_p ob_n vbn vbp band2 band1 band0 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0 ib_b3 vdd 0 ctf
Vck sck 0 0
Xsa oa_p oa_n sck qa qba vdd 0 slicer m=8
Xsb ob_p ob_n sck qb qbb vdd 0 slicer m=8
Cwoap oa_p 0 20f
Cwoan oa_n 0 20f
Cwobp ob_p 0 20f
Cwobn ob_n 0 20f

* KLU, faster on extracted wiring
.option klu

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
* Steps of 5 ps, which place the crossings as 2 ps steps do in half the
* time.
tran 5p 8n 0 5p
let da0 = v(fa_p) - v(fa_n)
let da2 = v(xfa.s2p) - v(xfa.s2n)
let da4 = v(xfa.s4p) - v(xfa.s4n)
let db0 = v(fb_p) - v(fb_n)
let db2 = v(xfb.s2p) - v(xfb.s2n)
let db4 = v(xfb.s4p) - v(xfb.s4n)
* levels, then 50 % crossings
meas tran a0i avg da0 from=0.5n to=1.9n
meas tran a0f avg da0 from=6.5n to=8n
meas tran a2i avg da2 from=0.5n to=1.9n
meas tran a2f avg da2 from=6.5n to=8n
meas tran a4i avg da4 from=0.5n to=1.9n
meas tran a4f avg da4 from=6.5n to=8n
meas tran b0i avg db0 from=0.5n to=1.9n
meas tran b0f avg db0 from=6.5n to=8n
meas tran b2i avg db2 from=0.5n to=1.9n
meas tran b2f avg db2 from=6.5n to=8n
meas tran b4i avg db4 from=0.5n to=1.9n
meas tran b4f avg db4 from=6.5n to=8n
let ma0 = (a0i + a0f)/2
let ma2 = (a2i + a2f)/2
let ma4 = (a4i + a4f)/2
let mb0 = (b0i + b0f)/2
let mb2 = (b2i + b2f)/2
let mb4 = (b4i + b4f)/2
meas tran ta0 when da0=$&ma0 rise=1 td=1.9n
meas tran ta2 when da2=$&ma2 rise=1 td=1.9n
meas tran ta4 when da4=$&ma4 rise=1 td=1.9n
meas tran tb0 when db0=$&mb0 rise=1 td=1.9n
meas tran tb2 when db2=$&mb2 rise=1 td=1.9n
meas tran tb4 when db4=$&mb4 rise=1 td=1.9n
let s12a = (ta2 - ta0)*1e12
let s34a = (ta4 - ta2)*1e12
let s12b = (tb2 - tb0)*1e12
let s34b = (tb4 - tb2)*1e12
let sp = vector(4)
let sp[0] = s12a
let sp[1] = s34a
let sp[2] = s12b
let sp[3] = s34b
let dev = abs(sp - 500)
let worst = sp[0]
let wd = dev[0]
if dev[1] > wd
  let worst = sp[1]
  let wd = dev[1]
end
if dev[2] > wd
  let worst = sp[2]
  let wd = dev[2]
end
if dev[3] > wd
  let worst = sp[3]
  let wd = dev[3]
end
echo "fig: spacing_small_12_ps = $&s12a"
echo "fig: spacing_small_34_ps = $&s34a"
echo "fig: spacing_full_12_ps = $&s12b"
echo "fig: spacing_full_34_ps = $&s34b"
echo "fig: tap_spacing_ps = $&worst"
.endc
.end
