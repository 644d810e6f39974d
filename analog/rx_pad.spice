* rx_pad: receiver pad pair, pad metal plus dual ESD diodes on each side.
*
* Each side: the bond pad (its metal's capacitance as an estimate, Cw...), an
* n+/p-well diode to vss (negative zaps) and a p+/n-well diode to vdd (positive
* zaps), then one square of metal 1 to the termination's input. The metal-1
* square is the kit's resistor so that pad_x and in_x stay two nets for LVS
* (0.12 ohm, 0.25 % of the 50 ohm leg, outside the calibration loop).
* Total per side at 0.45 V (the centre tap): 200 fF at tt = 90 fF pad metal
* + 110 fF of diodes (n-diode at 0.45 V reverse, p-diode at vdd - 0.45 V).
* The diodes are kept to about half so that the total stays within 10 % over
* the corners (their junction capacitance moves with process and temperature).
*
* Cw... capacitors are estimated wire loads; they go when the block is drawn.

.subckt rx_pad pad_p pad_n in_p in_n vdd vss
* pad metal: 70 x 70 um met5 over the met4..met1 stack to substrate, estimate
Cwpadp pad_p vss 90f
Cwpadn pad_n vss 90f
* ESD to vss: two 30 x 1 um n+ stripes in p-well (junction 60 um2, perimeter
* 124 um); stripes keep the perimeter (current path) long and the area
* (capacitance) small. The kit's ESD variant (1.1 ohm in series, no internal
* resistor node) is used: the plain diode's series resistance scales to about
* 1e-11 ohm at this area, and its rounding put a false 7.6 uA on the pad at DC.
* Its area parameter is scaled by 1.54 inside the kit, so area=39 is 60 um2.
Xdnp vss pad_p sky130_fd_pr__diode_pw2nd_05v5_esd area=39 perim=124
Xdnn vss pad_n sky130_fd_pr__diode_pw2nd_05v5_esd area=39 perim=124
* ESD to vdd: two 30 x 1 um p+ stripes in n-well, same outline as the n-diode
Xdpp pad_p vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=39 perim=124
Xdpn pad_n vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=39 perim=124
* pad to termination: one square of metal 1, 20 um wide
Rm1p pad_p in_p sky130_fd_pr__res_generic_m1 w=20 l=20
Rm1n pad_n in_n sky130_fd_pr__res_generic_m1 w=20 l=20
.ends rx_pad
