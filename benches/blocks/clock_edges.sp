* clock edges (design review R7): the ring, eight clkbufs, eight slicers and the divider
* The real ring (band, fine: params) on the real bias, as in the lane: each
* ckp/ckn pair drives two clkbufs (clkbuf k takes (ckp_k, ckn_k), clkbuf k+4
* takes (ckn_k, ckp_k)) over 6 fF of route each side (estimate); the eight
* clkbufs share ib_clk; each ck drives one real slicer clk pin, one deser ph
* pin (5 fF, estimate) and 8 fF of route (estimate); clkbuf 0 also drives the
* div4, whose ck2 carries 40 fF (the deser's clock pins, estimate) and ck4
* 20 fF (route to the logic, estimate). vbn and vbp carry the filter's four
* delay sections as gate-load estimates (320 fF, 160 fF). The slicers sample
* a fixed +20 mV at 1.25 V. Control bits: DC levels through 1 kohm each (the
* lane drives them from sky130_fd_sc_hd__buf_2 cells). The ring starts from an
* .ic kick, as in the lane.
* Measured over 4 ring periods after 20 ns: t_k, the mean time of ck_k's
* rising edge at vdd/2 (k = 0..7), is compared with k*T/8 (T the ring's
* measured period; k*250 ps at 500 MHz); the common offset is removed.
* Figures: edge_k_ps (k = 0..7), edge_err_max_ps (largest absolute),
* edge_rise_k_ps (20-80 % at the slicer pin), ring_edge_err_max_ps (the same
* for the ring's own crossings) and clkbuf_skew_max_ps (the largest of the
* buffers' own shares, edge_k minus the ring's), for attribution; clk_period_ps (T),
* clk_dly_ps (ring crossing 0 to ck_0), clkbufs_ma (all eight, loads
* included), div4_ma.
.include header.spice
.include cells.spice
.param band=4 fine=128
.include params.spice
.include root/analog/ring.spice
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param f8={floor(fine/256)-2*floor(fine/512)}
+ f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)}
+ f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
+ f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
+ f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}

* supplies: one each for the clkbufs and the divider, so their currents read alone
Vdd vdd 0 {vdd}
Vddk vddk 0 {vdd}
Vddd vddd 0 {vdd}

* bias: the ring's and the clkbufs' outputs are used; the others into one diode each
Xb ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd 0 bias
Xdt ib_term ib_term 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdi ib_inbuf ib_inbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdf ib_ctf ib_ctf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control bits: level x vdd through 1 kohm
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

Xr ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring
* the filter's delay sections on vbn and vbp (estimate)
Cfbn vbn 0 320f
Cfbp vbp vdd 160f
* ring to clkbuf routes (estimate)
Cwr0p ckp0 0 6f
Cwr0n ckn0 0 6f
Cwr1p ckp1 0 6f
Cwr1n ckn1 0 6f
Cwr2p ckp2 0 6f
Cwr2n ckn2 0 6f
Cwr3p ckp3 0 6f
Cwr3n ckn3 0 6f

* eight clkbufs, one per crossing
Xk0 ckp0 ckn0 ck0 ib_clk vddk 0 clkbuf
Xk1 ckp1 ckn1 ck1 ib_clk vddk 0 clkbuf
Xk2 ckp2 ckn2 ck2 ib_clk vddk 0 clkbuf
Xk3 ckp3 ckn3 ck3 ib_clk vddk 0 clkbuf
Xk4 ckn0 ckp0 ck4 ib_clk vddk 0 clkbuf
Xk5 ckn1 ckp1 ck5 ib_clk vddk 0 clkbuf
Xk6 ckn2 ckp2 ck6 ib_clk vddk 0 clkbuf
Xk7 ckn3 ckp3 ck7 ib_clk vddk 0 clkbuf

* each ck: one slicer, one deser ph pin (estimate), route (estimate)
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

* divider on crossing 0
Xd ck0 dck2 dck4 vddd 0 div4
Cd2 dck2 0 40f
Cd4 dck4 0 20f

* kick: stage 0's outputs apart by 0.4 V at the operating point
.ic v(ckp0)={vdd} v(ckn0)={vdd-0.4}

.control
set num_threads=1
tran 2p 38n 0 2p
let half = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
* the ring's crossing k rises in vr_k (k = 4..7: the pair k-4 reversed)
let vr0 = v(ckp0) - v(ckn0)
let vr1 = v(ckp1) - v(ckn1)
let vr2 = v(ckp2) - v(ckn2)
let vr3 = v(ckp3) - v(ckn3)
let vr4 = -vr0
let vr5 = -vr1
let vr6 = -vr2
let vr7 = -vr3
* the ring's period over 4 periods after 20 ns, from crossing 0
let ta = -1
let tb = -1
meas tran ta when vr0=0 rise=1 td=20n
meas tran tb when vr0=0 rise=5 td=20n
let per = (tb - ta)/4
let tk = vector(8)*0
let rk = vector(8)*0
let trk = vector(8)*0
let nok = 0
foreach j 0 1 2 3
  let t0j = ta + $j*per
  foreach k 0 1 2 3 4 5 6 7
    * ck_k's first rising edge after t0j + k*T/8 - T/4 (its delay is < T/2)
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
