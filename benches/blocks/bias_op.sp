bias operating point
*==============================================================================
* bias_op.sp    bias operating point from -40 to 125 C
*==============================================================================
.include header.spice
.include cells.spice
.include params.spice

*------ supply and bias -------------------------------------------------------
Vdd vdd 0 {vdd}
Xb ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd 0 bias

*------ loads -----------------------------------------------------------------
* as in bias.sp
Vt ib_term dt 0
Vi ib_inbuf di 0
Vf ib_ctf df 0
Vr ib_ring dr 0
Vk ib_clk dk 0
Xdt dt dt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdi di di 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdf df df 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdr dr dr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdk dk dk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
set live = 0
set dead = 0
set points = 0
set term_min = 1e9
set term_max = -1e9
set ring_min = 1e9
set ring_max = -1e9
set clk_min = 1e9
set clk_max = -1e9

* Each op starts afresh (a false state at one temperature does not carry
* into the next), so the sweep reads as 34 separate runs.
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  let it = i(Vt)*1e6
  let ii = i(Vi)*1e6
  let if = i(Vf)*1e6
  let ir = i(Vr)*1e6
  let ik = i(Vk)*1e6
  let idd = -i(Vdd)*1e6

  * live, outputs within 25 %
  let ok = (it gt 15) and (it lt 25) and (ii gt 15) and (ii lt 25) and (if gt 15) and (if lt 25) and (ir gt 15) and (ir lt 25) and (ik gt 120) and (ik lt 200)
  echo "bias_op: $t C term $&it inbuf $&ii ctf $&if ring $&ir clk $&ik supply $&idd live $&ok"

  let n = $points + 1
  set points = "$&n"
  if ok
    let n = $live + 1
    set live = "$&n"
  else
    let n = $dead + 1
    set dead = "$&n"
  end
  if it lt $term_min
    set term_min = "$&it"
  end
  if it gt $term_max
    set term_max = "$&it"
  end
  if ir lt $ring_min
    set ring_min = "$&ir"
  end
  if ir gt $ring_max
    set ring_max = "$&ir"
  end
  if ik lt $clk_min
    set clk_min = "$&ik"
  end
  if ik gt $clk_max
    set clk_max = "$&ik"
  end
  destroy all
end

echo "fig: bias_op_points = $points"
echo "fig: bias_op_live = $live"
echo "fig: bias_op_dead = $dead"
echo "fig: bias_op_term_min_ua = $term_min"
echo "fig: bias_op_term_max_ua = $term_max"
echo "fig: bias_op_ring_min_ua = $ring_min"
echo "fig: bias_op_ring_max_ua = $ring_max"
echo "fig: bias_op_clk_min_ua = $clk_min"
echo "fig: bias_op_clk_max_ua = $clk_max"
.endc
.end
