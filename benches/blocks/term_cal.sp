* term_cal bench
*==============================================================================
* term_cal.sp    calibrated code and resistance per code
*==============================================================================
.include header.spice
.param rext=400
.include params.spice
.include cells.spice

.param c=0
.param tcode=128n
.csparam tcode={tcode}

*------ termination and its surroundings --------------------------------------
Vdd vdd 0 {vdd}
* rext, pin and board capacitance
Rext rextp 0 {rext}
Cext rextp 0 2p
* 10 mV across the pads, DC runs only
Vd in_p in_n dc 0.01
* inbuf input, estimate
Cip out_p 0 40f
Cin out_n 0 40f
Xt in_p in_n out_p out_n rextp c4 c3 c2 c1 c0 calck calq cmf ib vdd 0 term
* bias, 20 uA with a shunt
Ib vdd ib 20u
Rib ib 0 100k
Vcm cmfs 0 0
Rcm cmfs cmf 1k

*------ calibration clock and code --------------------------------------------
* cal_clk, 64 ns period
.param ckdc=0
Vck cks 0 dc {ckdc*vdd} pulse(0 {vdd} 8n 200p 200p 31.8n 64n)
Rck cks calck 100
* The code counts up from first, one code per tcode, so that bit i next
* toggles where the count reaches a multiple of 2^i.
.param first=0
.param s4={first-32*floor(first/32)} h4={floor(s4/16)} d4={(h4*(32-s4)+(1-h4)*(16-s4))*tcode}
.param s3={first-16*floor(first/16)} h3={floor(s3/8)}  d3={(h3*(16-s3)+(1-h3)*(8-s3))*tcode}
.param s2={first-8*floor(first/8)}   h2={floor(s2/4)}  d2={(h2*(8-s2)+(1-h2)*(4-s2))*tcode}
.param s1={first-4*floor(first/4)}   h1={floor(s1/2)}  d1={(h1*(4-s1)+(1-h1)*(2-s1))*tcode}
.param s0={first-2*floor(first/2)}   h0={s0}           d0={(h0*(2-s0)+(1-h0)*(1-s0))*tcode}
V4 c4s 0 dc {vdd*(floor(c/16)-2*floor(c/32))} pulse({vdd*h4} {vdd*(1-h4)} {d4} 200p 200p {16*tcode-200p} {32*tcode})
V3 c3s 0 dc {vdd*(floor(c/8)-2*floor(c/16))}  pulse({vdd*h3} {vdd*(1-h3)} {d3} 200p 200p {8*tcode-200p} {16*tcode})
V2 c2s 0 dc {vdd*(floor(c/4)-2*floor(c/8))}   pulse({vdd*h2} {vdd*(1-h2)} {d2} 200p 200p {4*tcode-200p} {8*tcode})
V1 c1s 0 dc {vdd*(floor(c/2)-2*floor(c/4))}   pulse({vdd*h1} {vdd*(1-h1)} {d1} 200p 200p {2*tcode-200p} {4*tcode})
V0 c0s 0 dc {vdd*(c-2*floor(c/2))}            pulse({vdd*h0} {vdd*(1-h0)} {d0} 200p 200p {tcode-200p} {2*tcode})
R4 c4s c4 1k
R3 c3s c3 1k
R2 c2s c2 1k
R1 c1s c1 1k
R0 c0s c0 1k
* the logic's input pin
Cq calq 0 5f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
let dvs = vector(32)*0
let qs = vector(32)*0

* DC runs, replica less rext
alterparam ckdc = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam c = $k
  reset
  op
  let dvs[$k] = v(xt.vt) - v(rextp)
  let dvm = dvs[$k] * 1000
  echo "fig: cal_dv_mv_$k = $&dvm"
end
alterparam ckdc = 0

* window of eight codes around the DC balance
let kdc = -1
let k = 0
while k < 32
  if dvs[k] > 0
    let kdc = k
  end
  let k = k + 1
end
let kf = kdc - 3
if kf < 0
  let kf = 0
end
if kf > 24
  let kf = 24
end
let nw = 8
echo "fig: cal_first = $&kf"
echo "fig: cal_count = $&nw"

* comparator at its clock over the window
alterparam first = $&kf
reset
let tstop = nw * tcode
* Steps of 100 ps at most: the answers are read as logic levels, and the
* clock's and the code's edges are breakpoints.
tran 20p $&tstop 0 100p
let vs = v(vdd)[0]
let nmiss = 0
let nclash = 0
let k = 0
while k < 32
  let q = 0
  if dvs[k] > 0
    let q = 1
  end
  if (k >= kf) and (k < kf + nw)
    let tt = (k - kf + 1) * tcode - 16e-9
    let qv = -1
    meas tran qv find v(calq) at=$&tt
    let qt = 2
    if (qv > vs * 0.8)
      let qt = 1
    end
    if (qv < vs * 0.2) and (qv > -0.5)
      let qt = 0
    end
    if qt = 2
      let nmiss = nmiss + 1
    end
    if (qt ne q) and (abs(dvs[k]) > 0.01)
      let nclash = nclash + 1
    end
    let q = qt
  end
  let qs[k] = q
  echo "fig: cal_q_$&k = $&q"
  let k = k + 1
end
if nclash > 0
  echo "error: the comparator and the DC difference disagree at $&nclash codes over 10 mV"
end
* end code, highest with cal_q high
let tcod = -1
let k = 0
while k < 32
  if qs[k] = 1
    let tcod = k
  end
  let k = k + 1
end
echo "fig: term_code = $&tcod"
echo "fig: cal_q_undecided = $&nmiss"
* resistance per side, each code
set tcs = "$&tcod"
set rcal = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam c = $k
  reset
  op
  let r = 0.01 / (-i(vd)) / 2
  echo "fig: rterm_$k = $&r"
  if $k = $tcs
    set rcal = "$&r"
  end
end
let err = 100
if $tcs >= 0
  let err = ($rcal / 50 - 1) * 100
end
echo "fig: rterm_cal_err_pct = $&err"
.endc
.end
