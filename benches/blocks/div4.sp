div4 bench
*==============================================================================
* div4.sp    divide by 2 and 4 from four start states
*==============================================================================
.include header.spice
* input frequency, 150 to 900 MHz
.param fin=900e6
.include params.spice
.include cells.spice
.param tin={1/fin} tedge={60p/0.8}
.csparam tin={1/fin}
.csparam tedge={60p/0.8}
.csparam tstop={0.3n+30/fin}

*------ supplies and clock ----------------------------------------------------
Vdd vdd 0 {vdd}
Vd0 vdd0 0 {vdd}
Vss vss 0 0
Vck cks 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tin/2-tedge} {tin})
Rc0 cks ck_0 300
Rc1 cks ck_1 300
Rc2 cks ck_2 300
Rc3 cks ck_3 300

*------ four dividers ---------------------------------------------------------
X0 ck_0 ck2_0 ck4_0 vdd0 vss div4
X1 ck_1 ck2_1 ck4_1 vdd vss div4
X2 ck_2 ck2_2 ck4_2 vdd vss div4
X3 ck_3 ck2_3 ck4_3 vdd vss div4
C20 ck2_0 0 40f
C21 ck2_1 0 40f
C22 ck2_2 0 40f
C23 ck2_3 0 40f
C40 ck4_0 0 20f
C41 ck4_1 0 20f
C42 ck4_2 0 20f
C43 ck4_3 0 20f
* start states
.ic v(x0.q1)=0 v(x0.q2)=0 v(x0.a1)=0 v(x0.b1)=0 v(x0.a2)=0 v(x0.b2)=0
.ic v(x1.q1)={vdd} v(x1.q2)=0 v(x1.a1)=0 v(x1.b1)=0 v(x1.o1)={vdd/2} v(ck2_1)={vdd/2}
.ic v(x2.q1)=0 v(x2.q2)={vdd} v(x2.a1)=0 v(x2.b1)={vdd} v(x2.a2)={vdd} v(x2.s1)={vdd/2}
.ic v(x3.q1)={vdd} v(x3.q2)={vdd} v(x3.a1)={vdd} v(x3.b1)={vdd} v(x3.a2)=0 v(x3.b2)=0 v(ck4_3)={vdd/2}

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 2p $&tstop uic
let half = v(vdd)[0]/2
let p2 = 2*tin
let p4 = 4*tin
let ok = 1
let nmeas = 0
foreach n 0 1 2 3
  * ck4 edges 3 to 5, ck2's 7 to 11
  let a2 = -1
  let b2 = -1
  let a4 = -1
  let b4 = -1
  let c2 = -1
  meas tran a2 when v(ck2_$n)=half rise=7
  meas tran b2 when v(ck2_$n)=half rise=11
  meas tran a4 when v(ck4_$n)=half rise=3
  meas tran b4 when v(ck4_$n)=half rise=5
  let per2 = (b2-a2)/4
  let per4 = (b4-a4)/2
  let e2 = abs(per2/p2-1)
  let e4 = abs(per4/p4-1)
  let bad = (e2 gt 0.01) or (e4 gt 0.01) or (a2 lt 0) or (b2 le a2) or (a4 lt 0) or (b4 le a4)
  if bad
    let ok = 0
    echo "div4 copy $n: period error ck2 $&e2 ck4 $&e4"
  end
  * ck to ck2 delay
  let t2 = a2 - 0.3n - tedge/2
  let kin = floor(t2/tin)
  let d2 = t2 - kin*tin
  if (d2 gt tin/2)
    let ok = 0
    echo "div4 copy $n: ck2 is $&d2 s after ck's rising edge"
  end
  * ck2 to ck4 delay
  let tc = a4 - p2/2
  meas tran c2 when v(ck2_$n)=half rise=1 td=tc
  let d4 = a4 - c2
  if (c2 lt 0) or (d4 lt 0) or (d4 gt p2/2)
    let ok = 0
    echo "div4 copy $n: ck4 is $&d4 s after ck2's rising edge"
  end
  if $n eq 0
    let d2ps = d2*1e12
    let d4ps = d4*1e12
  end
  let nmeas = nmeas + 1
end
let ti0 = 0.3n+10*tin
let ti1 = 0.3n+26*tin
meas tran i0 avg i(Vd0) from=ti0 to=ti1
let ima = -i0*1e3
if nmeas eq 4
  echo "fig: div4_ok = $&ok"
  echo "fig: div4_ck_to_ck2_ps = $&d2ps"
  echo "fig: div4_ck2_to_ck4_ps = $&d4ps"
  echo "fig: div4_ma = $&ima"
end
.endc
.end
