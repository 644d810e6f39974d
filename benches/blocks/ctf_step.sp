ctf_step
*==============================================================================
* ctf_step.sp    tap step responses at full and half amplitude
*==============================================================================

*------ models, cells and codes -----------------------------------------------
.include header.spice
.include cells.spice
.param band=4 fine=287 c0=15 c1=31 c2=7 fc0=15 fc1=21 fc2=4 gsel=0
.include params.spice
.include root/analog/ring.spice
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}
.param ts=6n afu=0.7

*------ supply and control bits -----------------------------------------------
Vdd vdd 0 {vdd}
Vlo lo 0 0
* static levels through 1 kohm, as a buf_2 in the lane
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
Vgs gsel 0 {gsel*vdd}

*------ ring and clock buffers ------------------------------------------------
* ring with its bias and its eight clkbufs, each ck into 25 fF (estimate of
* one slicer clk pin, one deser ph pin and route)
Xbr rb_t rb_i rb_f ib_ring ib_clk vdd 0 bias
Xdrt rb_t rb_t 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdri rb_i rb_i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrf rb_f rb_f 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring
Xk0 ckp0 ckn0 ck0 ib_clk vdd 0 clkbuf
Xk1 ckp1 ckn1 ck1 ib_clk vdd 0 clkbuf
Xk2 ckp2 ckn2 ck2 ib_clk vdd 0 clkbuf
Xk3 ckp3 ckn3 ck3 ib_clk vdd 0 clkbuf
Xk4 ckn0 ckp0 ck4 ib_clk vdd 0 clkbuf
Xk5 ckn1 ckp1 ck5 ib_clk vdd 0 clkbuf
Xk6 ckn2 ckp2 ck6 ib_clk vdd 0 clkbuf
Xk7 ckn3 ckp3 ck7 ib_clk vdd 0 clkbuf
Cl0 ck0 0 25f
Cl1 ck1 0 25f
Cl2 ck2 0 25f
Cl3 ck3 0 25f
Cl4 ck4 0 25f
Cl5 ck5 0 25f
Cl6 ck6 0 25f
Cl7 ck7 0 25f
.ic v(ckp0)={vdd} v(ckn0)={vdd-0.4}

*------ steps and tap codes ---------------------------------------------------
* full (0.7 Vppd) and half steps, 1.2 V common mode, 100 ps ramps
Vfp sfp 0 pwl(0 {1.2-afu/4} {ts} {1.2-afu/4} {ts+100p} {1.2+afu/4})
Vfn sfn 0 pwl(0 {1.2+afu/4} {ts} {1.2+afu/4} {ts+100p} {1.2-afu/4})
Vhp shp 0 pwl(0 {1.2-afu/8} {ts} {1.2-afu/8} {ts+100p} {1.2+afu/8})
Vhn shn 0 pwl(0 {1.2+afu/8} {ts} {1.2+afu/8} {ts+100p} {1.2-afu/8})
Vck sck 0 0
* tap code bits
Vb_c0_0 b_c0_0 0 {(floor(c0/1)-2*floor(c0/2))*vdd}
Vb_c0_1 b_c0_1 0 {(floor(c0/2)-2*floor(c0/4))*vdd}
Vb_c0_2 b_c0_2 0 {(floor(c0/4)-2*floor(c0/8))*vdd}
Vb_c0_3 b_c0_3 0 {(floor(c0/8)-2*floor(c0/16))*vdd}
Vb_c1_0 b_c1_0 0 {(floor(c1/1)-2*floor(c1/2))*vdd}
Vb_c1_1 b_c1_1 0 {(floor(c1/2)-2*floor(c1/4))*vdd}
Vb_c1_2 b_c1_2 0 {(floor(c1/4)-2*floor(c1/8))*vdd}
Vb_c1_3 b_c1_3 0 {(floor(c1/8)-2*floor(c1/16))*vdd}
Vb_c1_4 b_c1_4 0 {(floor(c1/16)-2*floor(c1/32))*vdd}
Vb_c2_0 b_c2_0 0 {(floor(c2/1)-2*floor(c2/2))*vdd}
Vb_c2_1 b_c2_1 0 {(floor(c2/2)-2*floor(c2/4))*vdd}
Vb_c2_2 b_c2_2 0 {(floor(c2/4)-2*floor(c2/8))*vdd}
Vb_fc0_0 b_fc0_0 0 {(floor(fc0/1)-2*floor(fc0/2))*vdd}
Vb_fc0_1 b_fc0_1 0 {(floor(fc0/2)-2*floor(fc0/4))*vdd}
Vb_fc0_2 b_fc0_2 0 {(floor(fc0/4)-2*floor(fc0/8))*vdd}
Vb_fc0_3 b_fc0_3 0 {(floor(fc0/8)-2*floor(fc0/16))*vdd}
Vb_fc1_0 b_fc1_0 0 {(floor(fc1/1)-2*floor(fc1/2))*vdd}
Vb_fc1_1 b_fc1_1 0 {(floor(fc1/2)-2*floor(fc1/4))*vdd}
Vb_fc1_2 b_fc1_2 0 {(floor(fc1/4)-2*floor(fc1/8))*vdd}
Vb_fc1_3 b_fc1_3 0 {(floor(fc1/8)-2*floor(fc1/16))*vdd}
Vb_fc1_4 b_fc1_4 0 {(floor(fc1/16)-2*floor(fc1/32))*vdd}
Vb_fc2_0 b_fc2_0 0 {(floor(fc2/1)-2*floor(fc2/2))*vdd}
Vb_fc2_1 b_fc2_1 0 {(floor(fc2/2)-2*floor(fc2/4))*vdd}
Vb_fc2_2 b_fc2_2 0 {(floor(fc2/4)-2*floor(fc2/8))*vdd}

*------ cases -----------------------------------------------------------------
* case t0f
Rt0fp sfp it0f_p 50
Rt0fn sfn it0f_n 50
Xbt0f ibt0f1 ibt0f2 ibt0f3 ibt0f4 ibt0f5 vdd 0 bias
Xdt0f1 ibt0f1 ibt0f1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt0f4 ibt0f4 ibt0f4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt0f5 ibt0f5 ibt0f5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xit0f it0f_p it0f_n ft0f_p ft0f_n gsel ibt0f2 vdd 0 inbuf
Xft0f ft0f_p ft0f_n ot0f_p ot0f_n vbn vbp band2 band1 band0
+ b_c0_3 b_c0_2 b_c0_1 b_c0_0 lo lo lo lo lo lo lo lo ibt0f3 vdd 0 ctf
Xst0f ot0f_p ot0f_n sck qt0f qbt0f vdd 0 slicer m=8
Cwt0fp ot0f_p 0 20f
Cwt0fn ot0f_n 0 20f

* case t0h
Rt0hp shp it0h_p 50
Rt0hn shn it0h_n 50
Xbt0h ibt0h1 ibt0h2 ibt0h3 ibt0h4 ibt0h5 vdd 0 bias
Xdt0h1 ibt0h1 ibt0h1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt0h4 ibt0h4 ibt0h4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt0h5 ibt0h5 ibt0h5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xit0h it0h_p it0h_n ft0h_p ft0h_n gsel ibt0h2 vdd 0 inbuf
Xft0h ft0h_p ft0h_n ot0h_p ot0h_n vbn vbp band2 band1 band0
+ b_c0_3 b_c0_2 b_c0_1 b_c0_0 lo lo lo lo lo lo lo lo ibt0h3 vdd 0 ctf
Xst0h ot0h_p ot0h_n sck qt0h qbt0h vdd 0 slicer m=8
Cwt0hp ot0h_p 0 20f
Cwt0hn ot0h_n 0 20f

* case t1f
Rt1fp sfp it1f_p 50
Rt1fn sfn it1f_n 50
Xbt1f ibt1f1 ibt1f2 ibt1f3 ibt1f4 ibt1f5 vdd 0 bias
Xdt1f1 ibt1f1 ibt1f1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt1f4 ibt1f4 ibt1f4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt1f5 ibt1f5 ibt1f5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xit1f it1f_p it1f_n ft1f_p ft1f_n gsel ibt1f2 vdd 0 inbuf
Xft1f ft1f_p ft1f_n ot1f_p ot1f_n vbn vbp band2 band1 band0
+ lo lo lo lo b_c1_4 b_c1_3 b_c1_2 b_c1_1 b_c1_0 lo lo lo ibt1f3 vdd 0 ctf
Xst1f ot1f_p ot1f_n sck qt1f qbt1f vdd 0 slicer m=8
Cwt1fp ot1f_p 0 20f
Cwt1fn ot1f_n 0 20f

* case t1h
Rt1hp shp it1h_p 50
Rt1hn shn it1h_n 50
Xbt1h ibt1h1 ibt1h2 ibt1h3 ibt1h4 ibt1h5 vdd 0 bias
Xdt1h1 ibt1h1 ibt1h1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt1h4 ibt1h4 ibt1h4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt1h5 ibt1h5 ibt1h5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xit1h it1h_p it1h_n ft1h_p ft1h_n gsel ibt1h2 vdd 0 inbuf
Xft1h ft1h_p ft1h_n ot1h_p ot1h_n vbn vbp band2 band1 band0
+ lo lo lo lo b_c1_4 b_c1_3 b_c1_2 b_c1_1 b_c1_0 lo lo lo ibt1h3 vdd 0 ctf
Xst1h ot1h_p ot1h_n sck qt1h qbt1h vdd 0 slicer m=8
Cwt1hp ot1h_p 0 20f
Cwt1hn ot1h_n 0 20f

* case t2f
Rt2fp sfp it2f_p 50
Rt2fn sfn it2f_n 50
Xbt2f ibt2f1 ibt2f2 ibt2f3 ibt2f4 ibt2f5 vdd 0 bias
Xdt2f1 ibt2f1 ibt2f1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt2f4 ibt2f4 ibt2f4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt2f5 ibt2f5 ibt2f5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xit2f it2f_p it2f_n ft2f_p ft2f_n gsel ibt2f2 vdd 0 inbuf
Xft2f ft2f_p ft2f_n ot2f_p ot2f_n vbn vbp band2 band1 band0
+ lo lo lo lo lo lo lo lo lo b_c2_2 b_c2_1 b_c2_0 ibt2f3 vdd 0 ctf
Xst2f ot2f_p ot2f_n sck qt2f qbt2f vdd 0 slicer m=8
Cwt2fp ot2f_p 0 20f
Cwt2fn ot2f_n 0 20f

* case t2h
Rt2hp shp it2h_p 50
Rt2hn shn it2h_n 50
Xbt2h ibt2h1 ibt2h2 ibt2h3 ibt2h4 ibt2h5 vdd 0 bias
Xdt2h1 ibt2h1 ibt2h1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt2h4 ibt2h4 ibt2h4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt2h5 ibt2h5 ibt2h5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xit2h it2h_p it2h_n ft2h_p ft2h_n gsel ibt2h2 vdd 0 inbuf
Xft2h ft2h_p ft2h_n ot2h_p ot2h_n vbn vbp band2 band1 band0
+ lo lo lo lo lo lo lo lo lo b_c2_2 b_c2_1 b_c2_0 ibt2h3 vdd 0 ctf
Xst2h ot2h_p ot2h_n sck qt2h qbt2h vdd 0 slicer m=8
Cwt2hp ot2h_p 0 20f
Cwt2hn ot2h_n 0 20f

* case ff
Rffp sfp iff_p 50
Rffn sfn iff_n 50
Xbff ibff1 ibff2 ibff3 ibff4 ibff5 vdd 0 bias
Xdff1 ibff1 ibff1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdff4 ibff4 ibff4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdff5 ibff5 ibff5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xiff iff_p iff_n fff_p fff_n gsel ibff2 vdd 0 inbuf
Xfff fff_p fff_n off_p off_n vbn vbp band2 band1 band0
+ b_fc0_3 b_fc0_2 b_fc0_1 b_fc0_0 b_fc1_4 b_fc1_3 b_fc1_2 b_fc1_1 b_fc1_0 b_fc2_2 b_fc2_1 b_fc2_0 ibff3 vdd 0 ctf
Xsff off_p off_n sck qff qbff vdd 0 slicer m=8
Cwffp off_p 0 20f
Cwffn off_n 0 20f

* case fh
Rfhp shp ifh_p 50
Rfhn shn ifh_n 50
Xbfh ibfh1 ibfh2 ibfh3 ibfh4 ibfh5 vdd 0 bias
Xdfh1 ibfh1 ibfh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdfh4 ibfh4 ibfh4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdfh5 ibfh5 ibfh5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xifh ifh_p ifh_n ffh_p ffh_n gsel ibfh2 vdd 0 inbuf
Xffh ffh_p ffh_n ofh_p ofh_n vbn vbp band2 band1 band0
+ b_fc0_3 b_fc0_2 b_fc0_1 b_fc0_0 b_fc1_4 b_fc1_3 b_fc1_2 b_fc1_1 b_fc1_0 b_fc2_2 b_fc2_1 b_fc2_0 ibfh3 vdd 0 ctf
Xsfh ofh_p ofh_n sck qfh qbfh vdd 0 slicer m=8
Cwfhp ofh_p 0 20f
Cwfhn ofh_n 0 20f

*------ analysis --------------------------------------------------------------

.control
set num_threads=1
tran 5p 11n 0 5p
let dt0f = v(ot0f_p) - v(ot0f_n)
meas tran it0f avg dt0f from=5n to=5.95n
let rt0f = dt0f - it0f
meas tran et0f avg rt0f from=10.5n to=11n
let dt0h = v(ot0h_p) - v(ot0h_n)
meas tran it0h avg dt0h from=5n to=5.95n
let rt0h = dt0h - it0h
meas tran et0h avg rt0h from=10.5n to=11n
let dt1f = v(ot1f_p) - v(ot1f_n)
meas tran it1f avg dt1f from=5n to=5.95n
let rt1f = dt1f - it1f
meas tran et1f avg rt1f from=10.5n to=11n
let dt1h = v(ot1h_p) - v(ot1h_n)
meas tran it1h avg dt1h from=5n to=5.95n
let rt1h = dt1h - it1h
meas tran et1h avg rt1h from=10.5n to=11n
let dt2f = v(ot2f_p) - v(ot2f_n)
meas tran it2f avg dt2f from=5n to=5.95n
let rt2f = dt2f - it2f
meas tran et2f avg rt2f from=10.5n to=11n
let dt2h = v(ot2h_p) - v(ot2h_n)
meas tran it2h avg dt2h from=5n to=5.95n
let rt2h = dt2h - it2h
meas tran et2h avg rt2h from=10.5n to=11n
let dff = v(off_p) - v(off_n)
meas tran iff avg dff from=5n to=5.95n
let rff = dff - iff
meas tran eff avg rff from=10.5n to=11n
let dfh = v(ofh_p) - v(ofh_n)
meas tran ifh avg dfh from=5n to=5.95n
let rfh = dfh - ifh
meas tran efh avg rfh from=10.5n to=11n
wrdata ctf_step_resp.txt rt0f rt0h rt1f rt1h rt2f rt2h rff rfh
let gt0 = 2*rt0h - rt0f
meas tran mt0 max gt0 from=5.95n to=11n
meas tran nt0 min gt0 from=5.95n to=11n
let pt0 = 100*max(abs(mt0), abs(nt0))/abs(et0f)
let gt1 = 2*rt1h - rt1f
meas tran mt1 max gt1 from=5.95n to=11n
meas tran nt1 min gt1 from=5.95n to=11n
let pt1 = 100*max(abs(mt1), abs(nt1))/abs(et1f)
let gt2 = 2*rt2h - rt2f
meas tran mt2 max gt2 from=5.95n to=11n
meas tran nt2 min gt2 from=5.95n to=11n
let pt2 = 100*max(abs(mt2), abs(nt2))/abs(et2f)
let gf = 2*rfh - rff
meas tran mf max gf from=5.95n to=11n
meas tran nf min gf from=5.95n to=11n
meas tran pkx max rff from=5.95n to=11n
meas tran pkn min rff from=5.95n to=11n
let pf = 100*max(abs(mf), abs(nf))/max(abs(pkx), abs(pkn))
let pw = max(pt0, pt1)
let pw = max(pw, pt2)
echo "fig: r1_step_gap_pct = $&pw"
echo "fig: r1_gap_tap0_pct = $&pt0"
echo "fig: r1_gap_tap1_pct = $&pt1"
echo "fig: r1_gap_tap2_pct = $&pt2"
echo "fig: r1_gap_filter_pct = $&pf"
echo "fig: step_final_tap0_v = $&et0f"
echo "fig: step_final_tap1_v = $&et1f"
echo "fig: step_final_tap2_v = $&et2f"
echo "fig: step_final_filter_v = $&eff"
.endc
.end
