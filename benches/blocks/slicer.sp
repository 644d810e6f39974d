* slicer bench
*==============================================================================
* slicer.sp    slicer delay, kickback, current and input capacitance
*==============================================================================
.include header.spice
.param vin_mv=10 vcm=1.2
.include params.spice
.include cells.spice

*------ supplies and input ----------------------------------------------------
Vdd vdd 0 {vdd}
Vcmr vcmr 0 {vcm}
Vss vss 0 0
* sign flips 400 ps before clk rises
Vsp sp 0 pulse({vcm-vin_mv*0.5e-3} {vcm+vin_mv*0.5e-3} 0.1n 50p 50p 1.95n 4n) ac 1
Vsn sn 0 pulse({vcm+vin_mv*0.5e-3} {vcm-vin_mv*0.5e-3} 0.1n 50p 50p 1.95n 4n)
Rsp sp in_p 300
Rsn sn in_n 300
* summer node, 40 fF estimate
Csp in_p 0 40f
Csn in_n 0 40f

*------ clock and slicer ------------------------------------------------------
* 50 ps edges behind 100 ohm
Vck ck0 0 pulse(0 {vdd} 0.5n 62p 62p 938p 2n)
Rck ck0 clk 100
Xs in_p in_n clk q qb vdd vss slicer
Cq q 0 5f
Cqb qb 0 5f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 2p 20.5n
let vd = vdd[0]
let half = vdd[0]/2
* clk edges of cycles 6 to 9
meas tran tck1 when v(clk)=half rise=7
meas tran tck2 when v(clk)=half rise=8
meas tran tq1 when v(q)=half cross=1 from=$&tck1
meas tran tq2 when v(q)=half cross=1 from=$&tck2
let dly1 = (tq1 - tck1)*1e12
let dly2 = (tq2 - tck2)*1e12
* q follows each clk edge
if (dly1 gt 0) & (dly1 lt 1000) & (dly2 gt 0) & (dly2 lt 1000)
  let dmax = dly1
  if dly2 gt dly1
    let dmax = dly2
  end
  echo "fig: slicer_delay_ps = $&dmax"
  echo "fig: slicer_delay_rise_ps = $&dly1"
  echo "fig: slicer_delay_fall_ps = $&dly2"
else
  echo "fig: slicer_delay_ps = 9999"
  echo "slicer bench: q did not follow the input (delays $&dly1 $&dly2 ps)"
end
* kickback, pins against sources
let vdiff = v(in_p) - v(in_n) - (v(sp) - v(sn))
let vcmk = (v(in_p) + v(in_n))/2 - v(vcmr)
* one window of each sign
meas tran kd1a max vdiff from=12.3n to=14.05n
meas tran kd1b min vdiff from=12.3n to=14.05n
meas tran kd2a max vdiff from=14.3n to=16.05n
meas tran kd2b min vdiff from=14.3n to=16.05n
meas tran kc1a max vcmk from=12.3n to=14.05n
meas tran kc1b min vcmk from=12.3n to=14.05n
meas tran kc2a max vcmk from=14.3n to=16.05n
meas tran kc2b min vcmk from=14.3n to=16.05n
let kd = 1e3*max(max(abs(kd1a), abs(kd1b)), max(abs(kd2a), abs(kd2b)))
let kc = 1e3*max(max(abs(kc1a), abs(kc1b)), max(abs(kc2a), abs(kc2b)))
echo "fig: kickback_mv = $&kd"
echo "fig: kickback_cm_mv = $&kc"
* kickback left after 250 ps
let tk1 = tck1 + 250e-12
let tk2 = tck2 + 250e-12
meas tran kr1 find vdiff at=$&tk1
meas tran kr2 find vdiff at=$&tk2
meas tran kq1 find vcmk at=$&tk1
meas tran kq2 find vcmk at=$&tk2
let kr = 1e3*max(abs(kr1), abs(kr2))
let kq = 1e3*max(abs(kq1), abs(kq2))
echo "fig: kickback_250ps_mv = $&kr"
echo "fig: kickback_cm_250ps_mv = $&kq"
* supply current, four cycles
meas tran iavg avg i(Vdd) from=12.5n to=20.5n
let iua = -iavg*1e6
echo "fig: slicer_current_ua = $&iua"
* One pin's capacitance at 100 MHz with clk low, from the current through
* the 300 ohm source less the node's 40 fF.
ac lin 1 100e6 100e6
let iin = (v(sp) - v(in_p))/300
let cin = 1e15*(imag(iin)/(2*pi*100e6*real(v(in_p))) - 40e-15)
let cinr = real(cin)
echo "fig: slicer_cin_ff = $&cinr"
.endc
.end
