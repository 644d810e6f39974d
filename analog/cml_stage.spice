*==============================================================================
* cml_stage.spice    delay cell of the ring and the filter
*==============================================================================
.subckt cml_stage in_p in_n out_p out_n vbn vbp band2 band1 band0 vdd vss

*------ input pair and tail ---------------------------------------------------
* 2 x W 5 at L min, gm*R near 3 for a quick start
Xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* three vbn units, L 0.5 for matching
Xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

*------ loads -----------------------------------------------------------------
* lvt triode, W 8 keeps vbp above 0.3 V
Xlp out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xln out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

*------ capacitors ------------------------------------------------------------
* fixed MIM, sets the stage delay
Xcfp out_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
Xcfn out_n vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
* band bits inverted, cap in at 0
Xi2p b2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2n b2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p b1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1n b1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi0p b0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi0n b0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* band caps, switch Ron*C under 25 ps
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

*------ wire loads (estimates) ------------------------------------------------
Cwp out_p vss 10f
Cwn out_n vss 10f
.ends cml_stage
