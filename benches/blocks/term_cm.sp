* term_cm bench
*==============================================================================
* term_cm.sp    centre tap settling under cm_fast from power-up
*==============================================================================
.include header.spice
.include params.spice
.include cells.spice

*------ supplies, code and bias -----------------------------------------------
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
V4 c4 0 dc {vdd} pwl(0 0 1u {vdd})
V3 c3 0 0
V2 c2 0 0
V1 c1 0 0
V0 c0 0 0
Vck calck 0 0
Vcms cmfs 0 dc 0 pwl(0 0 1u {vdd} 32u {vdd} 32.001u 0)
Rcm cmfs cmf 1k
Ib vdd ib dc 20u pwl(0 0 1u 20u)
Rib ib 0 100k
Rext rextp 0 400


*------ board and receiver ----------------------------------------------------
* coupling caps, idle transmitter
Rtp tx_p 0 50
Rtn tx_n 0 50
Cbp tx_p pad_p 100n
Cbn tx_n pad_n 100n

Xpad pad_p pad_n in_p in_n vdd 0 rx_pad
Xt in_p in_n out_p out_n rextp c4 c3 c2 c1 c0 calck calq cmf ib vdd 0 term
Cip out_p 0 40f
Cin out_n 0 40f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
op
let vfin = (v(pad_p) + v(pad_n)) / 2
let vct = v(xt.ct)
echo "fig: ct_final_v = $&vfin"
echo "dev: ct_op_v = $&vct"
set vf = "$&vfin"
tran 5n 50u 0 20n uic
let vcm = (v(pad_p) + v(pad_n)) / 2
let err = abs(vcm - $vf) - 0.01
let ts = -1
meas tran ts when err=0 cross=LAST
* a common mode that leaves the band and stays out has not settled
let eend = err[length(err) - 1]
if eend > 0
  let ts = 50e-6
end
let tsu = ts * 1e6
echo "fig: ct_settle_us = $&tsu"
let ipk = vecmax(-i(vdd)) * 1e3
echo "fig: cm_fast_ma_peak = $&ipk"
let v31 = 0
meas tran v31 find vcm at=31.9u
echo "dev: vcm_31p9us = $&v31"
.endc
.end
