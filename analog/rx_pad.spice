*==============================================================================
* rx_pad.spice    receiver pad pair with ESD diodes
*==============================================================================

.subckt rx_pad pad_p pad_n in_p in_n vdd vss

*------ pad metal -------------------------------------------------------------
* 70 x 70 um met5, estimate
Cwpadp pad_p vss 90f
Cwpadn pad_n vss 90f

*------ ESD diodes ------------------------------------------------------------
* The kit's ESD variant, because the plain diode's tiny series resistance
* put a false 7.6 uA on the pad at DC.
* two n+ stripes to vss, area=39 is 60 um2
Xdnp vss pad_p sky130_fd_pr__diode_pw2nd_05v5_esd area=39 perim=124
Xdnn vss pad_n sky130_fd_pr__diode_pw2nd_05v5_esd area=39 perim=124
* two p+ stripes to vdd
Xdpp pad_p vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=39 perim=124
Xdpn pad_n vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=39 perim=124

*------ pad to termination ----------------------------------------------------
* one square of metal 1, two nets for LVS
Rm1p pad_p in_p sky130_fd_pr__res_generic_m1 w=20 l=20
Rm1n pad_n in_n sky130_fd_pr__res_generic_m1 w=20 l=20
.ends rx_pad
