* ring: four-stage differential CML ring oscillator of the CDR, 500 MHz at
* lock (250 ps a stage). A level above analog/cml_stage.spice: decks include
* this file; the leaf cml_stage comes from the cells netlist.
*
* Stage i drives ckp_i/ckn_i; stage 0 takes (ckn3, ckp3): the wrap inversion.
* ckp_k rises at k*250 ps and ckn_k at (k+4)*250 ps.
*
* Frequency: f ~ I_tail / (V_swing * C). The swing is vdd/4, held by the
* replica loop on vbp; the tail current is a copy of ibias, which the bias
* block makes as (vdd/4)/R. So f ~ 1/(R*C) of the kit (design review R5).
*   ibias 20 uA -> band decode: 20 uA x (1 + 0.25 band2 + 0.125 band1
*                 + 0.0625 band0) into the PMOS diode pc
*   pc -> 4.875x into the vbn diode (97.5 uA at band 0) plus the fine
*         DAC, 8 bits binary, LSB = 1/1248 of the vbn current (full scale
*         20.4 % of current, ~15.5 % of frequency, LSB ~610 ppm)
*   vbn -> each stage's tail = 3 x the vbn diode current
* Bands: cml_stage switches its band caps (most C at band 0); the decode here
* adds current on the same bits; the two together step the frequency nearly
* geometrically (~9.9 % a band; f goes as about I^0.8 at a held swing).
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); m=N copies each
* carry their own.
* Cw* are estimated wire loads; they go when the block is drawn.
.subckt ring ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias vdd vss

*** the four stages
Xs0 ckn3 ckp3 ckp0 ckn0 vbn vbp band2 band1 band0 vdd vss cml_stage
Xs1 ckp0 ckn0 ckp1 ckn1 vbn vbp band2 band1 band0 vdd vss cml_stage
Xs2 ckp1 ckn1 ckp2 ckn2 vbn vbp band2 band1 band0 vdd vss cml_stage
Xs3 ckp2 ckn2 ckp3 ckn3 vbn vbp band2 band1 band0 vdd vss cml_stage

*** Current units: every copy below is a whole number of identical units,
*** so the ratios hold without narrow-width or length effects:
***   nu = nfet W 1 / L 4, pu = pfet W 1 / L 4 (Vov ~0.2-0.4 V at 1.25 uA).

*** reference: ibias sinks 20 uA into 16 nu (1.25 uA a unit)
Xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** band decode: base 16 nu plus band2 4 nu (+25 %), band1 2 nu (+12.5 %),
*** band0 1 nu (+6.25 %), all sunk from the PMOS diode pc; with the band
*** caps in cml_stage this gives ~9.9 % a band
Xmb pc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmb2 nb2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb2 pc band2 nb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmb1 nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb1 pc band1 nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmb0 nb0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb0 pc band0 nb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pc: 16 pu (20-27.5 uA)
Xppc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** main current: 78 pu = 4.875 x I(pc) into the vbn diode (97.5 uA at band 0)
Xpm vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=78 mult=78 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** fine DAC, 8 bits binary, LSB = I(pc)/256 = 1/1248 of the vbn current
*** (0.8 per mille of current, ~0.6 per mille of frequency; full scale 20.4 %
*** of current, ~15.5 % of frequency). NMOS sinks with their switches at the
*** bottom (full gate drive at any corner) pull from the PMOS diode ph,
*** which copies the sum 1:1 into the vbn diode.
* upper nibble: 16 pu (= I(pc)) into 16 nu, so one nu sinks h = I(pc)/16
Xpfr nh pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfr nh nh vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ninth bit (fine8): 16 nu of h, 256 LSB
Xnf8 h8 nh vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf8 ph fine8 h8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnf7 h7 nh vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf7 ph fine7 h7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf6 h6 nh vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf6 ph fine6 h6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf5 h5 nh vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf5 ph fine5 h5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf4 h4 nh vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf4 ph fine4 h4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lower nibble: one pu (h) into 16 nu, so one nu sinks h/16 = 1 LSB
Xplr nl pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnlr nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf3 l3 nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf3 ph fine3 l3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf2 l2 nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf2 ph fine2 l2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf1 l1 nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf1 ph fine1 l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf0 l0 nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf0 ph fine0 l0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ph: small diode and copy (W 4 / L 1), so ph settles in ~1 ns at mid code
Xpph ph ph vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpph2 vbn ph vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** vbn diode: one unit of the stage tail (W 6 / L 0.5); decoupled to vss
Xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

*** replica half-stage at 1/3 scale: the whole tail (one unit) through one
*** input device held on and one load on vbp; vrep = vdd - I*R
Xrt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xri vrep vdd rtail vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
Xrl vrep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.35 ad=0.7743 as=0.7743 pd=5.92 ps=5.92

*** swing reference: vdd - vdd/4 from four equal res_high_po units (ratio
*** set by matching, heads included); 4 x 26 kohm, 17 uA
Xrd1 vdd vswr vss sky130_fd_pr__res_high_po w=0.35 l=25
Xrd2 vswr rd2 vss sky130_fd_pr__res_high_po w=0.35 l=25
Xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=25
Xrd4 rd3 vss vss sky130_fd_pr__res_high_po w=0.35 l=25

*** replica OTA (symmetrical, one high-impedance node = vbp, whose large
*** gate load is the dominant pole): vrep high -> vbp up -> loads weaker
Xot otail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoa da vswr otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xob db vrep otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpa da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb db db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpc2 dc da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnc dc dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnd2 vbp dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd vbp db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbp decoupled to vdd: holds the loads' Vsg against the ring's 1 GHz ripple
Xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads: vbn and vbp routes to the filter, the replica node
Cwbn vbn vss 30f
Cwbp vbp vss 30f
Cwr vrep vss 5f
* routes from each stage output to its two clkbufs, about 60 um each; they
* are part of the ring's load, so the ring bench and the lane share them
Cwr0p ckp0 vss 6f
Cwr0n ckn0 vss 6f
Cwr1p ckp1 vss 6f
Cwr1n ckn1 vss 6f
Cwr2p ckp2 vss 6f
Cwr2n ckn2 vss 6f
Cwr3p ckp3 vss 6f
Cwr3n ckn3 vss 6f
.ends ring
