ctf_tap_steps
*==============================================================================
* ctf_tap_steps.sp    filter steps at half amplitude, for the lane's model
*==============================================================================

*------ models, cells and codes -----------------------------------------------
.include header.spice
.include cells.spice
.param band=4 fine=287 c0=15 c2=4 gsel=0
.include params.spice
.include root/analog/ring.spice
.include root/benches/blocks/ctf_step_drive.spice
.csparam pc0={c0}
.csparam pc2={c2}

*------ the filter at half amplitude ---------------------------------------------
* the model takes twice the half-amplitude step (benches/lane.py); the
* blocks bench's ctf_step.sp runs both amplitudes for review R1
Xh shp shn oh_p oh_n vbn vbp band2 band1 band0 b_c0_3 b_c0_2 b_c0_1 b_c0_0
+ b_c1_4 b_c1_3 b_c1_2 b_c1_1 b_c1_0 b_c2_2 b_c2_1 b_c2_0 gsel sck vdd tap_case

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
* cases: taps 0, 1 and 2 alone at full code, then the whole filter at the
* preset's taps 0 and 2 with tap 1 at 0, 11, 21 and 31, one after another
* on the same instances, so that the deck is set up once
compose c0s values 15 0 0 15 15 15 15
compose c1s values 0 31 0 0 11 21 31
compose c2s values 0 0 7 0 0 0 0
let c0s[3] = pc0
let c0s[4] = pc0
let c0s[5] = pc0
let c0s[6] = pc0
let c2s[3] = pc2
let c2s[4] = pc2
let c2s[5] = pc2
let c2s[6] = pc2
foreach k 0 1 2 3 4 5 6
  let c0 = c0s[$k]
  let c1 = c1s[$k]
  let c2 = c2s[$k]
  let b = vsup*(floor(c0/1) - 2*floor(c0/2))
  alter vb_c0_0 = $&b
  let b = vsup*(floor(c0/2) - 2*floor(c0/4))
  alter vb_c0_1 = $&b
  let b = vsup*(floor(c0/4) - 2*floor(c0/8))
  alter vb_c0_2 = $&b
  let b = vsup*(floor(c0/8) - 2*floor(c0/16))
  alter vb_c0_3 = $&b
  let b = vsup*(floor(c1/1) - 2*floor(c1/2))
  alter vb_c1_0 = $&b
  let b = vsup*(floor(c1/2) - 2*floor(c1/4))
  alter vb_c1_1 = $&b
  let b = vsup*(floor(c1/4) - 2*floor(c1/8))
  alter vb_c1_2 = $&b
  let b = vsup*(floor(c1/8) - 2*floor(c1/16))
  alter vb_c1_3 = $&b
  let b = vsup*(floor(c1/16) - 2*floor(c1/32))
  alter vb_c1_4 = $&b
  let b = vsup*(floor(c2/1) - 2*floor(c2/2))
  alter vb_c2_0 = $&b
  let b = vsup*(floor(c2/2) - 2*floor(c2/4))
  alter vb_c2_1 = $&b
  let b = vsup*(floor(c2/4) - 2*floor(c2/8))
  alter vb_c2_2 = $&b
  tran 5p 11n 0 5p
  * the step as it reaches the inbuf input, behind its 50 ohm source: the
  * model times the steps from this crossing
  let din = v(xh.i_p) - v(xh.i_n)
  meas tran tin when din=0 cross=1 td=5n
  let dh = v(oh_p) - v(oh_n)
  meas tran idh avg dh from=5n to=5.95n
  let rh = dh - idh
  meas tran eh avg rh from=10.5n to=11n
  wrdata ctf_step_{$k}.txt rh
  echo "fig: step_in_t50_s_$k = $&tin"
  echo "fig: step_half_final_v_$k = $&eh"
end
.endc
.end
