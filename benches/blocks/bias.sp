bias bench
*==============================================================================
* bias.sp    bias outputs and start-up from a supply ramp
*==============================================================================
.include header.spice
.include cells.spice
.include params.spice

*------ supply and bias -------------------------------------------------------
* supply ramp
.param tramp=2u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Xb ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd 0 bias

*------ loads -----------------------------------------------------------------
* each output into a diode
Vt ib_term dt 0
Vi ib_inbuf di 0
Vf ib_ctf df 0
Vr ib_ring dr 0
Vk ib_clk dk 0
Xdt dt dt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdi di di 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdf df df 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ring reference diode, 16 nu
Xdr dr dr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the eight clkbufs' diodes
Xdk dk dk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 2n 8u uic
meas tran it avg i(Vt) from=7u to=8u
meas tran ii avg i(Vi) from=7u to=8u
meas tran if avg i(Vf) from=7u to=8u
meas tran ir avg i(Vr) from=7u to=8u
meas tran ik avg i(Vk) from=7u to=8u
meas tran idd avg i(Vdd) from=7u to=8u
meas tran vx avg v(xb.x) from=7u to=8u
* ib_ring past 15 uA
meas tran tst when i(Vr)=15u rise=1
* start, outputs within 25 %
let ok = (it gt 15u) and (it lt 25u) and (ii gt 15u) and (ii lt 25u) and (if gt 15u) and (if lt 25u) and (ir gt 15u) and (ir lt 25u) and (ik gt 120u) and (ik lt 200u)
let it_ua = it*1e6
let ii_ua = ii*1e6
let if_ua = if*1e6
let ir_ua = ir*1e6
let ik_ua = ik*1e6
let idd_ua = -idd*1e6
let tst_us = tst*1e6
echo "fig: bias_ib_term_ua = $&it_ua"
echo "fig: bias_ib_inbuf_ua = $&ii_ua"
echo "fig: bias_ib_ctf_ua = $&if_ua"
echo "fig: bias_ib_ring_ua = $&ir_ua"
echo "fig: bias_ib_clk_ua = $&ik_ua"
echo "fig: bias_supply_ua = $&idd_ua"
echo "fig: bias_vx = $&vx"
echo "fig: bias_start_time_us = $&tst_us"
echo "fig: bias_start = $&ok"
.endc
.end
