* cml_stage: delay cell of the CDR ring (four in analog/ring.spice), and the
* cell that the filter's delay sections copy in everything that sets delay.
*
* Non-inverting: out_p follows in_p. NMOS pair steers the tail current into
* two PMOS triode loads whose gates sit on vbp; band capacitors hang on both
* outputs and are switched by band2..0.
*
* Operating point (schematic, tt; doc/blocks/ring.md has the corners):
*   tail     3 units on vbn = 3 x the ring's vbn diode current:
*            290 uA at band 0 / fine 0 ... 490 uA at band 7 / fine 255,
*            about 390 uA at lock (500 MHz); the ring's band decode and fine
*            DAC move vbn, not this cell
*   swing    I_tail x R_load = vdd/4 (0.45 V at 1.8 V), held by the ring's
*            replica loop through vbp; the ring swings ~0.55-0.6 Vppd
*            differential since its stages do not settle fully
*   load     pfet_01v8_lvt W 8 / L 0.35 in triode; vbp 0.40-0.70 V at tt
*            (gate overdrive 0.7-1.0 V against a source-drain of 0-0.45 V)
*   caps     per side: fixed MIM 10.4 x 10.4 um (223 fF) plus band caps,
*            each in when its band bit is 0 (band 0 = most C = lowest f):
*            band2 86 fF, band1 41 fF, band0 20.5 fF (band 0 adds 148 fF);
*            with the ring's band current this steps f by ~9.9 % a band
*   delay    250 ps a stage at lock (4 stages, 500 MHz)
* The input pair's inputs sit within 0.45 V of vdd, so the tail node sits a
* Vgs below them (~0.8-0.9 V) and the tail device has ample headroom.
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); m=N copies each
* carry their own.
* Cw* are estimated wire loads; they go when the block is drawn.
.subckt cml_stage in_p in_n out_p out_n vbn vbp band2 band1 band0 vdd vss
* input pair: 2 x W 5 at L min: gm*R ~3 at balance (the ring needs > 1.41,
* and a quick start from a kick) and steers the whole tail with ~0.3 V of
* input; its ~20 fF of gate load is small beside the MIM
Xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail: 3 copies of the ring's vbn diode (W 6 / L 0.5); L 0.5 for output
* resistance and matching, Vdsat ~0.25 V against ~0.85 V of headroom
Xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* loads: lvt PMOS in triode (overdrive 0.7-1.0 V against 0-0.45 V of
* source-drain), W 8 so that vbp stays above 0.3 V at the highest current
* and slow corner; vbp sets R = (vdd/4) / I_tail
Xlp out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xln out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fixed load capacitor, MIM 10.4 x 10.4 um = 223 fF per side: with R ~1.2
* kohm and ~150 fF of device, clkbuf and wire load it sets the 250 ps stage
* delay; MIM for linearity and low temperature drift
Xcfp out_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
Xcfn out_n vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
* band bits inverted locally: a switch is on (cap in) when its bit is 0
Xi2p b2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2n b2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p b1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1n b1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi0p b0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi0n b0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* band caps: MIM in series with an NMOS switch to vss; switch W so that
* Ron*C < 25 ps, and its drain junction (~2 fF) leaves < 5 % of C when off
Xc2p out_p s2p sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
Xc2n out_n s2n sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
Xs2p s2p b2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2n s2n b2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1p out_p s1p sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Xc1n out_n s1n sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Xs1p s1p b1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1n s1n b1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc0p out_p s0p sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
Xc0n out_n s0n sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
Xs0p s0p b0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs0n s0n b0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load per output (route to the next stage and two clkbufs)
Cwp out_p vss 10f
Cwn out_n vss 10f
.ends cml_stage
