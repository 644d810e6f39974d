* slicer: StrongARM latch with an NMOS input pair, then an SR latch.
* q = 1 when in_p > in_n at clk's rising edge; q/qb hold until the next
* rising edge. clk low precharges the latch (on/op high, son/sop low: the SR
* latch holds). Input common mode 1.0-1.5 V (the filter's summer hangs from
* vdd). No static current: the tail conducts only while clk is high.
* The SR latch is two NOR gates behind one inverter on each of on/op: on/op
* then see only two equal inverters, whatever q holds. (A NAND SR latch
* straight on on/op loaded the side that had to flip the held state more,
* which gave the slicer 2.1 mV of hysteresis; see the design notes.)
* Junctions: one finger ad=as=0.29*W, pd=ps=2*(W+0.29); with nf fingers the
* drain takes the inner strips and the source the outer ones.
* Cw* are estimated wire loads; they go when the block is drawn.
.subckt slicer in_p in_n clk q qb vdd vss
* tail: 8 um (4 x 2) at L min pulls tl down fast, so a 1.0 V input common
* mode still resolves 10 mV in < 400 ps at slow (4.5 um gave 420 ps).
* (Total W of 5-7 um at L 0.15 is a model bin that fails its parameter check.)
Xm0 tl clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* input pair: W*L = 2 um^2 each (A_vt 3.36 mV*um, x1.2 at L 0.25) puts about
* 4.5 mV of sigma(offset) here; 8 um also gives the gm for the integration
Xm1 dp in_p tl vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xm2 dn in_n tl vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* cross-coupled NMOS: L min for regeneration; their offset is divided by the
* input pair's gain during integration
Xm3 on op dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4 op on dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: restore the winning side to vdd
Xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge while clk is low: on/op (reset within 150 ps) and the pair's
* drains dp/dn, so no charge of the last decision is left
Xp1 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp2 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp4 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffers: son rises when in_p wins, sop when in_n wins; 1.5/0.75 um drives
* the NOR gates in ~70 ps at slow while loading on/op with ~3 fF each
Xi1p son on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xi1n son on vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xi2p sop op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xi2n sop op vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* SR latch: q = nor(sop, qb), qb = nor(son, q). PMOS stacks 3 um: q's rise
* (son -> qb falls -> q rises) is the slower path and drives the deser's input
* and the route (~5 fF)
Xa1 xa qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa2 q sop xa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa3 q sop vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xa4 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xb1 xb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb2 qb son xb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb3 qb son vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* estimated wire loads (go when the block is drawn)
Cwdp dp vss 0.5f
Cwdn dn vss 0.5f
Cwon on vss 1f
Cwop op vss 1f
Cwq q vss 2f
Cwqb qb vss 2f
Cwck clk vss 2f
.ends slicer
