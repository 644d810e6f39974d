* clkbuf: CML-to-CMOS converter for one ring crossing. Only ck's rising edge
* is used (one buffer per crossing, design review R7): ck rises when in_p
* crosses above in_n.
*   stage 1: NMOS pair on the ring's CML levels (high level near vdd) into
*            res_high_po loads: gain ~5, and its outputs xp/xn sit ~0.45 V
*            below vdd, where stage 2 has headroom; stage 2's offset is
*            divided by this gain. Its pair (W 4 / L 0.3) sets most of the
*            buffer's offset, i.e. of its edge's mismatch, against the ~12 fF
*            (differential, at the crossing) that it puts on the ring.
*   stage 2: symmetrical comparator: lvt NMOS pair into two PMOS diodes
*            (u, d); u's current is copied up into n2, d's down through an
*            NMOS mirror, so n2 swings rail to rail and passes mid rail when
*            the pair's currents are equal, i.e. at the input crossing.
*   two inverters: n2 -> nb -> ck, skewed for ck's rising edge and sized for
*            one slicer clk pin, one deser ph pin and the route (~30 fF).
* ibias sinks 20 uA into this block's own diode (the eight clkbufs share one
* ib_clk net fed 8 x 20 uA, eight such diodes in parallel). Tails: stage 1
* 8x the diode (160 uA), stage 2 12x (240 uA); ~0.59 mA a buffer in all at
* 500 MHz (tt).
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); fingered devices
* share their inner diffusions; m=N copies each carry their own.
* Cw* are estimated wire loads; they go when the block is drawn.
.subckt clkbuf in_p in_n ck ibias vdd vss
* bias diode: W 2 / L 1: long, so the tails' copies match to ~2.5 % (the
* buffer's delay moves 1.3 ps per % of current)
Xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 1 tail: 8x the diode = 160 uA; one W 16 / L 1 device in 4 fingers
Xmt1 t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* stage 1 pair: W 4 / L 0.3: sigma(Vt) ~3.8 mV a device (A_vt 3.4 mV um
* and the kit's short-channel factor), Vov ~0.15 V so it steers fully at
* +-200 mV; L 0.3 rather than more W keeps the Miller load on the ring low
Xm1 xn in_p t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2 xp in_n t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 1 loads: ~5.3 kohm, ~0.45 V at the balanced 80 uA, output common
* mode ~1.3 V; W 1 for matching (0.5 % a resistor); the bias current is V/R
* of the kit's poly, so I*R holds over the resistor corners
Xr1 vdd xn vss sky130_fd_pr__res_high_po w=1 l=19
Xr2 vdd xp vss sky130_fd_pr__res_high_po w=1 l=19
* stage 2 tail: 12x the diode = 240 uA; n2 slews on it
Xmt2 t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* stage 2 pair: lvt, so t2 sits ~0.5 V up on stage 1's ~1.3 V; W 4 / L 0.3
* (sigma(Vt) ~8 mV, divided by stage 1's gain)
Xm3 u xp t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm4 d xn t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diodes and their copies, standard Vt W 6 / L 0.35: the copies' ratio
* errors set how fast n2 slews in each buffer, i.e. its edge; the standard
* PMOS (A_vt 5.9 mV um against the lvt's 10.9) halved the delay spread of
* eight buffers in a mismatch sample. u and d sit ~0.25 V above t2 (stage
* 2's input is at ~1.3 V)
Xm5u u u vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm5d d d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-up: u's current 1:1 into n2 (240 uA once stage 2 has switched)
Xm6u n2 u vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-down: d's current 1:1, then through an NMOS mirror 1:1 into n2;
* W 2 / L 0.3 so its mismatch stays a few mV
Xm6d e d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm7 e e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm8 n2 e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter 1: NMOS 3 um against PMOS 1 um trips low, early on n2's
* rising edge, and pulls nb down hard
Xi1p nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n nb n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* inverter 2: PMOS 2 x 4 um pulls ck's ~30 fF up in ~35 ps (20-80 %); the
* NMOS only has to return ck low within the ~1 ns low half
Xi2p ck nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xi2n ck nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads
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
