clkbuf bench
*==============================================================================
* clkbuf.sp    one clock buffer driven like a ring crossing
*==============================================================================
.include header.spice
.param vid_mv=400 fck=500e6
.include params.spice
.include cells.spice
.param tper={1/fck} tedge={100p/0.8}
.csparam tstop={0.2n+12*tper}
.csparam t0={0.2n+8*tper}
.csparam t1={0.2n+12*tper}

*------ supplies --------------------------------------------------------------
* clkbuf on its own supply
Vdd vdd 0 {vdd}
Vdc vddc 0 {vdd}
Vss vss 0 0

*------ ring crossing ---------------------------------------------------------
* vid/2 a side around vdd - 0.2 V
Vsp sp 0 pulse({vdd-0.2-vid_mv*0.25e-3} {vdd-0.2+vid_mv*0.25e-3} 0.2n {tedge} {tedge} {tper/2-tedge} {tper})
Vsn sn 0 pulse({vdd-0.2+vid_mv*0.25e-3} {vdd-0.2-vid_mv*0.25e-3} 0.2n {tedge} {tedge} {tper/2-tedge} {tper})
Rsp sp in_p 1k
Rsn sn in_n 1k
Cwrp in_p 0 6f
Cwrn in_n 0 6f

*------ bias ------------------------------------------------------------------
* seven diodes share ib_clk
Xb ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd vss bias
Xdt ib_term ib_term 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdi ib_inbuf ib_inbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdf ib_ctf ib_ctf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdr ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdk ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibp ib_clk ib 0

*------ buffer and its loads --------------------------------------------------
Xcb in_p in_n ck ib vddc vss clkbuf
* slicer, deser pin and route
Xs sl_p sl_n ck q qb vdd vss slicer
Vslp sl_p 0 1.21
Vsln sl_n 0 1.19
Cdes ck 0 5f
Cwck ck 0 8f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 1p $&tstop
let half = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let vid = v(in_p)-v(in_n)
* settled cycles 8 to 11
meas tran tx1 when vid=0 rise=9
meas tran tc1 when v(ck)=half rise=9
meas tran tf1 when v(ck)=half fall=9
meas tran tc2 when v(ck)=half rise=10
meas tran t20 when v(ck)=v20 rise=9
meas tran t80 when v(ck)=v80 rise=9
meas tran ia avg i(Vdc) from=t0 to=t1
meas tran ib avg i(Vibp) from=t0 to=t1
let ok = (tc1 gt tx1) and (tc2 gt tc1) and (tf1 gt tc1) and (t80 gt t20)
if ok
  let dly = (tc1-tx1)*1e12
  let tr = (t80-t20)*1e12
  let duty = (tf1-tc1)/(tc2-tc1)
  let ima = -ia*1e3
  echo "fig: clkbuf_dly_ps = $&dly"
  echo "fig: clkbuf_tr_ps = $&tr"
  echo "fig: clkbuf_duty = $&duty"
  let iua = ib*1e6
  echo "fig: clkbuf_ma = $&ima"
  echo "fig: clkbuf_ib_ua = $&iua"
else
  echo "fig: clkbuf_ok = 0"
end
.endc
.end
