ring bench
*==============================================================================
* ring.sp    one ring code with the lane's loads
*==============================================================================
.include header.spice
.include cells.spice
* code and start, kick 1 or ramp 0
.param band=0 fine=0 kick=1
.include params.spice
.include root/analog/ring.spice
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}
.param tramp={(1-kick)*100n+1p}
* Five periods are read from 10 ns after a kick, or from 1.98 us after the
* supply ramp, since the bias and replica loops take about 1 us to settle.
.csparam tstop={kick*36n+(1-kick)*2u}
.csparam tmeas={kick*10n+(1-kick)*1.98u}
.csparam tmax={kick*2p+(1-kick)*20p}

*------ supplies --------------------------------------------------------------
* ring, bias and clkbufs apart
Vdd vdd 0 pwl(0 {kick*vdd} {tramp} {vdd})
Vddr vddr 0 pwl(0 {kick*vdd} {tramp} {vdd})
Vddk vddk 0 pwl(0 {kick*vdd} {tramp} {vdd})

*------ bias ------------------------------------------------------------------
* unused outputs into diodes
Xb ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd 0 bias
Xdt ib_term ib_term 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdi ib_inbuf ib_inbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdf ib_ctf ib_ctf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------ control bits ----------------------------------------------------------
* 1 kohm, as a logic buffer
Rb2 band2 cb2 1k
Rb1 band1 cb1 1k
Rb0 band0 cb0 1k
Vb2 cb2 0 {b2*vdd}
Vb1 cb1 0 {b1*vdd}
Vb0 cb0 0 {b0*vdd}
Rf8 fine8 cf8 1k
Rf7 fine7 cf7 1k
Rf6 fine6 cf6 1k
Rf5 fine5 cf5 1k
Rf4 fine4 cf4 1k
Rf3 fine3 cf3 1k
Rf2 fine2 cf2 1k
Rf1 fine1 cf1 1k
Rf0 fine0 cf0 1k
Vf8 cf8 0 {f8*vdd}
Vf7 cf7 0 {f7*vdd}
Vf6 cf6 0 {f6*vdd}
Vf5 cf5 0 {f5*vdd}
Vf4 cf4 0 {f4*vdd}
Vf3 cf3 0 {f3*vdd}
Vf2 cf2 0 {f2*vdd}
Vf1 cf1 0 {f1*vdd}
Vf0 cf0 0 {f0*vdd}

*------ ring ------------------------------------------------------------------
Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vddr 0 ring

* filter's four delay sections (estimate)
Cfbn vbn 0 320f
Cfbp vbp vddr 160f

*------ clock buffers ---------------------------------------------------------
* one ib_clk net, 25 fF loads
Xk0 ckp0 ckn0 ck0 ib_clk vddk 0 clkbuf
Xk1 ckp1 ckn1 ck1 ib_clk vddk 0 clkbuf
Xk2 ckp2 ckn2 ck2 ib_clk vddk 0 clkbuf
Xk3 ckp3 ckn3 ck3 ib_clk vddk 0 clkbuf
Xk4 ckn0 ckp0 ck4 ib_clk vddk 0 clkbuf
Xk5 ckn1 ckp1 ck5 ib_clk vddk 0 clkbuf
Xk6 ckn2 ckp2 ck6 ib_clk vddk 0 clkbuf
Xk7 ckn3 ckp3 ck7 ib_clk vddk 0 clkbuf
Cl0 ck0 0 25f
Cl1 ck1 0 25f
Cl2 ck2 0 25f
Cl3 ck3 0 25f
Cl4 ck4 0 25f
Cl5 ck5 0 25f
Cl6 ck6 0 25f
Cl7 ck7 0 25f

* kick, stage 0's outputs 0.4 V apart
.ic v(ckp0)={kick*vdd} v(ckn0)={kick*(vdd-0.4)}

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
let vd0 = v(ckp0) - v(ckn0)
let vd1 = v(ckp1) - v(ckn1)
let vd2 = v(ckp2) - v(ckn2)
let vd3 = v(ckp3) - v(ckn3)
meas tran ta when vd0=0 rise=1 td=tmeas
meas tran tb when vd0=0 rise=6 td=tmeas
let per = (tb - ta)/5
let freq = 1/per
meas tran vmax max vd0 from=ta to=tb
meas tran vmin min vd0 from=ta to=tb
let swing_mv = (vmax - vmin)*1e3
meas tran iring avg i(Vddr) from=ta to=tb
meas tran ibias avg i(Vdd) from=ta to=tb
meas tran iclk avg i(Vddk) from=ta to=tb
let iring_ma = -iring*1e3
let ibias_ma = -ibias*1e3
let iclk_ma = -iclk*1e3
* crossings 1-7 after crossing 0
meas tran c1 when vd1=0 rise=1 td=ta
meas tran c2 when vd2=0 rise=1 td=ta
meas tran c3 when vd3=0 rise=1 td=ta
meas tran c4 when vd0=0 fall=1 td=ta
meas tran c5 when vd1=0 fall=1 td=ta
meas tran c6 when vd2=0 fall=1 td=ta
meas tran c7 when vd3=0 fall=1 td=ta
let e = vector(8)
let e[1] = c1 - ta - 1*per/8
let e[2] = c2 - ta - 2*per/8
let e[3] = c3 - ta - 3*per/8
let e[4] = c4 - ta - 4*per/8
let e[5] = c5 - ta - 5*per/8
let e[6] = c6 - ta - 6*per/8
let e[7] = c7 - ta - 7*per/8
let perr_ps = vecmax(abs(e))*1e12
meas tran vbn_v avg v(vbn) from=ta to=tb
meas tran vbp_v avg v(vbp) from=ta to=tb
echo "fig: ring_freq_hz = $&freq"
echo "fig: ring_swing_mv = $&swing_mv"
echo "fig: ring_supply_ma = $&iring_ma"
echo "fig: ring_bias_ma = $&ibias_ma"
echo "fig: ring_clkbuf_ma = $&iclk_ma"
echo "fig: ring_phase_err_ps = $&perr_ps"
echo "fig: ring_vbn = $&vbn_v"
echo "fig: ring_vbp = $&vbp_v"
.endc
.end
