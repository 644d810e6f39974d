* div4: divide-by-4 from clkbuf 0's CMOS clock, two TSPC divide-by-2 stages.
* ck2 toggles on rising edges of ck (250 MHz from 500 MHz); ck4 toggles on
* rising edges of ck2 (the 125 MHz word clock). No reset: each stage is a
* positive-edge TSPC flop whose output feeds its own input (q+ = not q), so
* any start state toggles from the first edge on.
* TSPC flop (nine transistors): stage A (p-stack, transparent while the clock
* is low) n1 = not D; stage B (precharged high while the clock is low,
* evaluates n2 = not n1 on the rising edge); stage C (n-stack, q = not n2
* while the clock is high, held on q's capacitance while low).
* Input: a small inverter pair, so ck loads clkbuf 0 with ~1.5 fF and not
* the flop's four clock gates. Outputs: inverter pairs sized for ck2's deser
* load (~40 fF estimate) and ck4's route to the logic (~20 fF estimate).
* Stage 2 is clocked by the ck2 net itself, so ck4 steps on ck2's edges.
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29).
* Cw* are estimated wire loads; they go when the block is drawn.
.subckt div4 ck ck2 ck4 vdd vss
* --- input buffer: minimum inverter, then one that drives the 4 clock gates
Xc1p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc1n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2p cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2n cki ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 1 flop, clock cki, D = q1 (divide by 2)
* A: p-stack; 1 um PMOS so n1 follows q1 within a quarter of 900 MHz's period
Xa1p xa1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2p a1 cki xa1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1n a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* B: precharge PMOS and n-stack evaluate
Xb1p b1 cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb1n b1 a1 xb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb2n xb1 cki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C: q1 = not b1 while cki is high
Xq1p q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xq1n q1 cki xq1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq2n xq1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- ck2 buffer: q1 is dynamic while cki is low, so it sees only a small gate
Xo1p o1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo1n o1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ck2 driver: 4 um / 2 um, ~40 ps edges into ~40 fF plus stage 2's clock gates
Xo2p ck2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo2n ck2 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- stage 2 flop, clock ck2, D = q2 (same sizes as stage 1)
Xd1p xa2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd2p a2 ck2 xa2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd1n a2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xe1p b2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe1n b2 a2 xb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2n xb2 ck2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr1p q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xr1n q2 ck2 xq2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr2n xq2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- ck4 buffer: ~20 fF to the logic
Xs1p s1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1n s1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs2p ck4 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2n ck4 s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads
Cwcki cki vss 1f
Cwq1 q1 vss 0.5f
Cwq2 q2 vss 0.5f
Cwck2 ck2 vss 3f
Cwck4 ck4 vss 2f
.ends div4
