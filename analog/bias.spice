*==============================================================================
* bias.spice    lane current reference with the ring's drift share
*==============================================================================
.subckt bias ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd vss

*------ reference voltage -----------------------------------------------------
* four 27 kohm units
Xrv1  vdd rv1 vss           sky130_fd_pr__res_high_po   w=0.35 l=26
Xrv2  rv1 rv2 vss           sky130_fd_pr__res_high_po   w=0.35 l=26
* third unit, 8.5 kohm high_po and 18.4 kohm xhigh_po
Xrv3  rv2 rv3 vss           sky130_fd_pr__res_high_po   w=0.35 l=7.53
Xrvx  rv3 vref vss          sky130_fd_pr__res_xhigh_po  w=1.41 l=12.42
Xrv4  vref vss vss          sky130_fd_pr__res_high_po   w=0.35 l=26
* ripple filter
Xcv   vref vss              sky130_fd_pr__cap_mim_m3_1  w=10 l=10
* The xhigh_po piece makes vref follow the reference resistor over
* temperature. It sits in the divider, since on the loop's node the
* operating point settled on a false branch of the kit's voltage fit.

*------ reference resistor ----------------------------------------------------
* high_po 22.5 kohm, 20 uA at vdd/4
* ngspice applies no temperature coefficient to the xhigh_po body, so in
* simulation V/R falls 0.045 %/K.
Xrh   x vss vss             sky130_fd_pr__res_high_po   w=0.35 l=21.61

*------ amplifier -------------------------------------------------------------
* Its tail has a resistor of its own, so it is biased before the loop starts.
Xpb   pbo pbo vdd vdd       sky130_fd_pr__pfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrb   pbo vss vss           sky130_fd_pr__res_xhigh_po  w=0.35 l=17
* PMOS pair, NMOS mirror
Xot   ot pbo vdd vdd        sky130_fd_pr__pfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo1   oa x ot vdd           sky130_fd_pr__pfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xo2   vpb vref ot vdd       sky130_fd_pr__pfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn1   oa oa vss vss         sky130_fd_pr__nfet_01v8  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2   vpb oa vss vss        sky130_fd_pr__nfet_01v8  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole of the loop
Xcp   vpb vdd               sky130_fd_pr__cap_mim_m3_1  w=25 l=25

*------ pass device and outputs -----------------------------------------------
* unit W 4 / L 2, copies within 2 %
Xpp   x vpb vdd vdd         sky130_fd_pr__pfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpt   ib_term vpb vdd vdd   sky130_fd_pr__pfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpi   ib_inbuf vpb vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpf   ib_ctf vpb vdd vdd    sky130_fd_pr__pfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpk   ib_clk vpb vdd vdd    sky130_fd_pr__pfet_01v8  w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ring share, 8.2 uA
Xpr   ib_ring vpb vdd vdd   sky130_fd_pr__pfet_01v8  w=1.66 l=2 ad=0.4814 as=0.4814 pd=3.9 ps=3.9

*------ ring drift share ------------------------------------------------------
* A share of ib_ring rises with temperature, so that the ring's frequency
* stays flat at a fixed code as its delay grows.
* weak-inversion pair on V/R
* eight times wider, on a resistor
Xqi   drift_gate vpb vdd vdd     sky130_fd_pr__pfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqa   drift_gate drift_gate vss vss   sky130_fd_pr__nfet_01v8  w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xqb   drift_mirror drift_gate drift_source vss  sky130_fd_pr__nfet_01v8  w=8 l=1 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 63 kohm of high_po for 1.35 uA at 27 C
Xqr   drift_source vss vss       sky130_fd_pr__res_high_po  w=0.35 l=68
* eight copies into ib_ring
Xqd   drift_mirror drift_mirror vdd vdd  sky130_fd_pr__pfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqo   ib_ring drift_mirror vdd vdd  sky130_fd_pr__pfet_01v8  w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------ wire loads (estimates) ------------------------------------------------
Cwt   ib_term vss  20f
Cwi   ib_inbuf vss 20f
Cwf   ib_ctf vss   20f
Cwr   ib_ring vss  20f
Cwk   ib_clk vss   40f
.ends bias
