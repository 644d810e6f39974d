* offset bench
*==============================================================================
* offset.sp    untrimmed offset of one slicer sample
*==============================================================================
.param vcm=1.2

*------ supplies and input ----------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0
* test values, set by alter
Va va 0 0
Vb vb 0 0
* presets and test values
Bd vd 0 V = time < 2.1n ? -0.064 : (time < 4.1n ? v(va) : (time < 6.1n ? 0.064 : v(vb)))
Bp sp 0 V = {vcm} + v(vd)/2
Bn sn 0 V = {vcm} - v(vd)/2
* summer source and node
Rsp sp in_p 300
Rsn sn in_n 300
Csp in_p 0 40f
Csn in_n 0 40f

*------ clock and slicer ------------------------------------------------------
* 500 MHz, 50 ps edges
Vck ck0 0 pulse(0 {vdd} 0.5n 62p 62p 938p 2n)
Rck ck0 clk 100
X1 in_p in_n clk q qb vdd vss slicer
Cq q 0 5f
Cqb qb 0 5f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
* Each tran makes a new plot, so the search state is kept in shell
* variables.
set loa = -0.064
set hia = 0.064
set lob = -0.064
set hib = 0.064
set ok = 1
* end checks at -64 and +64 mV
alter Va dc = -0.064
alter Vb dc = -0.064
tran 5p 8.45n
meas tran qa find v(q) at=4.4n
meas tran qb find v(q) at=8.4n
let vhalf = v(vdd)[0]/2
if (qa gt vhalf) | (qb gt vhalf)
  set ok = 0
end
alter Va dc = 0.064
alter Vb dc = 0.064
tran 5p 8.45n
meas tran qa find v(q) at=4.4n
meas tran qb find v(q) at=8.4n
let vhalf = v(vdd)[0]/2
if (qa lt vhalf) | (qb lt vhalf)
  set ok = 0
end
* Two searches run side by side, one after a preset decision of each sign,
* so that the latch's memory of its last decision cancels in their mean.
set n = 0
repeat 10
  let ma = ($loa + $hia)/2
  let mb = ($lob + $hib)/2
  alter Va dc = $&ma
  alter Vb dc = $&mb
  tran 5p 8.45n
  meas tran qa find v(q) at=4.4n
  meas tran qb find v(q) at=8.4n
  let vhalf = v(vdd)[0]/2
  let ma = ($loa + $hia)/2
  let mb = ($lob + $hib)/2
  if qa gt vhalf
    set hia = "$&ma"
  else
    set loa = "$&ma"
  end
  if qb gt vhalf
    set hib = "$&mb"
  else
    set lob = "$&mb"
  end
end
let osa = 1e3*($loa + $hia)/2
let osb = 1e3*($lob + $hib)/2
let os = (osa + osb)/2
let hyst = osa - osb
if $ok gt 0
  echo "offset_mv = $&os"
else
  echo "offset bench: offset outside +-64 mV or q stuck"
  echo "offset_mv = 999"
end
echo "offset_after_0_mv = $&osa"
echo "offset_after_1_mv = $&osb"
echo "hysteresis_mv = $&hyst"
.endc
.end
