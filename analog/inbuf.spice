* inbuf: CML input buffer of hemmer-tap, between the termination's MIM coupling
* (inputs biased at 1.2 V) and the transversal filter (ctf).
*   gsel = 0 (long channel): gain 0 dB;  gsel = 1 (short channel): gain -6 dB.
* NMOS pair with split tails and a resistor between the sources (degeneration),
* so the gain is a resistor ratio and stays linear at the largest input
* (0.7 Vppd long, 0.8 Vppd short). res_high_po loads with PMOS bleeds beside
* them: the output common mode (1.54 V) is what each filter section hands to
* the next, so section 1 is fed like the others (design review R6), while the
* pair's full-steering input stays far above the largest peak (R1).
* Output load: the ctf's section 1 and tap-0 gm cell.
* Schematic, tt (design deck, ctf load): 0.0 / -5.9 dB, -3 dB at 3.5 GHz,
* 0.07 dB under linear at a 0.35 V peak; 1.63 mA.
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); m=N copies each
* carry their own; the nf=4 switch has two drain and three source strips.
.subckt inbuf in_p in_n out_p out_n gsel ibias vdd vss

* reference: 20 uA from the bias block into a diode; L=0.5 for mirror accuracy
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* split tails: 40 copies of the reference device each = 0.8 mA a side;
* Vdsat near 0.15 V against 0.41 V of source voltage
XMtp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair: lvt so the sources sit near 0.42 V at 1.2 V input common mode,
* leaving the tails headroom; 4 x W 5 (single-finger lvt: the kit's lvt bins
* do not ratio by finger) gives gm near 7 mS
XMinp out_n in_p sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMinn out_p in_n sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration: gain = 2 R_L / (2/gm + 1.2 Rs), the 1.2 being the body effect
* of the sources at 0.41 V.  Rs = 2 x 815 = 1630 ohm between the sources sets
* gain 0.5 (gsel = 1).  With gsel = 0 the switched leg (2 x 604 ohm + switch)
* goes in parallel: Rs = 1630 || 1230 = 700 ohm, gain 1.  Each 604 ohm leg is
* two 1.2 kohm segments in parallel.
* The switch sits at the legs' midpoint, where the differential signal is nil.
XRsa1 sp ma vss sky130_fd_pr__res_high_po w=2 l=2.67
XRsa2 sn ma vss sky130_fd_pr__res_high_po w=2 l=2.67
XRsb1 sp mb1 vss sky130_fd_pr__res_high_po w=2 l=2.8 m=2 mult=2
XRsb2 sn mb2 vss sky130_fd_pr__res_high_po w=2 l=2.8 m=2 mult=2
* switch on (gselb high) for the long channel; 20 um keeps it near 20 ohm,
* small against the 1.2 kohm leg
XMsw mb1 gselb mb2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* gsel inverter (static control from a buf_2)
XMip gselb gsel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin gselb gsel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* loads: 556 ohm, one wide res_high_po a side (head included in the value),
* with a PMOS bleed beside each that carries ~0.3 mA of the 0.76 mA: the drop
* is ~0.26 V (output common mode 1.54 V), while the pair steers fully only at
* 2 x 0.76 mA x 556 / gain = 0.85 V, far beyond the largest 0.35 V peak (R1)
XRlp vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=8.5
XRln vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=8.5
* bleed: five reference copies (100 uA) into a PMOS diode (W 8 / L 0.5, low
* Vdsat so the bleeds stay saturated at 0.26 V of source-drain), four a side
XMbr pbl ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd pbl pbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbp out_p pbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbn out_n pbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* edge shaping: 16 fF MIM a side; with the filter's input the output pole is
* near 3.5 GHz (tt), so section 1 gets an RC-shaped edge like every other
* section (R6), and the bandwidth keeps margin over 2.5 GHz for the slow
* corner (res and cap high)
XCop out_p vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCon out_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* wire loads: estimates, which go when the block is drawn
Cwop out_p vss 10f
Cwon out_n vss 10f
Cwsp sp vss 5f
Cwsn sn vss 5f
.ends inbuf
