ctf_load
*==============================================================================
* ctf_load.sp    the summer's output admittance at four tap settings
*==============================================================================

*------ models, cells and codes -----------------------------------------------
.include header.spice
.include cells.spice
.param band=4 fine=287
.include params.spice
.include root/analog/ring.spice
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}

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

*------ ring bias -------------------------------------------------------------
* ring for vbn and vbp only
Xbr rb_t rb_i rb_f ib_ring ib_clk vdd 0 bias
Xdrt rb_t rb_t 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdri rb_i rb_i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrf rb_f rb_f 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrk ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring

*------ tap codes -------------------------------------------------------------
* one source a tap, set in turn
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
.csparam vsup={vdd}

*------ the filter ------------------------------------------------------------
* inputs at 1.2 V, 50 ohm a side
Vcm cm 0 1.2
Rp cm i_p 50
Rn cm i_n 50
Vgs gsel 0 0
Vck ck 0 0
Xb ib1 ib2 ib3 ib4 ib5 vdd 0 bias
Xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xi i_p i_n f_p f_n gsel ib2 vdd 0 inbuf
Xf f_p f_n o_p o_n vbn vbp band2 band1 band0 t0 t0 t0 t0
+ t1 t1 t1 t1 t1 t2 t2 t2 ib3 vdd 0 ctf
Xs o_p o_n ck q qb vdd 0 slicer m=8
Cwp o_p 0 20f
Cwn o_n 0 20f
* A 1 A differential AC current into the outputs makes v(o_p) - v(o_n) the
* impedance.
Izp 0 o_p dc 0 ac 0.5
Izn 0 o_n dc 0 ac 0.5 180

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
* No tap on, then each tap alone at full code, as in the model's tap steps.
* The impedance read is one side's, since each side takes half the ampere.
ac dec 10 1e6 1e10
let z = mag(v(o_p)-v(o_n))
meas ac r find z at=1e6
let lvl = r/sqrt(2)
meas ac f3 when z=$&lvl cross=1
let g = 1/r
let c = 1/(2*pi*f3*r)
echo "fig: summer_g_none_s = $&g"
echo "fig: summer_c_none_f = $&c"
alter vt0 = $&vsup
ac dec 10 1e6 1e10
let z = mag(v(o_p)-v(o_n))
meas ac r find z at=1e6
let lvl = r/sqrt(2)
meas ac f3 when z=$&lvl cross=1
let g = 1/r
let c = 1/(2*pi*f3*r)
echo "fig: summer_g_tap0_s = $&g"
echo "fig: summer_c_tap0_f = $&c"
alter vt0 = 0
alter vt1 = $&vsup
ac dec 10 1e6 1e10
let z = mag(v(o_p)-v(o_n))
meas ac r find z at=1e6
let lvl = r/sqrt(2)
meas ac f3 when z=$&lvl cross=1
let g = 1/r
let c = 1/(2*pi*f3*r)
echo "fig: summer_g_tap1_s = $&g"
echo "fig: summer_c_tap1_f = $&c"
alter vt1 = 0
alter vt2 = $&vsup
ac dec 10 1e6 1e10
let z = mag(v(o_p)-v(o_n))
meas ac r find z at=1e6
let lvl = r/sqrt(2)
meas ac f3 when z=$&lvl cross=1
let g = 1/r
let c = 1/(2*pi*f3*r)
echo "fig: summer_g_tap2_s = $&g"
echo "fig: summer_c_tap2_f = $&c"
.endc
.end
