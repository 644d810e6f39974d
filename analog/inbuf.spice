*==============================================================================
* inbuf.spice    CML input buffer with a two-step gain preset
*==============================================================================
.subckt inbuf in_p in_n out_p out_n gsel ibias vdd vss

*------ reference -------------------------------------------------------------
* 20 uA into a diode, L 0.5 for mirror accuracy
XMref    ibias ibias vss vss   sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------ split tails -----------------------------------------------------------
* 40 copies a side, 0.8 mA
XMtp     sp ibias vss vss      sky130_fd_pr__nfet_01v8      w=2 l=0.5 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn     sn ibias vss vss      sky130_fd_pr__nfet_01v8      w=2 l=0.5 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------ input pair ------------------------------------------------------------
* lvt, so the sources sit near 0.42 V at 1.2 V input common mode and the
* tails keep their headroom. Four single-finger W 5 devices give gm near
* 7 mS, since the kit's lvt bins do not ratio by finger.
XMinp    out_n in_p sp vss     sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMinn    out_p in_n sn vss     sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

*------ degeneration ----------------------------------------------------------
* fixed leg, 2 x 815 ohm between the sources, gain 0.5 with gsel 1
XRsa1    sp ma vss             sky130_fd_pr__res_high_po    w=2 l=2.67
XRsa2    sn ma vss             sky130_fd_pr__res_high_po    w=2 l=2.67
* switched leg, 2 x 604 ohm in parallel, gain 1 with gsel 0
XRsb1    sp mb1 vss            sky130_fd_pr__res_high_po    w=2 l=2.8 m=2 mult=2
XRsb2    sn mb2 vss            sky130_fd_pr__res_high_po    w=2 l=2.8 m=2 mult=2
* the switch sits at the leg's midpoint, where the differential signal is
* nil, and W 20 keeps it near 20 ohm against the 1.2 kohm leg
XMsw     mb1 gselb mb2 vss     sky130_fd_pr__nfet_01v8      w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

*------ gain select inverter --------------------------------------------------
XMip     gselb gsel vdd vdd    sky130_fd_pr__pfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin     gselb gsel vss vss    sky130_fd_pr__nfet_01v8      w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

*------ loads -----------------------------------------------------------------
* 556 ohm a side, one wide res_high_po
XRlp     vdd out_p vss         sky130_fd_pr__res_high_po    w=5.73 l=8.5
XRln     vdd out_n vss         sky130_fd_pr__res_high_po    w=5.73 l=8.5
* Bleeds carry about 0.4 mA of each side's 0.8 mA, which sets the output
* common mode for the filter at 1.54 V.
* bleed diode W 8 / L 0.5, low Vdsat
XMbr     pbl ibias vss vss     sky130_fd_pr__nfet_01v8      w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd     pbl pbl vdd vdd       sky130_fd_pr__pfet_01v8      w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbp     out_p pbl vdd vdd     sky130_fd_pr__pfet_01v8      w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbn     out_n pbl vdd vdd     sky130_fd_pr__pfet_01v8      w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

*------ edge shaping ----------------------------------------------------------
* 16 fF MIM a side puts the output pole near 3.5 GHz, so section 1 gets
* an RC-shaped edge like every other section
XCop     out_p vss             sky130_fd_pr__cap_mim_m3_1   w=2.8 l=2.8
XCon     out_n vss             sky130_fd_pr__cap_mim_m3_1   w=2.8 l=2.8

*------ wire loads (estimates) ------------------------------------------------
Cwop     out_p vss             10f
Cwon     out_n vss             10f
Cwsp     sp vss                5f
Cwsn     sn vss                5f
.ends inbuf
