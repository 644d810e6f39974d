*==============================================================================
* ctf_step_drive.spice    ring, steps and tap codes for the step decks
*==============================================================================
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}
* The step comes at 1 ns: with the ring held, the filter stands still from
* its operating point, so a longer lead-in only adds time points.
.param ts=1n afu=0.7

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
Vgs gsel 0 {gsel*vdd}

*------ ring ------------------------------------------------------------------
* The ring is held still by 1 ohm across stage 0's outputs, and its clock
* buffers are left out, since the filter takes only vbn and vbp.
Xbr rb_t rb_i rb_f ib_ring ib_clk vdd 0 bias
Xdrt rb_t rb_t 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdri rb_i rb_i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrf rb_f rb_f 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrk ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring
Rhold ckp0 ckn0 1

*------ steps and tap codes ---------------------------------------------------
* full step, 0.7 Vppd at 1.2 V
Vfp sfp 0 pwl(0 {1.2-afu/4} {ts} {1.2-afu/4} {ts+100p} {1.2+afu/4})
Vfn sfn 0 pwl(0 {1.2+afu/4} {ts} {1.2+afu/4} {ts+100p} {1.2-afu/4})
Vck sck 0 0
* tap bits, set case by case
Vb_c0_0 b_c0_0 0 0
Vb_c0_1 b_c0_1 0 0
Vb_c0_2 b_c0_2 0 0
Vb_c0_3 b_c0_3 0 0
Vb_c1_0 b_c1_0 0 0
Vb_c1_1 b_c1_1 0 0
Vb_c1_2 b_c1_2 0 0
Vb_c1_3 b_c1_3 0 0
Vb_c1_4 b_c1_4 0 0
Vb_c2_0 b_c2_0 0 0
Vb_c2_1 b_c2_1 0 0
Vb_c2_2 b_c2_2 0 0
.csparam vsup={vdd}

*------ one case --------------------------------------------------------------
* inbuf, filter and slicer load
.subckt tap_case s_p s_n o_p o_n vbn vbp band2 band1 band0 t0_3 t0_2 t0_1 t0_0
+ t1_4 t1_3 t1_2 t1_1 t1_0 t2_2 t2_1 t2_0 gsel sck vdd
Rp s_p i_p 50
Rn s_n i_n 50
Xb ib1 ib2 ib3 ib4 ib5 vdd 0 bias
Xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xi i_p i_n f_p f_n gsel ib2 vdd 0 inbuf
Xf f_p f_n o_p o_n vbn vbp band2 band1 band0 t0_3 t0_2 t0_1 t0_0
+ t1_4 t1_3 t1_2 t1_1 t1_0 t2_2 t2_1 t2_0 ib3 vdd 0 ctf
Xs o_p o_n sck q qb vdd 0 slicer m=8
Cwp o_p 0 20f
Cwn o_n 0 20f
.ends
