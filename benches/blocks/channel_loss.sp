* channel_loss bench
*==============================================================================
* channel_loss.sp    insertion loss of both board channels
*==============================================================================
.include params.spice
.include root/channel/long.spice
.include root/channel/short.spice

*------ long channel between 50 ohm ports -------------------------------------
vlp slp 0 dc 0 ac 0.5
vln sln 0 dc 0 ac 0.5 180
rslp slp ltx_p 50
rsln sln ltx_n 50
xlong ltx_p ltx_n lrx_p lrx_n channel_long
rlp lrx_p 0 50
rln lrx_n 0 50

*------ short channel between 50 ohm ports ------------------------------------
vsp ssp 0 dc 0 ac 0.5
vsn ssn 0 dc 0 ac 0.5 180
rssp ssp stx_p 50
rssn ssn stx_n 50
xshort stx_p stx_n srx_p srx_n channel_short
rsp srx_p 0 50
rsn srx_n 0 50

*------ analysis --------------------------------------------------------------
.control
set num_threads=1
* The source is 1 V open circuit behind 50 ohm a side, so S21 is twice the
* received voltage.
* one exact point at 1 GHz
ac lin 1 1g 1g
let long_loss_db = -db(2*(v(lrx_p)-v(lrx_n)))
let short_loss_db = -db(2*(v(srx_p)-v(srx_n)))
echo "fig: long_loss_db = $&long_loss_db"
echo "fig: short_loss_db = $&short_loss_db"
* the curves for the plot
ac dec 50 10meg 5g
let long_db = -db(2*(v(lrx_p)-v(lrx_n)))
let short_db = -db(2*(v(srx_p)-v(srx_n)))
set wr_singlescale
set wr_vecnames
wrdata channel_loss.dat long_db short_db
.endc
.end
