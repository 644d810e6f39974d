*==============================================================================
* ring.spice    four-stage CML ring of the CDR, with its biasing
*==============================================================================
.subckt ring ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias vdd vss
* unit devices nu and pu, W 1 / L 4

*------ stages ----------------------------------------------------------------
* stage 0 takes the wrap inversion
Xs0   ckn3 ckp3 ckp0 ckn0  vbn vbp band2 band1 band0 vdd vss  cml_stage
Xs1   ckp0 ckn0 ckp1 ckn1  vbn vbp band2 band1 band0 vdd vss  cml_stage
Xs2   ckp1 ckn1 ckp2 ckn2  vbn vbp band2 band1 band0 vdd vss  cml_stage
Xs3   ckp2 ckn2 ckp3 ckn3  vbn vbp band2 band1 band0 vdd vss  cml_stage

*------ reference -------------------------------------------------------------
* ibias into 16 nu
Xmr   ibias ibias vss vss        sky130_fd_pr__nfet_01v8  w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------ band decode -----------------------------------------------------------
* pc sinks 16 nu, plus 4, 2 and 1 nu on band2, band1 and band0
Xmb   pc ibias vss vss           sky130_fd_pr__nfet_01v8  w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmb2  nb2 ibias vss vss          sky130_fd_pr__nfet_01v8  w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb2  pc band2 nb2 vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmb1  nb1 ibias vss vss          sky130_fd_pr__nfet_01v8  w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb1  pc band1 nb1 vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmb0  nb0 ibias vss vss          sky130_fd_pr__nfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb0  pc band0 nb0 vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 19 pu, so that each pu copy carries I(pc)/19
Xppc  pc pc vdd vdd              sky130_fd_pr__pfet_01v8  w=1 l=4 m=19 mult=19 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------ main current ----------------------------------------------------------
* 128 pu less the DAC's standing 639 LSB
Xpm   vbn pc vdd vdd             sky130_fd_pr__pfet_01v8  w=1 l=4 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------ fine DAC --------------------------------------------------------------
* upper reference, one nu on nh sinks 16 LSB
Xpfr  nh pc vdd vdd              sky130_fd_pr__pfet_01v8  w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfr  nh nh vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower reference, one nu on nl sinks 1 LSB or I(pc)/247
Xplr  nl pc vdd vdd              sky130_fd_pr__pfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnlr  nl nl vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each bit steers between pull (from vbn) and dump (to vdd), whose
* cascodes hold both nodes alike, so a switched bit moves little charge.
Xcpl  vbn gpull pull vss         sky130_fd_pr__nfet_01v8  w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcdm  vdd gdump dump vss         sky130_fd_pr__nfet_01v8  w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 128 LSB standing on each side
Xnpl  pull nh vss vss            sky130_fd_pr__nfet_01v8  w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndm  dump nh vss vss            sky130_fd_pr__nfet_01v8  w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode amplifiers, each loaded by 2 pu
Xapl  gpull pull vss vss         sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xadm  gdump dump vss vss         sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlpl  gpull pc vdd vdd           sky130_fd_pr__pfet_01v8  w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldm  gdump pc vdd vdd           sky130_fd_pr__pfet_01v8  w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks
Xnf8  h8 nh vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf7  h7 nh vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf6  h6 nh vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf5  h5 nh vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf4  h4 nh vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf3  l3 nl vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf2  l2 nl vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf1  l1 nl vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf0  l0 nl vss vss              sky130_fd_pr__nfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pairs, pull side twice as wide
Xsf8  pull fine8_bar h8 vss      sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdf8  dump fine8_pos h8 vss      sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf7  pull fine7_bar h7 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf7  dump fine7_pos h7 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf6  pull fine6_bar h6 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf6  dump fine6_pos h6 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf5  pull fine5_bar h5 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf5  dump fine5_pos h5 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf4  pull fine4_bar h4 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf4  dump fine4_pos h4 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf3  pull fine3_bar l3 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf3  dump fine3_pos l3 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf2  pull fine2_bar l2 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf2  dump fine2_pos l2 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf1  pull fine1_bar l1 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf1  dump fine1_pos l1 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf0  pull fine0_bar l0 vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf0  dump fine0_pos l0 vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Charge dummies on pull, driven the other way. W 0.58 against the
* switch's 0.84, since a full-size dummy overshoots.
Xqf8  pull fine8_pos pull vss    sky130_fd_pr__nfet_01v8  w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
Xqf7  pull fine7_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xqf6  pull fine6_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xqf5  pull fine5_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xqf4  pull fine4_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xqf3  pull fine3_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xqf2  pull fine2_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xqf1  pull fine1_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xqf0  pull fine0_pos pull vss    sky130_fd_pr__nfet_01v8  w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74

* bit drivers
Xi8p  fine8_bar fine8 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi8n  fine8_bar fine8 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj8p  fine8_pos fine8_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj8n  fine8_pos fine8_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi7p  fine7_bar fine7 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi7n  fine7_bar fine7 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj7p  fine7_pos fine7_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj7n  fine7_pos fine7_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi6p  fine6_bar fine6 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi6n  fine6_bar fine6 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj6p  fine6_pos fine6_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj6n  fine6_pos fine6_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi5p  fine5_bar fine5 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi5n  fine5_bar fine5 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj5p  fine5_pos fine5_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj5n  fine5_pos fine5_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi4p  fine4_bar fine4 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi4n  fine4_bar fine4 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj4p  fine4_pos fine4_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj4n  fine4_pos fine4_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi3p  fine3_bar fine3 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi3n  fine3_bar fine3 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj3p  fine3_pos fine3_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj3n  fine3_pos fine3_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p  fine2_bar fine2 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2n  fine2_bar fine2 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj2p  fine2_pos fine2_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj2n  fine2_pos fine2_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p  fine1_bar fine1 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1n  fine1_bar fine1 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj1p  fine1_pos fine1_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj1n  fine1_pos fine1_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi0p  fine0_bar fine0 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi0n  fine0_bar fine0 vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj0p  fine0_pos fine0_bar vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xj0n  fine0_pos fine0_bar vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------ tail bias -------------------------------------------------------------
* vbn diode, one unit of the stage tail
Xnd   vbn vbn vss vss            sky130_fd_pr__nfet_01v8  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small, so that vbn follows a fine step within a nanosecond
Xcbn  vbn vss                    sky130_fd_pr__cap_mim_m3_1  w=10 l=10

*------ swing replica ---------------------------------------------------------
* a third of a stage, whole tail through one input held on
Xrt   rtail vbn vss vss          sky130_fd_pr__nfet_01v8  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xri   vrep vdd rtail vss         sky130_fd_pr__nfet_01v8  w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
Xrl   vrep vbp vdd vdd           sky130_fd_pr__pfet_01v8_lvt  w=2.67 l=0.35 ad=0.7743 as=0.7743 pd=5.92 ps=5.92

* swing reference vdd - vdd/4
Xrd1  vdd vswr vss               sky130_fd_pr__res_high_po  w=0.35 l=25
Xrd2  vswr rd2 vss               sky130_fd_pr__res_high_po  w=0.35 l=25
Xrd3  rd2 rd3 vss                sky130_fd_pr__res_high_po  w=0.35 l=25
Xrd4  rd3 vss vss                sky130_fd_pr__res_high_po  w=0.35 l=25

*------ replica amplifier -----------------------------------------------------
* Symmetrical OTA on vbp, with eight tail units and short mirrors so that
* the swing loop follows a fine step within a word without ringing.
Xot   otail ibias vss vss        sky130_fd_pr__nfet_01v8  w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoa   da vswr otail vss          sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xob   db vrep otail vss          sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpa   da da vdd vdd              sky130_fd_pr__pfet_01v8  w=2 l=0.25 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb   db db vdd vdd              sky130_fd_pr__pfet_01v8  w=2 l=0.25 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpc2  dc da vdd vdd              sky130_fd_pr__pfet_01v8  w=2 l=0.25 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnc   dc dc vss vss              sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnd2  vbp dc vss vss             sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd   vbp db vdd vdd             sky130_fd_pr__pfet_01v8  w=2 l=0.25 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the loads' gates against the ring's ripple
Xcbp  vbp vdd                    sky130_fd_pr__cap_mim_m3_1  w=10 l=10

*------ wire loads (estimates) ------------------------------------------------
* vbn and vbp routes to the filter, the replica node
Cwbn  vbn vss  30f
Cwbp  vbp vss  30f
Cwr   vrep vss 5f
* each stage output to its two clkbufs, about 60 um
Cwr0p ckp0 vss 6f
Cwr0n ckn0 vss 6f
Cwr1p ckp1 vss 6f
Cwr1n ckn1 vss 6f
Cwr2p ckp2 vss 6f
Cwr2n ckn2 vss 6f
Cwr3p ckp3 vss 6f
Cwr3n ckn3 vss 6f
.ends ring
