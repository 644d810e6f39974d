* bias: the lane's current reference, I = V/R.
*   V   = vdd/4 from four equal res_high_po units (0.45 V at 1.8 V);
*   R   = 22.5 kohm of res_high_po in series with res_xhigh_po, in the ratio
*         that cancels the body temperature coefficients the kit declares
*         (+0.51e-3/K and -2.47e-3/K: xhigh = 0.21 x high), so the current
*         moves with the kit's resistor corner but not with temperature
*         (ngspice does not apply xhigh_po's coefficient: in simulation the
*         current falls 0.045 %/K, see doc/blocks/ring.md);
*   loop: a PMOS-input OTA holds node x at V by driving the gate vpb of the
*         PMOS pass device, whose copies source the outputs.
* Because V is a fraction of vdd and the ring's swing reference is too, the
* ring's frequency goes as 1/(R*C) with vdd cancelled (design review R5).
* Outputs (PMOS, L 2, into each block's diode-connected NMOS):
*   ib_term, ib_inbuf, ib_ctf, ib_ring 20 uA each; ib_clk 160 uA.
* Start-up: the OTA's tail is fed by its own resistor, not by the loop, so no
* zero-current state exists: at power-up x sits below V and the OTA pulls
* vpb down until the pass device carries V/R.
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); m=N copies each
* carry their own.
* Cw* are estimated wire loads; they go when the block is drawn.
.subckt bias ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd vss

*** V = vdd/4: four equal units, 4 x 27 kohm, 17 uA
Xrv1 vdd rv1 vss sky130_fd_pr__res_high_po w=0.35 l=26
Xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.35 l=26
Xrv3 rv2 vref vss sky130_fd_pr__res_high_po w=0.35 l=26
Xrv4 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=26
* filter on V: keeps supply ripple out of every tail current
Xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

*** R: res_high_po 18.7 kohm (heads 0.7) + res_xhigh_po 3.85 kohm (heads
*** 0.14); the xhigh body is 0.21 of the high body, so their temperature
*** coefficients cancel to first order. xhigh W 1.41 keeps its body long.
Xrh x rh vss sky130_fd_pr__res_high_po w=0.35 l=17.75
Xrx rh vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.57

*** OTA bias: PMOS diode fed by its own xhigh_po resistor, ~8 uA
Xpb pbo pbo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrb pbo vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=17

*** OTA: PMOS pair (inputs near 0.45 V), NMOS mirror load; out = vpb
*** vpb falls when x < vref (x on the mirror-diode side)
Xot ot pbo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo1 oa x ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xo2 vpb vref ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn1 oa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 vpb oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vpb's compensation: dominant pole of the loop, to vdd (sets Vsg)
Xcp vpb vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

*** pass device and output copies: one unit = pfet W 4 / L 2, 20 uA;
*** L 2 keeps the copies within ~2 % for drains between 0.5 and 1.4 V
Xpp x vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpt ib_term vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpi ib_inbuf vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpf ib_ctf vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpr ib_ring vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpk ib_clk vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads: the five routes out to the blocks
Cwt ib_term vss 20f
Cwi ib_inbuf vss 20f
Cwf ib_ctf vss 20f
Cwr ib_ring vss 20f
Cwk ib_clk vss 40f
.ends bias
