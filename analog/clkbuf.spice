*==============================================================================
* clkbuf.spice    CML to CMOS buffer for one ring crossing
*==============================================================================
.subckt clkbuf in_p in_n ck ibias vdd vss

*------ bias ------------------------------------------------------------------
* W 2 / L 1, long so that the tails match
Xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------ stage 1 ---------------------------------------------------------------
* tail, 8x the diode
Xmt1 t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* pair W 4 / L 0.3, L rather than W for a low Miller load on the ring
Xm1 xn in_p t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2 xp in_n t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads, W 1 for matching
Xr1 vdd xn vss sky130_fd_pr__res_high_po w=1 l=19
Xr2 vdd xp vss sky130_fd_pr__res_high_po w=1 l=19

*------ stage 2 ---------------------------------------------------------------
* tail, 12x the diode
Xmt2 t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* lvt pair, for headroom on stage 1's output
Xm3 u xp t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm4 d xn t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Standard-Vt PMOS diodes and copies, because their ratio errors set each
* buffer's edge and the standard device matches better than the lvt.
Xm5u u u vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm5d d d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-up, u copied 1:1
Xm6u n2 u vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-down, NMOS mirror W 2 / L 0.3 for matching
Xm6d e d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm7 e e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm8 n2 e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------ output inverters ------------------------------------------------------
* NMOS 3 um against PMOS 1 um, trips early
Xi1p nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n nb n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS 2 x 4 um for the rising edge
Xi2p ck nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xi2n ck nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------ wire loads (estimates) ------------------------------------------------
Cwxn xn vss 1f
Cwxp xp vss 1f
Cwt1 t1 vss 0.5f
Cwt2 t2 vss 0.5f
Cwu u vss 0.5f
Cwd d vss 0.5f
Cwe e vss 0.5f
Cwn2 n2 vss 0.5f
Cwnb nb vss 1f
.ends clkbuf
