* deser bench
*==============================================================================
* deser.sp    slicers into the deserialiser, errors and capture margins
*==============================================================================
.include header.spice
.param vin_mv=1 vcm=1.2
.include params.spice
.include cells.spice
.param h={vin_mv*0.5e-3}

*------ supplies --------------------------------------------------------------
Vdd vdd 0 {vdd}
* deser supply, for its current
Vdds vdds 0 {vdd}
Vss vss 0 0

*------ clocks ----------------------------------------------------------------
* one source a phase, as a clkbuf
Vph0 cph0 0 pulse(0 {vdd} 1n 62p 62p 938p 2n)
Rph0 cph0 ph0 100
Vph1 cph1 0 pulse(0 {vdd} 1.25n 62p 62p 938p 2n)
Rph1 cph1 ph1 100
Vph2 cph2 0 pulse(0 {vdd} 1.5n 62p 62p 938p 2n)
Rph2 cph2 ph2 100
Vph3 cph3 0 pulse(0 {vdd} 1.75n 62p 62p 938p 2n)
Rph3 cph3 ph3 100
Vph4 cph4 0 pulse(0 {vdd} 2n 62p 62p 938p 2n)
Rph4 cph4 ph4 100
Vph5 cph5 0 pulse(0 {vdd} 2.25n 62p 62p 938p 2n)
Rph5 cph5 ph5 100
Vph6 cph6 0 pulse(0 {vdd} 2.5n 62p 62p 938p 2n)
Rph6 cph6 ph6 100
Vph7 cph7 0 pulse(0 {vdd} 2.75n 62p 62p 938p 2n)
Rph7 cph7 ph7 100
* ck2 from div4 on ph0
Xdv ph0 ck2 ck4 vdd vss div4
* ck4's route to the logic (estimate)
Cck4 ck4 0 20f

*------ slicer inputs ---------------------------------------------------------
* bit 8n+k around edge n of phase k
Vip0 ip0 0 pwl(0.000n {vcm+h} 2.000n {vcm+h} 2.050n {vcm-h} 4.000n {vcm-h} 4.050n {vcm-h} 6.000n {vcm-h} 6.050n {vcm-h} 8.000n {vcm-h} 8.050n {vcm+h} 10.000n {vcm+h} 10.050n {vcm-h} 12.000n {vcm-h} 12.050n {vcm+h} 14.000n {vcm+h} 14.050n {vcm+h} 16.000n {vcm+h} 16.050n {vcm-h} 18.000n {vcm-h} 18.050n {vcm-h} 20.000n {vcm-h} 20.050n {vcm+h} 22.000n {vcm+h})
Vin0 in0 0 pwl(0.000n {vcm-h} 2.000n {vcm-h} 2.050n {vcm+h} 4.000n {vcm+h} 4.050n {vcm+h} 6.000n {vcm+h} 6.050n {vcm+h} 8.000n {vcm+h} 8.050n {vcm-h} 10.000n {vcm-h} 10.050n {vcm+h} 12.000n {vcm+h} 12.050n {vcm-h} 14.000n {vcm-h} 14.050n {vcm-h} 16.000n {vcm-h} 16.050n {vcm+h} 18.000n {vcm+h} 18.050n {vcm+h} 20.000n {vcm+h} 20.050n {vcm-h} 22.000n {vcm-h})
Rip0 ip0 sp0 300
Rin0 in0 sn0 300
Cip0 sp0 0 40f
Cin0 sn0 0 40f
Vip1 ip1 0 pwl(0.000n {vcm+h} 2.250n {vcm+h} 2.300n {vcm-h} 4.250n {vcm-h} 4.300n {vcm-h} 6.250n {vcm-h} 6.300n {vcm+h} 8.250n {vcm+h} 8.300n {vcm+h} 10.250n {vcm+h} 10.300n {vcm+h} 12.250n {vcm+h} 12.300n {vcm+h} 14.250n {vcm+h} 14.300n {vcm+h} 16.250n {vcm+h} 16.300n {vcm-h} 18.250n {vcm-h} 18.300n {vcm+h} 20.250n {vcm+h} 20.300n {vcm-h} 22.250n {vcm-h})
Vin1 in1 0 pwl(0.000n {vcm-h} 2.250n {vcm-h} 2.300n {vcm+h} 4.250n {vcm+h} 4.300n {vcm+h} 6.250n {vcm+h} 6.300n {vcm-h} 8.250n {vcm-h} 8.300n {vcm-h} 10.250n {vcm-h} 10.300n {vcm-h} 12.250n {vcm-h} 12.300n {vcm-h} 14.250n {vcm-h} 14.300n {vcm-h} 16.250n {vcm-h} 16.300n {vcm+h} 18.250n {vcm+h} 18.300n {vcm-h} 20.250n {vcm-h} 20.300n {vcm+h} 22.250n {vcm+h})
Rip1 ip1 sp1 300
Rin1 in1 sn1 300
Cip1 sp1 0 40f
Cin1 sn1 0 40f
Vip2 ip2 0 pwl(0.000n {vcm+h} 2.500n {vcm+h} 2.550n {vcm-h} 4.500n {vcm-h} 4.550n {vcm-h} 6.500n {vcm-h} 6.550n {vcm-h} 8.500n {vcm-h} 8.550n {vcm+h} 10.500n {vcm+h} 10.550n {vcm-h} 12.500n {vcm-h} 12.550n {vcm-h} 14.500n {vcm-h} 14.550n {vcm+h} 16.500n {vcm+h} 16.550n {vcm-h} 18.500n {vcm-h} 18.550n {vcm-h} 20.500n {vcm-h} 20.550n {vcm+h} 22.500n {vcm+h})
Vin2 in2 0 pwl(0.000n {vcm-h} 2.500n {vcm-h} 2.550n {vcm+h} 4.500n {vcm+h} 4.550n {vcm+h} 6.500n {vcm+h} 6.550n {vcm+h} 8.500n {vcm+h} 8.550n {vcm-h} 10.500n {vcm-h} 10.550n {vcm+h} 12.500n {vcm+h} 12.550n {vcm+h} 14.500n {vcm+h} 14.550n {vcm-h} 16.500n {vcm-h} 16.550n {vcm+h} 18.500n {vcm+h} 18.550n {vcm+h} 20.500n {vcm+h} 20.550n {vcm-h} 22.500n {vcm-h})
Rip2 ip2 sp2 300
Rin2 in2 sn2 300
Cip2 sp2 0 40f
Cin2 sn2 0 40f
Vip3 ip3 0 pwl(0.000n {vcm+h} 2.750n {vcm+h} 2.800n {vcm-h} 4.750n {vcm-h} 4.800n {vcm+h} 6.750n {vcm+h} 6.800n {vcm+h} 8.750n {vcm+h} 8.800n {vcm-h} 10.750n {vcm-h} 10.800n {vcm+h} 12.750n {vcm+h} 12.800n {vcm+h} 14.750n {vcm+h} 14.800n {vcm+h} 16.750n {vcm+h} 16.800n {vcm+h} 18.750n {vcm+h} 18.800n {vcm-h} 20.750n {vcm-h} 20.800n {vcm+h} 22.750n {vcm+h})
Vin3 in3 0 pwl(0.000n {vcm-h} 2.750n {vcm-h} 2.800n {vcm+h} 4.750n {vcm+h} 4.800n {vcm-h} 6.750n {vcm-h} 6.800n {vcm-h} 8.750n {vcm-h} 8.800n {vcm+h} 10.750n {vcm+h} 10.800n {vcm-h} 12.750n {vcm-h} 12.800n {vcm-h} 14.750n {vcm-h} 14.800n {vcm-h} 16.750n {vcm-h} 16.800n {vcm-h} 18.750n {vcm-h} 18.800n {vcm+h} 20.750n {vcm+h} 20.800n {vcm-h} 22.750n {vcm-h})
Rip3 ip3 sp3 300
Rin3 in3 sn3 300
Cip3 sp3 0 40f
Cin3 sn3 0 40f
Vip4 ip4 0 pwl(0.000n {vcm+h} 3.000n {vcm+h} 3.050n {vcm-h} 5.000n {vcm-h} 5.050n {vcm+h} 7.000n {vcm+h} 7.050n {vcm-h} 9.000n {vcm-h} 9.050n {vcm-h} 11.000n {vcm-h} 11.050n {vcm+h} 13.000n {vcm+h} 13.050n {vcm-h} 15.000n {vcm-h} 15.050n {vcm+h} 17.000n {vcm+h} 17.050n {vcm+h} 19.000n {vcm+h} 19.050n {vcm+h} 21.000n {vcm+h} 21.050n {vcm-h} 23.000n {vcm-h})
Vin4 in4 0 pwl(0.000n {vcm-h} 3.000n {vcm-h} 3.050n {vcm+h} 5.000n {vcm+h} 5.050n {vcm-h} 7.000n {vcm-h} 7.050n {vcm+h} 9.000n {vcm+h} 9.050n {vcm+h} 11.000n {vcm+h} 11.050n {vcm-h} 13.000n {vcm-h} 13.050n {vcm+h} 15.000n {vcm+h} 15.050n {vcm-h} 17.000n {vcm-h} 17.050n {vcm-h} 19.000n {vcm-h} 19.050n {vcm-h} 21.000n {vcm-h} 21.050n {vcm+h} 23.000n {vcm+h})
Rip4 ip4 sp4 300
Rin4 in4 sn4 300
Cip4 sp4 0 40f
Cin4 sn4 0 40f
Vip5 ip5 0 pwl(0.000n {vcm+h} 3.250n {vcm+h} 3.300n {vcm+h} 5.250n {vcm+h} 5.300n {vcm-h} 7.250n {vcm-h} 7.300n {vcm-h} 9.250n {vcm-h} 9.300n {vcm+h} 11.250n {vcm+h} 11.300n {vcm-h} 13.250n {vcm-h} 13.300n {vcm+h} 15.250n {vcm+h} 15.300n {vcm-h} 17.250n {vcm-h} 17.300n {vcm+h} 19.250n {vcm+h} 19.300n {vcm-h} 21.250n {vcm-h} 21.300n {vcm+h} 23.250n {vcm+h})
Vin5 in5 0 pwl(0.000n {vcm-h} 3.250n {vcm-h} 3.300n {vcm-h} 5.250n {vcm-h} 5.300n {vcm+h} 7.250n {vcm+h} 7.300n {vcm+h} 9.250n {vcm+h} 9.300n {vcm-h} 11.250n {vcm-h} 11.300n {vcm+h} 13.250n {vcm+h} 13.300n {vcm-h} 15.250n {vcm-h} 15.300n {vcm+h} 17.250n {vcm+h} 17.300n {vcm-h} 19.250n {vcm-h} 19.300n {vcm+h} 21.250n {vcm+h} 21.300n {vcm-h} 23.250n {vcm-h})
Rip5 ip5 sp5 300
Rin5 in5 sn5 300
Cip5 sp5 0 40f
Cin5 sn5 0 40f
Vip6 ip6 0 pwl(0.000n {vcm+h} 3.500n {vcm+h} 3.550n {vcm-h} 5.500n {vcm-h} 5.550n {vcm-h} 7.500n {vcm-h} 7.550n {vcm-h} 9.500n {vcm-h} 9.550n {vcm-h} 11.500n {vcm-h} 11.550n {vcm-h} 13.500n {vcm-h} 13.550n {vcm-h} 15.500n {vcm-h} 15.550n {vcm+h} 17.500n {vcm+h} 17.550n {vcm-h} 19.500n {vcm-h} 19.550n {vcm-h} 21.500n {vcm-h} 21.550n {vcm-h} 23.500n {vcm-h})
Vin6 in6 0 pwl(0.000n {vcm-h} 3.500n {vcm-h} 3.550n {vcm+h} 5.500n {vcm+h} 5.550n {vcm+h} 7.500n {vcm+h} 7.550n {vcm+h} 9.500n {vcm+h} 9.550n {vcm+h} 11.500n {vcm+h} 11.550n {vcm+h} 13.500n {vcm+h} 13.550n {vcm+h} 15.500n {vcm+h} 15.550n {vcm-h} 17.500n {vcm-h} 17.550n {vcm+h} 19.500n {vcm+h} 19.550n {vcm+h} 21.500n {vcm+h} 21.550n {vcm+h} 23.500n {vcm+h})
Rip6 ip6 sp6 300
Rin6 in6 sn6 300
Cip6 sp6 0 40f
Cin6 sn6 0 40f
Vip7 ip7 0 pwl(0.000n {vcm-h} 3.750n {vcm-h} 3.800n {vcm-h} 5.750n {vcm-h} 5.800n {vcm-h} 7.750n {vcm-h} 7.800n {vcm+h} 9.750n {vcm+h} 9.800n {vcm-h} 11.750n {vcm-h} 11.800n {vcm+h} 13.750n {vcm+h} 13.800n {vcm-h} 15.750n {vcm-h} 15.800n {vcm-h} 17.750n {vcm-h} 17.800n {vcm-h} 19.750n {vcm-h} 19.800n {vcm+h} 21.750n {vcm+h} 21.800n {vcm+h} 23.750n {vcm+h})
Vin7 in7 0 pwl(0.000n {vcm+h} 3.750n {vcm+h} 3.800n {vcm+h} 5.750n {vcm+h} 5.800n {vcm+h} 7.750n {vcm+h} 7.800n {vcm-h} 9.750n {vcm-h} 9.800n {vcm+h} 11.750n {vcm+h} 11.800n {vcm-h} 13.750n {vcm-h} 13.800n {vcm+h} 15.750n {vcm+h} 15.800n {vcm+h} 17.750n {vcm+h} 17.800n {vcm+h} 19.750n {vcm+h} 19.800n {vcm-h} 21.750n {vcm-h} 21.800n {vcm-h} 23.750n {vcm-h})
Rip7 ip7 sp7 300
Rin7 in7 sn7 300
Cip7 sp7 0 40f
Cin7 sn7 0 40f

*------ slicers ---------------------------------------------------------------
Xs0 sp0 sn0 ph0 d0 d0b vdd vss slicer
Cqb0 d0b 0 2f
Xs1 sp1 sn1 ph1 e0 e0b vdd vss slicer
Cqb1 e0b 0 2f
Xs2 sp2 sn2 ph2 d1 d1b vdd vss slicer
Cqb2 d1b 0 2f
Xs3 sp3 sn3 ph3 e1 e1b vdd vss slicer
Cqb3 e1b 0 2f
Xs4 sp4 sn4 ph4 d2 d2b vdd vss slicer
Cqb4 d2b 0 2f
Xs5 sp5 sn5 ph5 e2 e2b vdd vss slicer
Cqb5 e2b 0 2f
Xs6 sp6 sn6 ph6 d3 d3b vdd vss slicer
Cqb6 d3b 0 2f
Xs7 sp7 sn7 ph7 e3 e3b vdd vss slicer
Cqb7 e3b 0 2f

*------ deserialiser ----------------------------------------------------------
Xd d3 d2 d1 d0 e3 e2 e1 e0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 ck2
+ d8_7 d8_6 d8_5 d8_4 d8_3 d8_2 d8_1 d8_0 e8_7 e8_6 e8_5 e8_4 e8_3 e8_2 e8_1 e8_0 vdds vss deser
Cod0 d8_0 0 5f
Cod1 d8_1 0 5f
Cod2 d8_2 0 5f
Cod3 d8_3 0 5f
Cod4 d8_4 0 5f
Cod5 d8_5 0 5f
Cod6 d8_6 0 5f
Cod7 d8_7 0 5f
Coe0 e8_0 0 5f
Coe1 e8_1 0 5f
Coe2 e8_2 0 5f
Coe3 e8_3 0 5f
Coe4 e8_4 0 5f
Coe5 e8_5 0 5f
Coe6 e8_6 0 5f
Coe7 e8_7 0 5f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
set t0 = 1.0e-9
set tstop = 29.5e-9
set nc = 11
tran 10p $tstop
* bit 8n+k, slicer k in cycle n
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
let half = v(vdd)[0]/2

*------ errors ----------------------------------------------------------------
* Each word is read 2 ns after ck2 falls, from the first fall past
* t0 + 5.5 ns, where w holds ring cycle mlast and h holds mlast - 1.
let tfrom = $t0 + 5.5e-9
meas tran tf1 when v(ck2)=half fall=1 from=$&tfrom
let mlast = floor((tf1 - $t0 - 0.9e-9)/2e-9) - 1
let nw = mlast - 1
let nerr = 0
let nbits = 0
let tf = tf1
while ((nw + 1) lt $nc) & ((tf + 2.2e-9) lt $tstop)
  let ts = tf + 2e-9
    let jd0 = 8*nw + 0
    let jd1 = 8*(nw+1) + 0
    meas tran vd0 find v(d8_0) at=$&ts
    meas tran vd1 find v(d8_4) at=$&ts
    meas tran ve0 find v(e8_0) at=$&ts
    meas tran ve1 find v(e8_4) at=$&ts
    let nerr = nerr + abs((vd0 gt half) - pat[jd0]) + abs((vd1 gt half) - pat[jd1])
    let nerr = nerr + abs((ve0 gt half) - pat[jd0+1]) + abs((ve1 gt half) - pat[jd1+1])
    let jd0 = 8*nw + 2
    let jd1 = 8*(nw+1) + 2
    meas tran vd0 find v(d8_1) at=$&ts
    meas tran vd1 find v(d8_5) at=$&ts
    meas tran ve0 find v(e8_1) at=$&ts
    meas tran ve1 find v(e8_5) at=$&ts
    let nerr = nerr + abs((vd0 gt half) - pat[jd0]) + abs((vd1 gt half) - pat[jd1])
    let nerr = nerr + abs((ve0 gt half) - pat[jd0+1]) + abs((ve1 gt half) - pat[jd1+1])
    let jd0 = 8*nw + 4
    let jd1 = 8*(nw+1) + 4
    meas tran vd0 find v(d8_2) at=$&ts
    meas tran vd1 find v(d8_6) at=$&ts
    meas tran ve0 find v(e8_2) at=$&ts
    meas tran ve1 find v(e8_6) at=$&ts
    let nerr = nerr + abs((vd0 gt half) - pat[jd0]) + abs((vd1 gt half) - pat[jd1])
    let nerr = nerr + abs((ve0 gt half) - pat[jd0+1]) + abs((ve1 gt half) - pat[jd1+1])
    let jd0 = 8*nw + 6
    let jd1 = 8*(nw+1) + 6
    meas tran vd0 find v(d8_3) at=$&ts
    meas tran vd1 find v(d8_7) at=$&ts
    meas tran ve0 find v(e8_3) at=$&ts
    meas tran ve1 find v(e8_7) at=$&ts
    let nerr = nerr + abs((vd0 gt half) - pat[jd0]) + abs((vd1 gt half) - pat[jd1])
    let nerr = nerr + abs((ve0 gt half) - pat[jd0+1]) + abs((ve1 gt half) - pat[jd1+1])
  let nbits = nbits + 16
  let nw = nw + 2
  let tf = tf + 4e-9
end
echo "fig: deser_errors = $&nerr"
echo "fig: deser_bits = $&nbits"

*------ latency ---------------------------------------------------------------
* slicer 0's edge to d8_0's change
let nwl = mlast + 1
let tfl = tf1 + 4e-9
let nsk = 0
while (pat[8*nwl] eq pat[8*(nwl-2)]) & (nsk lt 3)
  let nwl = nwl + 2
  let tfl = tfl + 4e-9
  let nsk = nsk + 1
end
let tfl0 = tfl - 0.2e-9
meas tran tdl when v(d8_0)=half cross=1 from=$&tfl0
let tlat = (tdl - ($t0 + 2e-9*nwl))*1e12
echo "fig: deser_latency_ps = $&tlat"
* d8 and e8 against ck4
let tk0 = tfl - 2.6e-9
meas tran tk4 when v(ck4)=half cross=1 from=$&tk0
let tck4 = (tdl - tk4)*1e12
echo "fig: deser_out_after_ck4_ps = $&tck4"
let tto = tf1 + 8e-9
meas tran idd avg i(Vdds) from=$&tf1 to=$&tto
let iua = -idd*1e6
echo "fig: deser_current_ua = $&iua"

*------ capture margins -------------------------------------------------------
* Setup runs from the new bit at the master's second node to the local
* clock, and hold from the clock to the next bit at the flop's input.
let suall = 1e6
let hoall = 1e6
* flop d0 on ca
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 1.75e-9 - 0.2e-9
  meas tran tc when v(xd.ca)=half rise=1 from=$&tw
  * from slicer 0's edge
  let tsk = $t0 + 2e-9*n + 0.0e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+0] ne pat[8*(n-1)+0]
    meas tran tm when v(xd.fad0_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+0] ne pat[8*n+0]
    meas tran tx when v(xd.fad0_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sud0 = msu*1e12
let hod0 = mho*1e12
echo "fig: deser_setup_d0_ps = $&sud0"
echo "fig: deser_hold_d0_ps = $&hod0"
let suall = min(suall, sud0)
let hoall = min(hoall, hod0)
* flop e0 on ca
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 1.75e-9 - 0.2e-9
  meas tran tc when v(xd.ca)=half rise=1 from=$&tw
  * from slicer 1's edge
  let tsk = $t0 + 2e-9*n + 0.25e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+1] ne pat[8*(n-1)+1]
    meas tran tm when v(xd.fae0_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+1] ne pat[8*n+1]
    meas tran tx when v(xd.fae0_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sue0 = msu*1e12
let hoe0 = mho*1e12
echo "fig: deser_setup_e0_ps = $&sue0"
echo "fig: deser_hold_e0_ps = $&hoe0"
let suall = min(suall, sue0)
let hoall = min(hoall, hoe0)
* flop d1 on ca
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 1.75e-9 - 0.2e-9
  meas tran tc when v(xd.ca)=half rise=1 from=$&tw
  * from slicer 2's edge
  let tsk = $t0 + 2e-9*n + 0.5e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+2] ne pat[8*(n-1)+2]
    meas tran tm when v(xd.fad1_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+2] ne pat[8*n+2]
    meas tran tx when v(xd.fad1_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sud1 = msu*1e12
let hod1 = mho*1e12
echo "fig: deser_setup_d1_ps = $&sud1"
echo "fig: deser_hold_d1_ps = $&hod1"
let suall = min(suall, sud1)
let hoall = min(hoall, hod1)
* flop e1 on ca
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 1.75e-9 - 0.2e-9
  meas tran tc when v(xd.ca)=half rise=1 from=$&tw
  * from slicer 3's edge
  let tsk = $t0 + 2e-9*n + 0.75e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+3] ne pat[8*(n-1)+3]
    meas tran tm when v(xd.fae1_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+3] ne pat[8*n+3]
    meas tran tx when v(xd.fae1_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sue1 = msu*1e12
let hoe1 = mho*1e12
echo "fig: deser_setup_e1_ps = $&sue1"
echo "fig: deser_hold_e1_ps = $&hoe1"
let suall = min(suall, sue1)
let hoall = min(hoall, hoe1)
* flop d2 on cb
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 2.75e-9 - 0.2e-9
  meas tran tc when v(xd.cb)=half rise=1 from=$&tw
  * from slicer 4's edge
  let tsk = $t0 + 2e-9*n + 1.0e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+4] ne pat[8*(n-1)+4]
    meas tran tm when v(xd.fbd2_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+4] ne pat[8*n+4]
    meas tran tx when v(xd.fbd2_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sud2 = msu*1e12
let hod2 = mho*1e12
echo "fig: deser_setup_d2_ps = $&sud2"
echo "fig: deser_hold_d2_ps = $&hod2"
let suall = min(suall, sud2)
let hoall = min(hoall, hod2)
* flop e2 on cb
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 2.75e-9 - 0.2e-9
  meas tran tc when v(xd.cb)=half rise=1 from=$&tw
  * from slicer 5's edge
  let tsk = $t0 + 2e-9*n + 1.25e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+5] ne pat[8*(n-1)+5]
    meas tran tm when v(xd.fbe2_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+5] ne pat[8*n+5]
    meas tran tx when v(xd.fbe2_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sue2 = msu*1e12
let hoe2 = mho*1e12
echo "fig: deser_setup_e2_ps = $&sue2"
echo "fig: deser_hold_e2_ps = $&hoe2"
let suall = min(suall, sue2)
let hoall = min(hoall, hoe2)
* flop d3 on cb
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 2.75e-9 - 0.2e-9
  meas tran tc when v(xd.cb)=half rise=1 from=$&tw
  * from slicer 6's edge
  let tsk = $t0 + 2e-9*n + 1.5e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+6] ne pat[8*(n-1)+6]
    meas tran tm when v(xd.fbd3_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+6] ne pat[8*n+6]
    meas tran tx when v(xd.fbd3_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sud3 = msu*1e12
let hod3 = mho*1e12
echo "fig: deser_setup_d3_ps = $&sud3"
echo "fig: deser_hold_d3_ps = $&hod3"
let suall = min(suall, sud3)
let hoall = min(hoall, hod3)
* flop e3 on cb
let msu = 1
let mho = 1
let n = 1
while n lt ($nc - 1)
  let tw = $t0 + 2e-9*n + 2.75e-9 - 0.2e-9
  meas tran tc when v(xd.cb)=half rise=1 from=$&tw
  * from slicer 7's edge
  let tsk = $t0 + 2e-9*n + 1.75e-9
  let tsk1 = tsk + 2e-9
  if pat[8*n+7] ne pat[8*(n-1)+7]
    meas tran tm when v(xd.fbe3_mb)=half cross=1 from=$&tsk
    let msu = min(msu, tc - tm)
  end
  if pat[8*(n+1)+7] ne pat[8*n+7]
    meas tran tx when v(xd.fbe3_x)=half cross=1 from=$&tsk1
    let mho = min(mho, tx - tc)
  end
  let n = n + 1
end
let sue3 = msu*1e12
let hoe3 = mho*1e12
echo "fig: deser_setup_e3_ps = $&sue3"
echo "fig: deser_hold_e3_ps = $&hoe3"
let suall = min(suall, sue3)
let hoall = min(hoall, hoe3)
echo "fig: deser_setup_ps = $&suall"
echo "fig: deser_hold_ps = $&hoall"
.endc
.end

