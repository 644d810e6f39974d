* term_rl bench
*==============================================================================
* term_rl.sp    pad impedance, return loss and added capacitance
*==============================================================================
.include header.spice
.param code=16
.include params.spice
.include cells.spice

*------ supply, code and bias -------------------------------------------------
Vdd vdd 0 {vdd}
* code bits, static levels
V4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
V3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
V2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
V1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
V0 c0 0 {vdd*(code-2*floor(code/2))}
Vck calck 0 0
Vcm cmf 0 0
Ib vdd ib 20u
Rib ib 0 100k
Rext rextp 0 400


*------ receiver and reference ------------------------------------------------
* AC current into the pads
Iac pad_n pad_p dc 0 ac 1
Xpad pad_p pad_n in_p in_n vdd 0 rx_pad
Xt in_p in_n out_p out_n rextp c4 c3 c2 c1 c0 calck calq cmf ib vdd 0 term
Cip out_p 0 40f
Cin out_n 0 40f
* reference, rx_pad and load alone
Iacr rpad_n rpad_p dc 0 ac 1
Xpadr rpad_p rpad_n rin_p rin_n vdd 0 rx_pad
Crp rin_p 0 40f
Crn rin_n 0 40f
Rrp rin_p 0 1g
Rrn rin_n 0 1g

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
ac dec 50 10meg 1g
let zd = v(pad_p) - v(pad_n)
let zr = v(rpad_p) - v(rpad_n)
let gam = (zd - 100) / (zd + 100)
let rl = -db(gam)
let rlmin = vecmin(rl)
echo "fig: rl_min_db = $&rlmin"
let npt = length(frequency) - 1
let w = 2 * pi * frequency[npt]
let yd = 1 / zd[npt]
let yr = 1 / zr[npt]
let cterm = 2 * (imag(yd) - imag(yr)) / w * 1e15
echo "fig: term_pad_cap_ff = $&cterm"
let zdc = real(zd[0])
echo "fig: zdiff_dc_ohm = $&zdc"
set wr_singlescale
option numdgt=7
wrdata zin.txt zd
.endc
.end
