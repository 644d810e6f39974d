ctf_alone
*==============================================================================
* ctf_alone.sp    highest filter boost at 1 GHz, filter alone
*==============================================================================

*------ codes and bias --------------------------------------------------------
* band and ivbn from the configuration
.param c0=15 c1=31
.param b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)}
+ b0={band-2*floor(band/2)}
.param t03={floor(c0/8)-2*floor(c0/16)} t02={floor(c0/4)-2*floor(c0/8)}
+ t01={floor(c0/2)-2*floor(c0/4)} t00={c0-2*floor(c0/2)}
.param t14={floor(c1/16)-2*floor(c1/32)} t13={floor(c1/8)-2*floor(c1/16)}
+ t12={floor(c1/4)-2*floor(c1/8)} t11={floor(c1/2)-2*floor(c1/4)} t10={c1-2*floor(c1/2)}

*------ supply, codes and reference -------------------------------------------
Vdd vdd 0 {vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Vt03 tap0_3 0 {t03*vdd}
Vt02 tap0_2 0 {t02*vdd}
Vt01 tap0_1 0 {t01*vdd}
Vt00 tap0_0 0 {t00*vdd}
Vt14 tap1_4 0 {t14*vdd}
Vt13 tap1_3 0 {t13*vdd}
Vt12 tap1_2 0 {t12*vdd}
Vt11 tap1_1 0 {t11*vdd}
Vt10 tap1_0 0 {t10*vdd}
Vt22 tap2_2 0 0
Vt21 tap2_1 0 0
Vt20 tap2_0 0 0
* 20 uA reference
Iref vdd ibias 20u

*------ section bias ----------------------------------------------------------
* ring's vbn diode at lock
Ivbn vdd vbn {ivbn}
Xnd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* swing replica, vdd/4 drop
Xrt rtail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xri vrep vdd rtail 0 sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
Xrl vrep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.35 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
* Clamped to the supply, so that the loop cannot settle with the gate far
* outside it.
Bbp vbp 0 v = max(0, min({vdd}, 0.6 + 200*(v(vrep) - {0.75*vdd})))
.nodeset v(vbp)=0.6 v(vrep)={0.75*vdd}

*------ input, filter and load ------------------------------------------------
* inbuf output, 556 ohm loads
Vip sp 0 dc 1.54 ac 0.5
Vin sn 0 dc 1.54 ac 0.5 180
Rsp sp in_p 556
Rsn sn in_n 556
Xf in_p in_n o_p o_n vbn vbp band2 band1 band0 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0 ibias vdd 0 ctf
* slicer inputs and route
Cop o_p 0 60f
Con o_n 0 60f

*------ analysis --------------------------------------------------------------
* tap 2 from 7 down, best boost at 0.1 V/V
.control
set num_threads=1
op
let vd = v(vdd)
set vdv = "$&vd"
set best = -100
set bestdc = 0
foreach code 7 6 5 4 3 2 1 0
  let a2 = (floor($code/4) - 2*floor($code/8)) * $vdv
  let a1 = (floor($code/2) - 2*floor($code/4)) * $vdv
  let a0 = ($code - 2*floor($code/2)) * $vdv
  alter vt22 dc = $&a2
  alter vt21 dc = $&a1
  alter vt20 dc = $&a0
  ac dec 20 1e6 2e9
  let g = db(v(o_p)-v(o_n))
  let gre = real(v(o_p)-v(o_n))
  meas ac gdc find g at=1e6
  meas ac gdcv find gre at=1e6
  meas ac g1g find g at=1e9
  let boost = g1g - gdc
  echo "code $code: dc gain $&gdcv V/V, boost $&boost dB"
  if gdcv >= 0.1
    if boost > $best
      set best = "$&boost"
      set bestdc = "$&gdcv"
    end
  end
end
echo "ctf_boost_db = $best"
echo "ctf_dc_gain_v = $bestdc"
.endc
.end
