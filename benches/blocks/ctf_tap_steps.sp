ctf_tap_steps
*==============================================================================
* ctf_tap_steps.sp    tap step responses at full amplitude
*==============================================================================

*------ models, cells and codes -----------------------------------------------
.include header.spice
.include cells.spice
.param band=4 fine=287 c0=15 c1=31 c2=7 fc0=15 fc1=21 fc2=4 gsel=0
.include params.spice
.include root/analog/ring.spice
.include root/benches/blocks/ctf_step_drive.spice

*------ cases -----------------------------------------------------------------
* taps 0, 1 and 2 alone at full code and full amplitude
Xt0f sfp sfn ot0f_p ot0f_n vbn vbp band2 band1 band0 b_c0_3 b_c0_2 b_c0_1 b_c0_0
+ lo lo lo lo lo lo lo lo gsel sck vdd tap_case
Xt1f sfp sfn ot1f_p ot1f_n vbn vbp band2 band1 band0 lo lo lo lo
+ b_c1_4 b_c1_3 b_c1_2 b_c1_1 b_c1_0 lo lo lo gsel sck vdd tap_case
Xt2f sfp sfn ot2f_p ot2f_n vbn vbp band2 band1 band0 lo lo lo lo
+ lo lo lo lo lo b_c2_2 b_c2_1 b_c2_0 gsel sck vdd tap_case

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 5p 11n 0 5p
* the step as it reaches the inbuf input, behind its 50 ohm source: the
* model times the taps' steps from this crossing
let din = v(xt0f.i_p) - v(xt0f.i_n)
meas tran tin when din=0 cross=1 td=5n
echo "fig: step_in_t50_s = $&tin"
let dt0f = v(ot0f_p) - v(ot0f_n)
meas tran it0f avg dt0f from=5n to=5.95n
let rt0f = dt0f - it0f
meas tran et0f avg rt0f from=10.5n to=11n
let dt1f = v(ot1f_p) - v(ot1f_n)
meas tran it1f avg dt1f from=5n to=5.95n
let rt1f = dt1f - it1f
meas tran et1f avg rt1f from=10.5n to=11n
let dt2f = v(ot2f_p) - v(ot2f_n)
meas tran it2f avg dt2f from=5n to=5.95n
let rt2f = dt2f - it2f
meas tran et2f avg rt2f from=10.5n to=11n
wrdata ctf_step_resp.txt rt0f rt1f rt2f
echo "fig: step_final_tap0_v = $&et0f"
echo "fig: step_final_tap1_v = $&et1f"
echo "fig: step_final_tap2_v = $&et2f"
.endc
.end
