* clkbuf bench: delay from the input crossing to ck's rising edge, duty, supply current
* One clkbuf driven like a ring crossing: two sources 180 degrees apart, each
* behind 1 kohm (a CML stage's PMOS load), 400 mVppd differential (param
* vid_mv) around vdd - 0.2 V, 500 MHz (param fck), 100 ps 10-90 % edges; each
* input carries 6 fF of ring-to-clkbuf route (estimate). ck drives one real
* slicer clk pin, one deser ph pin (estimate: 5 fF) and 8 fF of route (estimate).
* ibias: a bench current source with a 100 kohm shunt stands in for the bias;
* the source is raised by the shunt's share so the diode gets 20 uA.
* The clkbuf has its own supply (Vdc) so its current is measured alone.
* Figures: clkbuf_dly_ps (crossing to ck at vdd/2, rising), clkbuf_tr_ps (ck
* 20-80 %), clkbuf_duty, clkbuf_ma, clkbuf_ib_ua (the bias diode's current).
.include header.spice
.param vid_mv=400 fck=500e6
.include params.spice
.include cells.spice
.param tper={1/fck} tedge={100p/0.8}
.csparam tstop={0.2n+12*tper}
.csparam t0={0.2n+8*tper}
.csparam t1={0.2n+12*tper}

Vdd vdd 0 {vdd}
Vdc vddc 0 {vdd}
Vss vss 0 0
* ring crossing: per side vid/2 peak-to-peak around vdd - 0.2 V
Vsp sp 0 pulse({vdd-0.2-vid_mv*0.25e-3} {vdd-0.2+vid_mv*0.25e-3} 0.2n {tedge} {tedge} {tper/2-tedge} {tper})
Vsn sn 0 pulse({vdd-0.2+vid_mv*0.25e-3} {vdd-0.2-vid_mv*0.25e-3} 0.2n {tedge} {tedge} {tper/2-tedge} {tper})
Rsp sp in_p 1k
Rsn sn in_n 1k
Cwrp in_p 0 6f
Cwrn in_n 0 6f
* bias stand-in: 20 uA plus the 100 kohm shunt's share at the diode's ~0.87 V
Iib vdd ibx {20u+0.87/100k}
Rib ibx 0 100k
Vibp ibx ib 0
Xcb in_p in_n ck ib vddc vss clkbuf
* load: slicer clk pin (real), deser ph pin (5 fF estimate), route 8 fF (estimate)
Xs sl_p sl_n ck q qb vdd vss slicer
Vslp sl_p 0 1.21
Vsln sl_n 0 1.19
Cdes ck 0 5f
Cwck ck 0 8f

.control
set num_threads=1
tran 1p $&tstop
let half = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let vid = v(in_p)-v(in_n)
* measured over cycles 8..11 (settled)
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
