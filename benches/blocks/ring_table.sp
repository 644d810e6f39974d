ring table
*==============================================================================
* ring_table.sp    ring frequency table and fine step, one run
*==============================================================================
.include header.spice
.include cells.spice
* lock target, bands near it
.param target=500e6 near=2
* settle, periods and time step
.param settle=6n periods=2 tstep=20p
* Codes the model locks on are read after 12 ns, since at 6 ns the ring is
* still 230 ppm from its settled rate at slow.
.param settle_near=12n
* one-LSB step and its time step
.param step=1 steptstep=10p
* code list, 1000*band + fine
.param code1=-1 code2=-1 code3=-1 code4=-1 code5=-1 code6=-1 code7=-1 code8=-1
.include params.spice
.include root/analog/ring.spice
.csparam target={target} near={near} settle={settle} periods={periods}
.csparam settle_near={settle_near}
.csparam tstep={tstep} step={step} level={vdd} steptstep={steptstep}
.csparam code1={code1} code2={code2} code3={code3} code4={code4}
.csparam code5={code5} code6={code6} code7={code7} code8={code8}

*------ supplies --------------------------------------------------------------
* ring supply apart
Vdd   vdd  0 {vdd}
Vddr  vddr 0 {vdd}
Vddk  vddk 0 {vdd}

*------ bias ------------------------------------------------------------------
Xb    ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd 0 bias
Xdt   ib_term ib_term 0 0    sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdi   ib_inbuf ib_inbuf 0 0  sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdf   ib_ctf ib_ctf 0 0      sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------ control bits ----------------------------------------------------------
* 1 kohm, as a buffer
Rb2   band2 cb2 1k
Rb1   band1 cb1 1k
Rb0   band0 cb0 1k
Vb2   cb2 0 pwl(0 0 1 0)
Vb1   cb1 0 pwl(0 0 1 0)
Vb0   cb0 0 pwl(0 0 1 0)
Rf8   fine8 cf8 1k
Rf7   fine7 cf7 1k
Rf6   fine6 cf6 1k
Rf5   fine5 cf5 1k
Rf4   fine4 cf4 1k
Rf3   fine3 cf3 1k
Rf2   fine2 cf2 1k
Rf1   fine1 cf1 1k
Rf0   fine0 cf0 1k
Vf8   cf8 0 pwl(0 0 1 0)
Vf7   cf7 0 pwl(0 0 1 0)
Vf6   cf6 0 pwl(0 0 1 0)
Vf5   cf5 0 pwl(0 0 1 0)
Vf4   cf4 0 pwl(0 0 1 0)
Vf3   cf3 0 pwl(0 0 1 0)
Vf2   cf2 0 pwl(0 0 1 0)
Vf1   cf1 0 pwl(0 0 1 0)
Vf0   cf0 0 pwl(0 0 1 0)

*------ ring ------------------------------------------------------------------
Xr    ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+     fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vddr 0 ring

* filter's four delay sections (estimate)
Cfbn  vbn 0    320f
Cfbp  vbp vddr 160f

*------ clock buffers ---------------------------------------------------------
* one ib_clk net, 25 fF loads
Xk0   ckp0 ckn0 ck0 ib_clk vddk 0  clkbuf
Xk1   ckp1 ckn1 ck1 ib_clk vddk 0  clkbuf
Xk2   ckp2 ckn2 ck2 ib_clk vddk 0  clkbuf
Xk3   ckp3 ckn3 ck3 ib_clk vddk 0  clkbuf
Xk4   ckn0 ckp0 ck4 ib_clk vddk 0  clkbuf
Xk5   ckn1 ckp1 ck5 ib_clk vddk 0  clkbuf
Xk6   ckn2 ckp2 ck6 ib_clk vddk 0  clkbuf
Xk7   ckn3 ckp3 ck7 ib_clk vddk 0  clkbuf
Cl0   ck0 0 25f
Cl1   ck1 0 25f
Cl2   ck2 0 25f
Cl3   ck3 0 25f
Cl4   ck4 0 25f
Cl5   ck5 0 25f
Cl6   ck6 0 25f
Cl7   ck7 0 25f

* kick, stage 0's outputs 0.4 V apart
.ic v(ckp0)={vdd} v(ckn0)={vdd-0.4}
.save v(ckp0) v(ckn0)

*------ analysis --------------------------------------------------------------
* KLU, the faster solver for this deck
.option klu
.control
set num_threads=1

*------ code list -------------------------------------------------------------
* measured codes
let tband = vector(40)*0
let tfine = vector(40)*0
let tfreq = vector(40)*0
let ncode = 0
let nlist = 0
let list = vector(8)*0 - 1
let list[0] = code1
let list[1] = code2
let list[2] = code3
let list[3] = code4
let list[4] = code5
let list[5] = code6
let list[6] = code7
let list[7] = code8
foreach k 0 1 2 3 4 5 6 7
  if list[$k] ge 0
    let nlist = nlist + 1
  end
end

* codes of one pass, frequency rising
let pband = vector(40)*0
let pfine = vector(40)*0
let npend = 0
if nlist gt 0
  foreach k 0 1 2 3 4 5 6 7
    if list[$k] ge 0
      let pband[npend] = floor(list[$k]/1000)
      let pfine[npend] = list[$k] - 1000*pband[npend]
      let npend = npend + 1
    end
  end
else
  foreach b 0 1 2 3 4 5 6 7
    let pband[npend] = $b
    let pfine[npend] = 0
    let pband[npend+1] = $b
    let pfine[npend+1] = 511
    let npend = npend + 2
  end
end

*------ table runs ------------------------------------------------------------
* A code runs settle plus periods + 1/2 of the longest period it can
* have, that of fine 0 in its band or the band below, or else 5 ns. The
* reading starts at the first crossing of either sign after settle.
let pass = 1
while pass le 2
  let j = 0
  while j lt npend
    let b = pband[j]
    let fine = pfine[j]
    let tguess = 5n
    let i = 0
    while i lt ncode
      if (tfine[i] eq 0) and (tfreq[i] gt 0)
        if tband[i] eq b
          let tguess = 1.1/(tfreq[i]*(1 + 0.25*fine/511))
        end
        if (tband[i] eq b - 1) and (fine eq 0)
          let tguess = 1/tfreq[i]
        end
      end
      let i = i + 1
    end
    let lb2 = level*(floor(b/4) - 2*floor(b/8))
    let lb1 = level*(floor(b/2) - 2*floor(b/4))
    let lb0 = level*(b - 2*floor(b/2))
    alter @vb2[pwl] = [ 0 $&lb2 1 $&lb2 ]
    alter @vb1[pwl] = [ 0 $&lb1 1 $&lb1 ]
    alter @vb0[pwl] = [ 0 $&lb0 1 $&lb0 ]
    foreach k 0 1 2 3 4 5 6 7 8
      let lf = level*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
      alter @vf{$k}[pwl] = [ 0 $&lf 1 $&lf ]
    end
    let fr = 0
    let tread = settle
    if (pass eq 2) or (nlist gt 0)
      let tread = settle_near
    end
    let tstop = tread + (periods + 0.5)*tguess
    tran $&tstep $&tstop 0 $&tstep
    let vd = v(ckp0) - v(ckn0)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 cross=1 td=$&tread
    let nr = 2*periods + 1
    meas tran tb when vd=0 cross=$&nr td=$&tread
    if (ta gt tread) and (tb gt ta)
      let fr = periods/(tb - ta)
    end
    destroy all
    let tband[ncode] = b
    let tfine[ncode] = fine
    let tfreq[ncode] = fr
    let ncode = ncode + 1
    if fr gt 0
      echo "fig: ring_b{$&b}_f{$&fine}_hz = $&fr"
    else
      echo "ring_table: band $&b fine $&fine found no $&periods periods"
      echo "fig: ring_b{$&b}_f{$&fine}_hz = 0"
    end
    let j = j + 1
  end

  *------ bands next to target ------------------------------------------------
  * The lock band has target nearest the middle of its fine range, as the
  * FLL picks. The second is the neighbour on target's side of that middle.
  let npend = 0
  if (pass eq 1) and (nlist eq 0)
    let f0 = vector(8)*0
    let f1 = vector(8)*0
    foreach b 0 1 2 3 4 5 6 7
      let i = 0
      while i lt ncode
        if (tband[i] eq $b) and (tfine[i] eq 0)
          let f0[$b] = tfreq[i]
        end
        if (tband[i] eq $b) and (tfine[i] eq 511)
          let f1[$b] = tfreq[i]
        end
        let i = i + 1
      end
    end
    let pos = vector(8)*0
    let lockband = -1
    let best = 1e9
    foreach b 0 1 2 3 4 5 6 7
      if (f0[$b] gt 0) and (f1[$b] gt f0[$b])
        let pos[$b] = ln(target/f0[$b])/ln(f1[$b]/f0[$b])
      else
        let pos[$b] = -1e3
      end
      if abs(pos[$b] - 0.5) lt best
        let best = abs(pos[$b] - 0.5)
        let lockband = $b
      end
    end
    let second = lockband - 1
    if pos[lockband] gt 0.5
      let second = lockband + 1
    end
    if second lt 0
      let second = 1
    end
    if second gt 7
      let second = 6
    end
    foreach b 0 1 2 3 4 5 6 7
      let inner = 0
      if $b eq lockband
        let inner = 1
      end
      if ($b eq second) and (near ge 2)
        let inner = 1
      end
      if inner eq 1
        foreach q 64 128 192 256 320 384 448
          let pband[npend] = $b
          let pfine[npend] = $q
          let npend = npend + 1
        end
      end
    end
  end
  let pass = pass + 1
end
echo "fig: ring_table_codes = $&ncode"

*------ figures over the bands ------------------------------------------------
if nlist eq 0
  let stepmax = 0
  let rangemin = 1e9
  let lsbmin = 1e9
  let lsbmax = 0
  foreach b 0 1 2 3 4 5 6 7
    let rng = 100*(f1[$b]/f0[$b] - 1)
    let lsb = 1e6*ln(f1[$b]/f0[$b])/511
    if rng lt rangemin
      let rangemin = rng
    end
    if lsb lt lsbmin
      let lsbmin = lsb
    end
    if lsb gt lsbmax
      let lsbmax = lsb
    end
  end
  foreach b 0 1 2 3 4 5 6
    let bs = 100*(f0[$b+1]/f0[$b] - 1)
    if bs gt stepmax
      let stepmax = bs
    end
  end
  echo "fig: ring_band_step_max_pct = $&stepmax"
  echo "fig: ring_fine_range_min_pct = $&rangemin"
  echo "fig: ring_lsb_min_ppm = $&lsbmin"
  echo "fig: ring_lsb_max_ppm = $&lsbmax"

  *------ lock code -----------------------------------------------------------
  * log interpolation in the lock band
  let lfine = -1
  let i = 0
  let lo = -1
  let hi = -1
  let flo = 0
  let fhi = 1e12
  while i lt ncode
    if tband[i] eq lockband
      if (tfreq[i] le target) and (tfine[i] ge lo)
        let lo = tfine[i]
        let flo = tfreq[i]
      end
      if (tfreq[i] gt target) and ((hi lt 0) or (tfine[i] lt hi))
        let hi = tfine[i]
        let fhi = tfreq[i]
      end
    end
    let i = i + 1
  end
  if (lo ge 0) and (hi ge 0)
    let lfine = floor(lo + (hi - lo)*ln(target/flo)/ln(fhi/flo) + 0.5)
  end
  if (lo ge 0) and (hi lt 0)
    let lfine = 511
  end
  if (lo lt 0) and (hi ge 0)
    let lfine = 0
  end
  let flock = flo
  if (lo ge 0) and (hi ge 0)
    let flock = flo*(fhi/flo)^((lfine - lo)/(hi - lo))
  end
  if lo lt 0
    let flock = fhi
  end
  let down = 100*(flock/f0[lockband] - 1)
  let up = 100*(f1[lockband]/flock - 1)
  echo "fig: ring_lock_band = $&lockband"
  echo "fig: ring_lock_fine = $&lfine"
  echo "fig: ring_spare_down_pct = $&down"
  echo "fig: ring_spare_up_pct = $&up"

  *------ one-LSB step at the lock code ---------------------------------------
  * Settling is the time from the step after which every period lies within
  * 10 % of the step of the new period. The time constant is that of the
  * first-order response that loses the same phase.
  if step eq 1
    let sfine = lfine + 1
    if lfine ge 511
      let sfine = 510
    end
    let tjump = 20n
    let tend = 44n
    let tedge = tjump + 50p
    foreach k 0 1 2 3 4 5 6 7 8
      let l1 = level*(floor(lfine/2^$k) - 2*floor(lfine/2^($k+1)))
      let l2 = level*(floor(sfine/2^$k) - 2*floor(sfine/2^($k+1)))
      alter @vf{$k}[pwl] = [ 0 $&l1 $&tjump $&l1 $&tedge $&l2 ]
    end
    let lb2 = level*(floor(lockband/4) - 2*floor(lockband/8))
    let lb1 = level*(floor(lockband/2) - 2*floor(lockband/4))
    let lb0 = level*(lockband - 2*floor(lockband/2))
    alter @vb2[pwl] = [ 0 $&lb2 1 $&lb2 ]
    alter @vb1[pwl] = [ 0 $&lb1 1 $&lb1 ]
    alter @vb0[pwl] = [ 0 $&lb0 1 $&lb0 ]
    tran $&steptstep $&tend 0 $&steptstep
    let vd = v(ckp0) - v(ckn0)
    * rising crossings from 12 ns
    meas tran t0 when vd=0 rise=1 td=12n
    meas tran t1 when vd=0 rise=2 td=12n
    let nx = floor((tend - t0)/(1.05*(t1 - t0)))
    let tx = vector(nx)*0
    let i = 0
    while i lt nx
      let nr = i + 1
      meas tran tc when vd=0 rise=$&nr td=12n
      let tx[i] = tc
      let i = i + 1
    end
    * old period, new period
    let told = 0
    let nold = 0
    let i = 1
    while i lt nx
      if (tx[i] lt tjump) and (tx[i-1] gt tjump - 6n)
        let told = told + tx[i] - tx[i-1]
        let nold = nold + 1
      end
      let i = i + 1
    end
    let told = told/nold
    let tnew = (tx[nx-1] - tx[nx-4])/3
    let jump = tnew - told
    * settling
    let tset = -1
    let i = nx - 1
    let inside = 1
    while (i ge 1) and (inside eq 1)
      if abs(tx[i] - tx[i-1] - tnew) le 0.1*abs(jump)
        let tset = tx[i-1] - tjump
        let i = i - 1
      else
        let inside = 0
      end
    end
    * time constant
    let ilast = 0
    let i = 0
    while i lt nx
      if tx[i] lt tjump
        let ilast = i
      end
      let i = i + 1
    end
    let phase = ilast + (tjump - tx[ilast])/told
    let late = 0
    foreach k 1 2 3
      let jj = nx - $k
      let late = late + (tx[jj] - tjump - (jj - phase)*tnew)/3
    end
    let tau = late*told/(told - tnew)
    let ppm = 1e6*(told/tnew - 1)
    let fold = 1/told
    echo "fig: ring_lock_hz = $&fold"
    echo "fig: ring_fine_step_ppm = $&ppm"
    echo "fig: ring_fine_settle_s = $&tset"
    echo "fig: ring_fine_tau_s = $&tau"
  end
end
.endc
.end
