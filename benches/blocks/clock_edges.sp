clock edges
*==============================================================================
* clock_edges.sp    eight clock edges from the ring to the slicers
*==============================================================================
.include header.spice
.include cells.spice
* ring code
.param band=4 fine=284
.include params.spice
.include root/analog/ring.spice
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}

*------ supplies --------------------------------------------------------------
* own supplies, clkbufs and divider
Vdd vdd 0 {vdd}
Vddk vddk 0 {vdd}
Vddd vddd 0 {vdd}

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
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring
* filter's four delay sections (estimate)
Cfbn vbn 0 320f
Cfbp vbp vdd 160f
* clkbuf routes inside the ring

*------ clock buffers ---------------------------------------------------------
* one a crossing
Xk0 ckp0 ckn0 ck0 ib_clk vddk 0 clkbuf
Xk1 ckp1 ckn1 ck1 ib_clk vddk 0 clkbuf
Xk2 ckp2 ckn2 ck2 ib_clk vddk 0 clkbuf
Xk3 ckp3 ckn3 ck3 ib_clk vddk 0 clkbuf
Xk4 ckn0 ckp0 ck4 ib_clk vddk 0 clkbuf
Xk5 ckn1 ckp1 ck5 ib_clk vddk 0 clkbuf
Xk6 ckn2 ckp2 ck6 ib_clk vddk 0 clkbuf
Xk7 ckn3 ckp3 ck7 ib_clk vddk 0 clkbuf

*------ clock loads -----------------------------------------------------------
* slicer, deser pin and route
Vsp sp 0 1.26
Vsn sn 0 1.24
Xs0 sp sn ck0 q0 qb0 vdd 0 slicer
Xs1 sp sn ck1 q1 qb1 vdd 0 slicer
Xs2 sp sn ck2 q2 qb2 vdd 0 slicer
Xs3 sp sn ck3 q3 qb3 vdd 0 slicer
Xs4 sp sn ck4 q4 qb4 vdd 0 slicer
Xs5 sp sn ck5 q5 qb5 vdd 0 slicer
Xs6 sp sn ck6 q6 qb6 vdd 0 slicer
Xs7 sp sn ck7 q7 qb7 vdd 0 slicer
Cl0 ck0 0 13f
Cl1 ck1 0 13f
Cl2 ck2 0 13f
Cl3 ck3 0 13f
Cl4 ck4 0 13f
Cl5 ck5 0 13f
Cl6 ck6 0 13f
Cl7 ck7 0 13f

*------ divider ---------------------------------------------------------------
* on crossing 0, estimated loads
Xd ck0 dck2 dck4 vddd 0 div4
Cd2 dck2 0 40f
Cd4 dck4 0 20f

* kick, stage 0's outputs 0.4 V apart
.ic v(ckp0)={vdd} v(ckn0)={vdd-0.4}

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 5p 22n 0 5p
let half = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
* ring crossing k rises in vr_k
let vr0 = v(ckp0) - v(ckn0)
let vr1 = v(ckp1) - v(ckn1)
let vr2 = v(ckp2) - v(ckn2)
let vr3 = v(ckp3) - v(ckn3)
let vr4 = -vr0
let vr5 = -vr1
let vr6 = -vr2
let vr7 = -vr3
* period, 4 periods after 12 ns
let ta = -1
let tb = -1
meas tran ta when vr0=0 rise=1 td=12n
meas tran tb when vr0=0 rise=5 td=12n
let per = (tb - ta)/4
let tk = vector(8)*0
let rk = vector(8)*0
let trk = vector(8)*0
let nok = 0
foreach j 0 1 2 3
  let t0j = ta + $j*per
  foreach k 0 1 2 3 4 5 6 7
    * ck_k's first rising edge after t0j + k*T/8 - T/4
    let tsk = t0j + $k*per/8 - per/4
    let tsr = t0j + $k*per/8 - per/16
    let tc = -1
    let t2 = -1
    let t8 = -1
    let cr = -1
    meas tran tc when v(ck{$k})=half rise=1 td=tsk
    meas tran t2 when v(ck{$k})=v20 rise=1 td=tsk
    meas tran t8 when v(ck{$k})=v80 rise=1 td=tsk
    meas tran cr when vr{$k}=0 rise=1 td=tsr
    if (tc gt tsk) and (t8 gt t2) and (cr gt tsr)
      let nok = nok + 1
    end
    let tk[$k] = tk[$k] + (tc - t0j - $k*per/8)/4
    let rk[$k] = rk[$k] + (cr - t0j - $k*per/8)/4
    let trk[$k] = trk[$k] + (t8 - t2)/4
  end
end
let ek = (tk - mean(tk))*1e12
let erk = (rk - mean(rk))*1e12
let emax = vecmax(abs(ek))
let ermax = vecmax(abs(erk))
let eskew = vecmax(abs(ek - erk))
let trps = trk*1e12
let perps = per*1e12
let dlyps = (mean(tk) - mean(rk))*1e12
meas tran ik avg i(Vddk) from=ta to=tb
meas tran id avg i(Vddd) from=ta to=tb
let ikma = -ik*1e3
let idma = -id*1e3
if (nok eq 32) and (ta gt 0) and (tb gt ta)
  foreach k 0 1 2 3 4 5 6 7
    let x = ek[$k]
    echo "fig: edge_{$k}_ps = $&x"
  end
  echo "fig: edge_err_max_ps = $&emax"
  foreach k 0 1 2 3 4 5 6 7
    let x = trps[$k]
    echo "fig: edge_rise_{$k}_ps = $&x"
  end
  echo "fig: ring_edge_err_max_ps = $&ermax"
  echo "fig: clkbuf_skew_max_ps = $&eskew"
  echo "fig: clk_period_ps = $&perps"
  echo "fig: clk_dly_ps = $&dlyps"
  echo "fig: clkbufs_ma = $&ikma"
  echo "fig: div4_ma = $&idma"
else
  echo "clock_edges: $&nok of 32 edges found"
  echo "fig: edge_err_max_ps = 1e9"
end
.endc
.end
