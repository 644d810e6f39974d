* ctf: the 3-tap continuous-time transversal filter (+, -, +) of hemmer-tap.
*
*   in --[S1]-- s1 --[S2]-- s2 --[S3]-- s3 --[S4]-- s4
*    |                      |                       |
*  tap0 (+)               tap1 (-)                tap2 (+)    gm cells summed
*    +----------------------+-----------------------+--> out  into a res_high_po
*                                                             load pair (slicers)
* Delay sections S1-S4 copy the ring's cml_stage in everything that sets its
* delay: the lvt PMOS triode load (L 0.35) on vbp, the tail of three vbn units
* (W 6 / L 0.5), the input devices (2 x W 5 / L 0.15 a side) as the next
* stage's load, and the fixed and band MIM capacitors switched by band2..0
* through local inverters (a capacitor is in when its bit is 0). The MIM
* sizes are the ring cell's areas times one factor, so R*C tracks the ring.
* They differ in what R1 and R6 ask:
*  - the input pair is degenerated (a resistor between the sources, the
*    middle tail unit at its midpoint), gain close to 1 (section 1: 0.5), so
*    the sections carry data linearly at the largest input (R1);
*  - the load is W 6.5 instead of 8 (R 1.23 x the ring's at the same vbp):
*    the pair then steers 1.23 x the ring's swing, and its compression at the
*    largest input (0.35 V peak) cancels the triode load's expansion
*    (4 sections: +0.13 dB at 0.35 V, tt, schematic);
*  - the capacitors are 0.475 x the ring's area, set so two sections give
*    500 ps of 50 % step delay with the ring at 500 MHz (R6), centred over
*    the slow, typical and fast lock points; section 1 carries 1.4 x that: a
*    fast edge at the filter input makes a pair's 50 % delay shorter (1.68
*    tau) than after two sections (1.99 tau), and the larger section 1 (with
*    the inbuf's 3.5 GHz output pole) evens the pairs;
*  - section 1 has gain 0.5, so sections 2-4 carry half the input and their
*    triode loads stay linear (their delay then moves little with amplitude,
*    even at the fast corner where vbp is high); taps 1 and 2 make up the 2x.
* s1-s3 each drive the next section, s4 a dummy section input; the gm cells
* hang on s0, s2, s4 with their degenerated (bootstrapped) inputs.
*
* Taps: binary slices of a degenerated NMOS pair with split tails, so each
* slice is linear to the largest input and the tap gain is the number of
* slices on. The tail units are copies of the ibias diode (nfet 1 / 0.5,
* 10 uA each). Off slices steer their tail current straight into the summer
* (dump switches), so the output common mode does not move with the codes.
*   tap0 (+, 4 bits, LSB 2 x 50 uA) from in, gain 1.11 at code 15
*   tap1 (-, 5 bits, LSB 2 x 30 uA) from s2, gain 1.13 at code 31 (with S1-S2)
*   tap2 (+, 3 bits, LSB 2 x 40 uA) from s4, gain 0.44 at code 7 (with S1-S4)
* (final value of each tap's step response over the 0.7 V step at the inbuf
* input, ctf_step.sp, tt, schematic.)
* Summer: res_high_po loads from vdd plus PMOS bleed sources that carry about
* half of the taps' current, so the load resistors (the gain) can be larger
* while the output common mode sits near 1.20-1.21 V: the gm drains (inputs near
* 1.55-1.6 V) stay out of triode at the low side of the swing, and the bleeds
* stay saturated at the high side.
*
* Operating point (schematic, tt, ring at 500 MHz): sections 4 x 0.39 mA,
* taps 3.9 mA (constant), references 0.12 mA: about 5.6 mA.
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); m=N copies each
* carry their own.
* Cw* are estimated wire loads; they go when the block is drawn.
.subckt ctf in_p in_n out_p out_n vbn vbp band2 band1 band0 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0 ibias vdd vss

*** reference: 20 uA from the bias block into two units (nfet 1/0.5); every
*** tap tail below is m of the same unit, 10 uA each
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
*** bleed reference: ten units pull 100 uA through one PMOS bleed unit (diode)
XMpb0 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 mult=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

*** band bits inverted locally as in the ring cell: a band capacitor is in
*** when its bit is 0
XIb2p bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb2n bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIb1p bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb1n bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIb0p bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb0n bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** delay sections 1-4: section k takes s(k-1) (s0 = in) and drives sk
* section 1
* load: the ring cell's lvt PMOS (W 8 / L 0.35) on vbp, in triode
XL1p s1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
XL1n s1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
* input pair: the ring cell's devices (2 x W 5 / L 0.15 a side)
XM1p s1n in_p x1p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1n s1p in_n x1n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* degeneration: two equal halves between the sources, gain ~1 (R1)
* section 1 has gain 0.5 (larger degeneration): sections 2-4 carry half the
* input, so their triode loads stay linear and their delay does not move
* with amplitude; taps 1 and 2 have twice tap 0's gain per unit current
XR1p x1p x1m vss sky130_fd_pr__res_high_po w=2 l=10.5
XR1n x1n x1m vss sky130_fd_pr__res_high_po w=2 l=10.5
* tail: the ring cell's three vbn units (W 6 / L 0.5): one at each source and
* one at the midpoint of the degeneration, so the section carries exactly a
* ring stage's current into a ring stage's load
XT1p x1p vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1n x1n vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1m x1m vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* section 1 carries 1.4 x the others' capacitors (see the note at the top)
XC1fp s1p vss sky130_fd_pr__cap_mim_m3_1 w=8.481 l=8.481
XC1fn s1n vss sky130_fd_pr__cap_mim_m3_1 w=8.481 l=8.481
XC10p s1p c10p sky130_fd_pr__cap_mim_m3_1 w=2.487 l=2.487
XW10p c10p bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC10n s1n c10n sky130_fd_pr__cap_mim_m3_1 w=2.487 l=2.487
XW10n c10n bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11p s1p c11p sky130_fd_pr__cap_mim_m3_1 w=3.588 l=3.588
XW11p c11p bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC11n s1n c11n sky130_fd_pr__cap_mim_m3_1 w=3.588 l=3.588
XW11n c11n bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC12p s1p c12p sky130_fd_pr__cap_mim_m3_1 w=5.219 l=5.219
XW12p c12p bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC12n s1n c12n sky130_fd_pr__cap_mim_m3_1 w=5.219 l=5.219
XW12n c12n bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* section 2
XL2p s2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
XL2n s2n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
XM2p s2n s1p x2p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2n s2p s1n x2n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2p x2p x2m vss sky130_fd_pr__res_high_po w=2 l=3.2
XR2n x2n x2m vss sky130_fd_pr__res_high_po w=2 l=3.2
XT2p x2p vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2n x2n vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2m x2m vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2fp s2p vss sky130_fd_pr__cap_mim_m3_1 w=7.168 l=7.168
XC2fn s2n vss sky130_fd_pr__cap_mim_m3_1 w=7.168 l=7.168
XC20p s2p c20p sky130_fd_pr__cap_mim_m3_1 w=2.102 l=2.102
XW20p c20p bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC20n s2n c20n sky130_fd_pr__cap_mim_m3_1 w=2.102 l=2.102
XW20n c20n bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC21p s2p c21p sky130_fd_pr__cap_mim_m3_1 w=3.032 l=3.032
XW21p c21p bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC21n s2n c21n sky130_fd_pr__cap_mim_m3_1 w=3.032 l=3.032
XW21n c21n bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC22p s2p c22p sky130_fd_pr__cap_mim_m3_1 w=4.411 l=4.411
XW22p c22p bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC22n s2n c22n sky130_fd_pr__cap_mim_m3_1 w=4.411 l=4.411
XW22n c22n bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* section 3
XL3p s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
XL3n s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
XM3p s3n s2p x3p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3n s3p s2n x3n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3p x3p x3m vss sky130_fd_pr__res_high_po w=2 l=3.2
XR3n x3n x3m vss sky130_fd_pr__res_high_po w=2 l=3.2
XT3p x3p vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT3n x3n vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT3m x3m vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC3fp s3p vss sky130_fd_pr__cap_mim_m3_1 w=7.168 l=7.168
XC3fn s3n vss sky130_fd_pr__cap_mim_m3_1 w=7.168 l=7.168
XC30p s3p c30p sky130_fd_pr__cap_mim_m3_1 w=2.102 l=2.102
XW30p c30p bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC30n s3n c30n sky130_fd_pr__cap_mim_m3_1 w=2.102 l=2.102
XW30n c30n bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC31p s3p c31p sky130_fd_pr__cap_mim_m3_1 w=3.032 l=3.032
XW31p c31p bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC31n s3n c31n sky130_fd_pr__cap_mim_m3_1 w=3.032 l=3.032
XW31n c31n bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC32p s3p c32p sky130_fd_pr__cap_mim_m3_1 w=4.411 l=4.411
XW32p c32p bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC32n s3n c32n sky130_fd_pr__cap_mim_m3_1 w=4.411 l=4.411
XW32n c32n bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* section 4
XL4p s4p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
XL4n s4n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
XM4p s4n s3p x4p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4n s4p s3n x4n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XR4p x4p x4m vss sky130_fd_pr__res_high_po w=2 l=3.2
XR4n x4n x4m vss sky130_fd_pr__res_high_po w=2 l=3.2
XT4p x4p vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT4n x4n vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XT4m x4m vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC4fp s4p vss sky130_fd_pr__cap_mim_m3_1 w=7.168 l=7.168
XC4fn s4n vss sky130_fd_pr__cap_mim_m3_1 w=7.168 l=7.168
XC40p s4p c40p sky130_fd_pr__cap_mim_m3_1 w=2.102 l=2.102
XW40p c40p bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC40n s4n c40n sky130_fd_pr__cap_mim_m3_1 w=2.102 l=2.102
XW40n c40n bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC41p s4p c41p sky130_fd_pr__cap_mim_m3_1 w=3.032 l=3.032
XW41p c41p bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC41n s4n c41n sky130_fd_pr__cap_mim_m3_1 w=3.032 l=3.032
XW41n c41n bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC42p s4p c42p sky130_fd_pr__cap_mim_m3_1 w=4.411 l=4.411
XW42p c42p bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC42n s4n c42n sky130_fd_pr__cap_mim_m3_1 w=4.411 l=4.411
XW42n c42n bb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

*** tap gm cells: binary slices, each a degenerated pair with split tails;
*** a slice's tail halves go to its pair (bit 1) or to the summer's own side
*** (bit 0, through the dump switches), so the summer's common mode does not
*** move with the code. Every gm cell has the same total pair width, so every
*** section output carries the same load.
* tap0 (+) from in_p/in_n: 4 bits, LSB tail 2 x 5 units
* bit 0: 1 slice
* bit inverter (static control)
Xtap0I0p tap0b0 tap0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap0I0n tap0b0 tap0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair: W 1.6 per slice (the gm cells' total pair width is 24 um)
Xtap0M0p out_n in_p tap0x0p vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtap0M0n out_p in_n tap0x0n vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
* degeneration: one unit per slice; a slice steers fully at about 0.75 V of
* its input, 2.1 x the largest peak that reaches it
Xtap0R0 tap0x0p tap0x0n vss sky130_fd_pr__res_high_po w=0.5 l=9.3
* split tails: 5 units a side per slice
Xtap0T0p tap0t0p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=5 mult=5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap0T0n tap0t0n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=5 mult=5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* steering: to the pair when the bit is 1, to the summer's own side when 0
Xtap0S0p tap0x0p tap0_0 tap0t0p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0S0n tap0x0n tap0_0 tap0t0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D0p out_n tap0b0 tap0t0p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D0n out_p tap0b0 tap0t0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1: 2 slices
Xtap0I1p tap0b1 tap0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap0I1n tap0b1 tap0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap0M1p out_n in_p tap0x1p vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=2 mult=2
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtap0M1n out_p in_n tap0x1n vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=2 mult=2
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtap0R1 tap0x1p tap0x1n vss sky130_fd_pr__res_high_po w=0.5 l=9.3 m=2 mult=2
Xtap0T1p tap0t1p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 mult=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap0T1n tap0t1n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 mult=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap0S1p tap0x1p tap0_1 tap0t1p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0S1n tap0x1n tap0_1 tap0t1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D1p out_n tap0b1 tap0t1p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D1n out_p tap0b1 tap0t1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2: 4 slices
Xtap0I2p tap0b2 tap0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap0I2n tap0b2 tap0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap0M2p out_n in_p tap0x2p vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=4 mult=4
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtap0M2n out_p in_n tap0x2n vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=4 mult=4
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtap0R2 tap0x2p tap0x2n vss sky130_fd_pr__res_high_po w=0.5 l=9.3 m=4 mult=4
Xtap0T2p tap0t2p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=20 mult=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap0T2n tap0t2n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=20 mult=20
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap0S2p tap0x2p tap0_2 tap0t2p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0S2n tap0x2n tap0_2 tap0t2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D2p out_n tap0b2 tap0t2p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D2n out_p tap0b2 tap0t2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3: 8 slices
Xtap0I3p tap0b3 tap0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap0I3n tap0b3 tap0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap0M3p out_n in_p tap0x3p vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=8 mult=8
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtap0M3n out_p in_n tap0x3n vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=8 mult=8
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtap0R3 tap0x3p tap0x3n vss sky130_fd_pr__res_high_po w=0.5 l=9.3 m=8 mult=8
Xtap0T3p tap0t3p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap0T3n tap0t3n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap0S3p tap0x3p tap0_3 tap0t3p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0S3n tap0x3n tap0_3 tap0t3n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D3p out_n tap0b3 tap0t3p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap0D3n out_p tap0b3 tap0t3n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* tap1 (-) from s2p/s2n: 5 bits, LSB tail 2 x 3 units
* bit 0: 1 slice
* bit inverter (static control)
Xtap1I0p tap1b0 tap1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap1I0n tap1b0 tap1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair: W 0.774 per slice (the gm cells' total pair width is 24 um)
Xtap1M0p out_p s2p tap1x0p vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1M0n out_n s2n tap1x0n vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
* degeneration: one unit per slice; a slice steers fully at about 0.25 V of
* its input, 1.4 x the largest peak that reaches it
Xtap1R0 tap1x0p tap1x0n vss sky130_fd_pr__res_high_po w=0.5 l=3
* split tails: 3 units a side per slice
Xtap1T0p tap1t0p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1T0n tap1t0n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 mult=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* steering: to the pair when the bit is 1, to the summer's own side when 0
Xtap1S0p tap1x0p tap1_0 tap1t0p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1S0n tap1x0n tap1_0 tap1t0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D0p out_n tap1b0 tap1t0p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D0n out_p tap1b0 tap1t0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1: 2 slices
Xtap1I1p tap1b1 tap1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap1I1n tap1b1 tap1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap1M1p out_p s2p tap1x1p vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=2 mult=2
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1M1n out_n s2n tap1x1n vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=2 mult=2
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1R1 tap1x1p tap1x1n vss sky130_fd_pr__res_high_po w=0.5 l=3 m=2 mult=2
Xtap1T1p tap1t1p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1T1n tap1t1n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1S1p tap1x1p tap1_1 tap1t1p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1S1n tap1x1n tap1_1 tap1t1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D1p out_n tap1b1 tap1t1p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D1n out_p tap1b1 tap1t1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2: 4 slices
Xtap1I2p tap1b2 tap1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap1I2n tap1b2 tap1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap1M2p out_p s2p tap1x2p vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=4 mult=4
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1M2n out_n s2n tap1x2n vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=4 mult=4
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1R2 tap1x2p tap1x2n vss sky130_fd_pr__res_high_po w=0.5 l=3 m=4 mult=4
Xtap1T2p tap1t2p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 mult=12
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1T2n tap1t2n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 mult=12
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1S2p tap1x2p tap1_2 tap1t2p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1S2n tap1x2n tap1_2 tap1t2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D2p out_n tap1b2 tap1t2p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D2n out_p tap1b2 tap1t2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3: 8 slices
Xtap1I3p tap1b3 tap1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap1I3n tap1b3 tap1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap1M3p out_p s2p tap1x3p vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=8 mult=8
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1M3n out_n s2n tap1x3n vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=8 mult=8
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1R3 tap1x3p tap1x3n vss sky130_fd_pr__res_high_po w=0.5 l=3 m=8 mult=8
Xtap1T3p tap1t3p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 mult=24
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1T3n tap1t3n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 mult=24
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1S3p tap1x3p tap1_3 tap1t3p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1S3n tap1x3n tap1_3 tap1t3n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D3p out_n tap1b3 tap1t3p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D3n out_p tap1b3 tap1t3n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 4: 16 slices
Xtap1I4p tap1b4 tap1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap1I4n tap1b4 tap1_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap1M4p out_p s2p tap1x4p vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=16 mult=16
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1M4n out_n s2n tap1x4n vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=16 mult=16
+ ad=0.2245 as=0.2245 pd=2.1284 ps=2.1284
Xtap1R4 tap1x4p tap1x4n vss sky130_fd_pr__res_high_po w=0.5 l=3 m=16 mult=16
Xtap1T4p tap1t4p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=48 mult=48
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1T4n tap1t4n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=48 mult=48
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap1S4p tap1x4p tap1_4 tap1t4p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1S4n tap1x4n tap1_4 tap1t4n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D4p out_n tap1b4 tap1t4p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap1D4n out_p tap1b4 tap1t4n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* tap2 (+) from s4p/s4n: 3 bits, LSB tail 2 x 4 units
* bit 0: 1 slice
* bit inverter (static control)
Xtap2I0p tap2b0 tap2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap2I0n tap2b0 tap2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair: W 3.429 per slice (the gm cells' total pair width is 24 um)
Xtap2M0p out_n s4p tap2x0p vss sky130_fd_pr__nfet_01v8 w=3.429 l=0.15
+ ad=0.9943 as=0.9943 pd=7.4371 ps=7.4371
Xtap2M0n out_p s4n tap2x0n vss sky130_fd_pr__nfet_01v8 w=3.429 l=0.15
+ ad=0.9943 as=0.9943 pd=7.4371 ps=7.4371
* degeneration: one unit per slice; a slice steers fully at about 0.4 V of
* its input, 2.3 x the largest peak that reaches it
Xtap2R0 tap2x0p tap2x0n vss sky130_fd_pr__res_high_po w=0.5 l=5
* split tails: 4 units a side per slice
Xtap2T0p tap2t0p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap2T0n tap2t0n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* steering: to the pair when the bit is 1, to the summer's own side when 0
Xtap2S0p tap2x0p tap2_0 tap2t0p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2S0n tap2x0n tap2_0 tap2t0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2D0p out_n tap2b0 tap2t0p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2D0n out_p tap2b0 tap2t0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1: 2 slices
Xtap2I1p tap2b1 tap2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap2I1n tap2b1 tap2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap2M1p out_n s4p tap2x1p vss sky130_fd_pr__nfet_01v8 w=3.429 l=0.15 m=2 mult=2
+ ad=0.9943 as=0.9943 pd=7.4371 ps=7.4371
Xtap2M1n out_p s4n tap2x1n vss sky130_fd_pr__nfet_01v8 w=3.429 l=0.15 m=2 mult=2
+ ad=0.9943 as=0.9943 pd=7.4371 ps=7.4371
Xtap2R1 tap2x1p tap2x1n vss sky130_fd_pr__res_high_po w=0.5 l=5 m=2 mult=2
Xtap2T1p tap2t1p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap2T1n tap2t1n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap2S1p tap2x1p tap2_1 tap2t1p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2S1n tap2x1n tap2_1 tap2t1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2D1p out_n tap2b1 tap2t1p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2D1n out_p tap2b1 tap2t1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2: 4 slices
Xtap2I2p tap2b2 tap2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap2I2n tap2b2 tap2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap2M2p out_n s4p tap2x2p vss sky130_fd_pr__nfet_01v8 w=3.429 l=0.15 m=4 mult=4
+ ad=0.9943 as=0.9943 pd=7.4371 ps=7.4371
Xtap2M2n out_p s4n tap2x2n vss sky130_fd_pr__nfet_01v8 w=3.429 l=0.15 m=4 mult=4
+ ad=0.9943 as=0.9943 pd=7.4371 ps=7.4371
Xtap2R2 tap2x2p tap2x2n vss sky130_fd_pr__res_high_po w=0.5 l=5 m=4 mult=4
Xtap2T2p tap2t2p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap2T2n tap2t2n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap2S2p tap2x2p tap2_2 tap2t2p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2S2n tap2x2n tap2_2 tap2t2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2D2p out_n tap2b2 tap2t2p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtap2D2n out_p tap2b2 tap2t2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

*** dummy loads, so that every section output sees one section input and one
*** gm cell input: a gm pair (off) on s1 and s3, a section pair on s4
*** (the gm pair's 31 single-finger units of W 0.774; written first with
*** nf=2, whose 0.387 um fingers have no model bin under mismatch)
XDG1p vdd s1p dg1p vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=31 mult=31
+ ad=0.2245 as=0.2245 pd=2.128 ps=2.128
XDG1n vdd s1n dg1n vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=31 mult=31
+ ad=0.2245 as=0.2245 pd=2.128 ps=2.128
XDGR1 dg1p dg1n vss sky130_fd_pr__res_high_po w=0.5 l=3 m=31 mult=31
XDG3p vdd s3p dg3p vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=31 mult=31
+ ad=0.2245 as=0.2245 pd=2.128 ps=2.128
XDG3n vdd s3n dg3n vss sky130_fd_pr__nfet_01v8 w=0.774 l=0.15 m=31 mult=31
+ ad=0.2245 as=0.2245 pd=2.128 ps=2.128
XDGR3 dg3p dg3n vss sky130_fd_pr__res_high_po w=0.5 l=3 m=31 mult=31
XDSp vdd s4p dsxp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XDSn vdd s4n dsxn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XDSRp dsxp dsxm vss sky130_fd_pr__res_high_po w=2 l=3.2
XDSRn dsxn dsxm vss sky130_fd_pr__res_high_po w=2 l=3.2

*** summer: res_high_po loads from vdd (the slicer inputs), with PMOS bleeds
*** beside them that carry part of the taps' current, so R_L (the gain) can be
*** larger at the same output common mode
* loads: 600 ohm a side (one wide res_high_po, head included)
XRLp vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRLn vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=9.3
* bleeds: 10 copies a side of the 100 uA PMOS unit (W 6 / L 0.35), saturated
* at the top of the output swing
XBp out_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=10 mult=10
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XBn out_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=10 mult=10
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads: estimates, which go when the block is drawn
Cwoutp out_p vss 10f
Cwoutn out_n vss 10f
Cws1p s1p vss 5f
Cws1n s1n vss 5f
Cws2p s2p vss 8f
Cws2n s2n vss 8f
Cws3p s3p vss 5f
Cws3n s3n vss 5f
Cws4p s4p vss 8f
Cws4n s4n vss 8f
.ends ctf
