clkbuf match
*==============================================================================
* clkbuf_match.sp    eight clock buffers on one ring-like drive
*==============================================================================
.include header.spice
.include cells.spice
.param fck=500e6 vid=0.6
.include params.spice
.csparam tper={1/fck}

*------ supplies --------------------------------------------------------------
Vdd vdd 0 {vdd}
Vdc vddc 0 {vdd}

*------ drive -----------------------------------------------------------------
* A sine around vdd - 0.2 V crosses at about 0.94 V/ns, near the ring's
* slope at 500 MHz.
Vsp in_p 0 sin({vdd-0.2} {vid/4} {fck})
Vsn in_n 0 sin({vdd-0.2} {-vid/4} {fck})

*------ buffers ---------------------------------------------------------------
* shared ib_clk, 8 x 20 uA
Ib vdd ib 160u
X0 in_p in_n ck0 ib vddc 0 clkbuf
X1 in_p in_n ck1 ib vddc 0 clkbuf
X2 in_p in_n ck2 ib vddc 0 clkbuf
X3 in_p in_n ck3 ib vddc 0 clkbuf
X4 in_p in_n ck4 ib vddc 0 clkbuf
X5 in_p in_n ck5 ib vddc 0 clkbuf
X6 in_p in_n ck6 ib vddc 0 clkbuf
X7 in_p in_n ck7 ib vddc 0 clkbuf

*------ loads -----------------------------------------------------------------
* slicer pin, deser pin and route
C0 ck0 0 30f
C1 ck1 0 30f
C2 ck2 0 30f
C3 ck3 0 30f
C4 ck4 0 30f
C5 ck5 0 30f
C6 ck6 0 30f
C7 ck7 0 30f

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 2p 9n 0 2p
let half = v(vdd)[0]/2

* delay, mean of cycles 2 to 4
let dly = vector(8)*0
foreach k 0 1 2 3 4 5 6 7
  foreach n 2 3 4
    let tc = -1
    let tdn = $n*tper - tper/4
    meas tran tc when v(ck{$k})=half rise=1 td=tdn
    if tc lt tdn
      echo "clkbuf_match: no edge on ck$k in cycle $n"
      quit 1
    end
    let dly[$k] = dly[$k] + (tc - $n*tper)/3
  end
end

let err = (dly - mean(dly))*1e12
let errmax = vecmax(abs(err))
let dlyps = mean(dly)*1e12
meas tran ia avg i(Vdc) from=4n to=8n
let ima = -ia*1e3
foreach k 0 1 2 3 4 5 6 7
  let x = err[$k]
  echo "fig: match_err_{$k}_ps = $&x"
end
echo "fig: match_err_max_ps = $&errmax"
echo "fig: match_dly_ps = $&dlyps"
echo "fig: match_clkbufs_ma = $&ima"
.endc
.end
