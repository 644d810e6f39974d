ctf_step
*==============================================================================
* ctf_step.sp    tap step responses at full and half amplitude
*==============================================================================

*------ models, cells and codes -----------------------------------------------
.include header.spice
.include cells.spice
.param band=4 fine=287 c0=15 c1=31 c2=7 fc0=15 fc1=21 fc2=4 gsel=0
.include params.spice
.include root/analog/ring.spice
.include root/benches/blocks/ctf_step_drive.spice

*------ cases -----------------------------------------------------------------
* taps 0, 1 and 2 alone at full code, at full and half amplitude, and the
* whole filter at the full-filter codes
Xt0f sfp sfn ot0f_p ot0f_n vbn vbp band2 band1 band0 b_c0_3 b_c0_2 b_c0_1 b_c0_0
+ lo lo lo lo lo lo lo lo gsel sck vdd tap_case
Xt0h shp shn ot0h_p ot0h_n vbn vbp band2 band1 band0 b_c0_3 b_c0_2 b_c0_1 b_c0_0
+ lo lo lo lo lo lo lo lo gsel sck vdd tap_case
Xt1f sfp sfn ot1f_p ot1f_n vbn vbp band2 band1 band0 lo lo lo lo
+ b_c1_4 b_c1_3 b_c1_2 b_c1_1 b_c1_0 lo lo lo gsel sck vdd tap_case
Xt1h shp shn ot1h_p ot1h_n vbn vbp band2 band1 band0 lo lo lo lo
+ b_c1_4 b_c1_3 b_c1_2 b_c1_1 b_c1_0 lo lo lo gsel sck vdd tap_case
Xt2f sfp sfn ot2f_p ot2f_n vbn vbp band2 band1 band0 lo lo lo lo
+ lo lo lo lo lo b_c2_2 b_c2_1 b_c2_0 gsel sck vdd tap_case
Xt2h shp shn ot2h_p ot2h_n vbn vbp band2 band1 band0 lo lo lo lo
+ lo lo lo lo lo b_c2_2 b_c2_1 b_c2_0 gsel sck vdd tap_case
Xff sfp sfn off_p off_n vbn vbp band2 band1 band0 b_fc0_3 b_fc0_2 b_fc0_1 b_fc0_0
+ b_fc1_4 b_fc1_3 b_fc1_2 b_fc1_1 b_fc1_0 b_fc2_2 b_fc2_1 b_fc2_0 gsel sck vdd tap_case
Xfh shp shn ofh_p ofh_n vbn vbp band2 band1 band0 b_fc0_3 b_fc0_2 b_fc0_1 b_fc0_0
+ b_fc1_4 b_fc1_3 b_fc1_2 b_fc1_1 b_fc1_0 b_fc2_2 b_fc2_1 b_fc2_0 gsel sck vdd tap_case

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
let dt0h = v(ot0h_p) - v(ot0h_n)
meas tran it0h avg dt0h from=5n to=5.95n
let rt0h = dt0h - it0h
meas tran et0h avg rt0h from=10.5n to=11n
let dt1f = v(ot1f_p) - v(ot1f_n)
meas tran it1f avg dt1f from=5n to=5.95n
let rt1f = dt1f - it1f
meas tran et1f avg rt1f from=10.5n to=11n
let dt1h = v(ot1h_p) - v(ot1h_n)
meas tran it1h avg dt1h from=5n to=5.95n
let rt1h = dt1h - it1h
meas tran et1h avg rt1h from=10.5n to=11n
let dt2f = v(ot2f_p) - v(ot2f_n)
meas tran it2f avg dt2f from=5n to=5.95n
let rt2f = dt2f - it2f
meas tran et2f avg rt2f from=10.5n to=11n
let dt2h = v(ot2h_p) - v(ot2h_n)
meas tran it2h avg dt2h from=5n to=5.95n
let rt2h = dt2h - it2h
meas tran et2h avg rt2h from=10.5n to=11n
let dff = v(off_p) - v(off_n)
meas tran iff avg dff from=5n to=5.95n
let rff = dff - iff
meas tran eff avg rff from=10.5n to=11n
let dfh = v(ofh_p) - v(ofh_n)
meas tran ifh avg dfh from=5n to=5.95n
let rfh = dfh - ifh
meas tran efh avg rfh from=10.5n to=11n
wrdata ctf_step_resp.txt rt0f rt0h rt1f rt1h rt2f rt2h rff rfh
let gt0 = 2*rt0h - rt0f
meas tran mt0 max gt0 from=5.95n to=11n
meas tran nt0 min gt0 from=5.95n to=11n
let pt0 = 100*max(abs(mt0), abs(nt0))/abs(et0f)
let gt1 = 2*rt1h - rt1f
meas tran mt1 max gt1 from=5.95n to=11n
meas tran nt1 min gt1 from=5.95n to=11n
let pt1 = 100*max(abs(mt1), abs(nt1))/abs(et1f)
let gt2 = 2*rt2h - rt2f
meas tran mt2 max gt2 from=5.95n to=11n
meas tran nt2 min gt2 from=5.95n to=11n
let pt2 = 100*max(abs(mt2), abs(nt2))/abs(et2f)
let gf = 2*rfh - rff
meas tran mf max gf from=5.95n to=11n
meas tran nf min gf from=5.95n to=11n
meas tran pkx max rff from=5.95n to=11n
meas tran pkn min rff from=5.95n to=11n
let pf = 100*max(abs(mf), abs(nf))/max(abs(pkx), abs(pkn))
let pw = max(pt0, pt1)
let pw = max(pw, pt2)
echo "fig: r1_step_gap_pct = $&pw"
echo "fig: r1_gap_tap0_pct = $&pt0"
echo "fig: r1_gap_tap1_pct = $&pt1"
echo "fig: r1_gap_tap2_pct = $&pt2"
echo "fig: r1_gap_filter_pct = $&pf"
echo "fig: step_final_tap0_v = $&et0f"
echo "fig: step_final_tap1_v = $&et1f"
echo "fig: step_final_tap2_v = $&et2f"
echo "fig: step_final_filter_v = $&eff"
.endc
.end
