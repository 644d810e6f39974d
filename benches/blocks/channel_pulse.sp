* channel_pulse bench
*==============================================================================
* channel_pulse.sp    one-UI pulse response of both channels at the pads
*==============================================================================
.include params.spice
.include root/channel/long.spice
.include root/channel/short.spice

*------ long channel ----------------------------------------------------------
.param ui=500p tr=100p t0=1n
vlp slp 0 dc 0 pulse(0 0.4 {t0} {tr} {tr} {ui-tr} 1)
vln sln 0 dc 0 pulse(0 -0.4 {t0} {tr} {tr} {ui-tr} 1)
rslp slp ltx_p 50
rsln sln ltx_n 50
ctlp ltx_p 0 200f
ctln ltx_n 0 200f
xlong ltx_p ltx_n lrx_p lrx_n channel_long
crlp lrx_p 0 200f
crln lrx_n 0 200f
rlp lrx_p 0 50
rln lrx_n 0 50

*------ short channel ---------------------------------------------------------
vsp ssp 0 dc 0 pulse(0 0.4 {t0} {tr} {tr} {ui-tr} 1)
vsn ssn 0 dc 0 pulse(0 -0.4 {t0} {tr} {tr} {ui-tr} 1)
rssp ssp stx_p 50
rssn ssn stx_n 50
ctsp stx_p 0 200f
ctsn stx_n 0 200f
xshort stx_p stx_n srx_p srx_n channel_short
crsp srx_p 0 200f
crsn srx_n 0 200f
rsp srx_p 0 50
rsn srx_n 0 50

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
tran 1p 25n 0 2p
let vd_long = v(lrx_p)-v(lrx_n)
let vd_short = v(srx_p)-v(srx_n)
* pulse centre, t0 + tr + (ui - tr)/2
let tc = 1.3n
let ui = 500p
* long channel
let pk = -1
let tpk = -1
meas tran pk max vd_long
meas tran tpk max_at vd_long
if pk < 0 or tpk < 0
  echo "Error: channel_pulse: peak of vd_long not measured"
end
let tm1 = tpk - ui
let tp1 = tpk + ui
let tp2 = tpk + 2*ui
let hm1 = -99
let hp1 = -99
let hp2 = -99
meas tran hm1 find vd_long at=$&tm1
meas tran hp1 find vd_long at=$&tp1
meas tran hp2 find vd_long at=$&tp2
if hm1 = -99 or hp1 = -99 or hp2 = -99
  echo "Error: channel_pulse: cursors of vd_long not measured"
end
let pk_mv = pk*1000
let dl_ns = (tpk - tc)*1e9
let cm1 = 100*hm1/pk
let cp1 = 100*hp1/pk
let cp2 = 100*hp2/pk
echo "fig: long_pulse_peak_mv = $&pk_mv"
echo "fig: long_peak_delay_ns = $&dl_ns"
echo "fig: long_cursor_m1_pct = $&cm1"
echo "fig: long_cursor_p1_pct = $&cp1"
echo "fig: long_cursor_p2_pct = $&cp2"
* short channel
let pk = -1
let tpk = -1
meas tran pk max vd_short
meas tran tpk max_at vd_short
if pk < 0 or tpk < 0
  echo "Error: channel_pulse: peak of vd_short not measured"
end
let tm1 = tpk - ui
let tp1 = tpk + ui
let tp2 = tpk + 2*ui
let hm1 = -99
let hp1 = -99
let hp2 = -99
meas tran hm1 find vd_short at=$&tm1
meas tran hp1 find vd_short at=$&tp1
meas tran hp2 find vd_short at=$&tp2
if hm1 = -99 or hp1 = -99 or hp2 = -99
  echo "Error: channel_pulse: cursors of vd_short not measured"
end
let pk_mv = pk*1000
let dl_ns = (tpk - tc)*1e9
let cm1 = 100*hm1/pk
let cp1 = 100*hp1/pk
let cp2 = 100*hp2/pk
echo "fig: short_pulse_peak_mv = $&pk_mv"
echo "fig: short_peak_delay_ns = $&dl_ns"
echo "fig: short_cursor_m1_pct = $&cm1"
echo "fig: short_cursor_p1_pct = $&cp1"
echo "fig: short_cursor_p2_pct = $&cp2"
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.dat vd_long vd_short
.endc
.end
