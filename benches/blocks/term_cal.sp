* term_cal: termination calibration on transistors.
* The replica and the StrongARM comparator inside term, against rext, with
* cal_clk at its real rate (word clock / 8 = 15.625 MHz, 64 ns) from a bench
* source with 200 ps edges behind 100 ohm, and the code stepped through all 32
* values, two cal_clk periods each, each bit from a bench source with 200 ps
* edges behind 1 kohm. cal_q is read 16 ns before each code change, i.e. after
* the second falling edge of cal_clk on that code.
* term_code: the highest code with cal_q = 1 (termination above target) when
* the code above it has cal_q = 0: the code the logic's binary search ends on.
* -1 when no code has cal_q = 1, 31 when all do (rext outside the trim range).
* A DC run per code then gives the termination's resistance per side.
* Figures: cal_q_CODE, term_code, rterm_CODE (ohm), rterm_cal_err_pct.

.include header.spice
.param rext=400
.include params.spice
.include cells.spice

.param c=0
.param tcode=128n
Vdd vdd 0 {vdd}
* rext: external reference resistor with its pin and board capacitance
Rext rextp 0 {rext}
Cext rextp 0 2p
* pads: open (the 100 nF board caps hold them at ct); 10 mV between them for
* the DC resistance run only
Vd in_p in_n dc 0.01
* the inbuf's input, estimated, until it exists
Cip out_p 0 40f
Cin out_n 0 40f
Xt in_p in_n out_p out_n rextp c4 c3 c2 c1 c0 calck calq cmf ib vdd 0 term
* bias stand-in: 20 uA with a 100 kohm shunt
Ib vdd ib 20u
Rib ib 0 100k
Vcm cmfs 0 0
Rcm cmfs cmf 1k
* cal_clk: rises at 8 ns, high 32 ns, 64 ns period
Vck cks 0 dc 0 pulse(0 {vdd} 8n 200p 200p 31.8n 64n)
Rck cks calck 100
* code bits: binary count, one code per tcode; dc values for the DC run
V4 c4s 0 dc {vdd*(floor(c/16)-2*floor(c/32))} pulse(0 {vdd} {16*tcode} 200p 200p {16*tcode-200p} {32*tcode})
V3 c3s 0 dc {vdd*(floor(c/8)-2*floor(c/16))} pulse(0 {vdd} {8*tcode} 200p 200p {8*tcode-200p} {16*tcode})
V2 c2s 0 dc {vdd*(floor(c/4)-2*floor(c/8))} pulse(0 {vdd} {4*tcode} 200p 200p {4*tcode-200p} {8*tcode})
V1 c1s 0 dc {vdd*(floor(c/2)-2*floor(c/4))} pulse(0 {vdd} {2*tcode} 200p 200p {2*tcode-200p} {4*tcode})
V0 c0s 0 dc {vdd*(c-2*floor(c/2))} pulse(0 {vdd} {tcode} 200p 200p {tcode-200p} {2*tcode})
R4 c4s c4 1k
R3 c3s c3 1k
R2 c2s c2 1k
R1 c1s c1 1k
R0 c0s c0 1k
* the logic's input pin
Cq calq 0 5f

.control
set num_threads=1
tran 20p 4096n 0 20p
let k = 0
let tc = 0
let qlast = -1
let tcod = -1
let nmiss = 0
let vs = v(vdd)[0]
while k < 32
  let tt = (k + 1) * 128e-9 - 16e-9
  let qv = -1
  meas tran qv find v(calq) at=$&tt
  if (qv > vs * 0.8)
    let q = 1
  else
    if (qv < vs * 0.2) and (qv > -0.5)
      let q = 0
    else
      let q = 2
      let nmiss = nmiss + 1
    end
  end
  echo "fig: cal_q_$&k = $&q"
  if (q = 1)
    let tcod = k
  end
  let k = k + 1
end
* the search's end code: highest code with cal_q = 1
echo "fig: term_code = $&tcod"
echo "fig: cal_q_undecided = $&nmiss"
* DC: resistance per side at each code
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
