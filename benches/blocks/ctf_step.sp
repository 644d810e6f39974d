ctf_step
*==============================================================================
* ctf_step.sp    filter steps for the link model
*==============================================================================

*------ models, cells and codes -----------------------------------------------
* taps = 1 adds each tap alone, and full = 1 those at full amplitude
.include header.spice
.include cells.spice
.param band=4 fine=287 c0=15 c2=4 gsel=0 taps=0 full=0
.include params.spice
.include root/analog/ring.spice
.include root/benches/blocks/ctf_step_drive.spice
.csparam pc0={c0}
.csparam pc2={c2}
.csparam ptaps={taps}
.csparam pfull={full}
.csparam pts={ts}

*------ the filter ------------------------------------------------------------
* A VCVS a side scales the full step, 0.5 for the half step and 1 for the
* full, so that one filter serves every case.
Vcmr cmr 0 1.2
Esp dsp cmr sfp cmr 0.5
Esn dsn cmr sfn cmr 0.5
Xf dsp dsn of_p of_n vbn vbp band2 band1 band0 b_c0_3 b_c0_2 b_c0_1 b_c0_0
+ b_c1_4 b_c1_3 b_c1_2 b_c1_1 b_c1_0 b_c2_2 b_c2_1 b_c2_0 gsel sck vdd tap_case

* KLU, faster on extracted wiring
.option klu

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
* cases 0 to 2 taps alone, 3 to 6 presets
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
compose ks values 3 4 5 6
compose gains values 0.5 0.5 0.5 0.5
if ptaps > 0.5
  compose ks values 0 1 2 3 4 5 6
  compose gains values 0.5 0.5 0.5 0.5 0.5 0.5 0.5
  if pfull > 0.5
    compose ks values 0 1 2 3 4 5 6 0 1 2
    compose gains values 0.5 0.5 0.5 0.5 0.5 0.5 0.5 1 1 1
  end
end
* The cases run one after another on the same filter, so that the deck is
* set up once.
* windows from the step
let tlead = pts - 1n
let tbase = pts - 0.05n
let tlate = pts + 4.5n
let tend = pts + 5n
let j = 0
let runs = length(ks)
while j < runs
  set j = "$&j"
  let k = ks[$j]
  set k = "$&k"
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
  let a = gains[$j]
  alter esp gain = $&a
  alter esn gain = $&a
  tran 5p $&tend 0 5p
  * inbuf input, the model's time zero
  let din = v(xf.i_p) - v(xf.i_n)
  meas tran tin when din=0 cross=1 td=$&tlead
  let df = v(of_p) - v(of_n)
  meas tran idf avg df from=$&tlead to=$&tbase
  let rf = df - idf
  meas tran ef avg rf from=$&tlate to=$&tend
  if a < 0.75
    wrdata ctf_step_{$k}.txt rf
    echo "fig: step_in_t50_s_$k = $&tin"
    echo "fig: step_half_final_v_$k = $&ef"
  else
    wrdata ctf_step_full_{$k}.txt rf
    echo "fig: step_full_final_v_$k = $&ef"
  end
  let j = const.j + 1
end
.endc
.end
