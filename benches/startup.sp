startup: whole QVCO from an enable edge
* ==============================================================================
* startup.sp   swing, sequence and ready time after the enable edge
* ==============================================================================

.include spice/qvco.spice
.param vtune_v = 0.55
.param code = 16
.param en_low = 1
.param t_en = 10n
.param ripple_v = 0
.param rtune_source = 1k
.param ibias_rout = 1e12
.include benches/harness.spice
.include benches/start_noise.spice

.control
set num_threads=1
save @inoise_ip[current] ioutp ioutn qoutp qoutn xdut.vtail xdut.vbuf xdut.vvar xdut.voff xdut.vcmb
tran 5p 165n

* gated bias nodes 60 ns after the edge, against their final value
meas tran vtail_60 find v(xdut.vtail) at=70n
meas tran vtail_end avg v(xdut.vtail) from=110n to=120n
meas tran vbuf_60 find v(xdut.vbuf) at=70n
meas tran vbuf_end avg v(xdut.vbuf) from=110n to=120n
let vtail_settle_pct = 100*abs(vtail_60 - vtail_end)/vtail_end
let vbuf_settle_pct = 100*abs(vbuf_60 - vbuf_end)/vbuf_end
echo "vtail_settle_pct = $&vtail_settle_pct"
echo "vbuf_settle_pct = $&vbuf_settle_pct"

* reference diode and vvar at the edge, against their level just before it
meas tran vtail_before avg v(xdut.vtail) from=5n to=10n
meas tran vtail_low min v(xdut.vtail) from=10n to=40n
meas tran vvar_before avg v(xdut.vvar) from=5n to=10n
meas tran vvar_low min v(xdut.vvar) from=10n to=110n
let vtail_dip_mv = 1e3*(vtail_before - vtail_low)
let vvar_dip_mv = 1e3*(vvar_before - vvar_low)
echo "vtail_dip_mv = $&vtail_dip_mv"
echo "vvar_dip_mv = $&vvar_dip_mv"

* frequency 100 ns after the edge against the end of the run, 20 cycles each
* (a control-section meas takes no v(a,b), so the difference is a vector)
let vout_i = v(ioutp) - v(ioutn)
meas tran early_first when vout_i=0 rise=1 from=110n
meas tran early_last when vout_i=0 rise=21 from=110n
meas tran late_first when vout_i=0 rise=1 from=150n
meas tran late_last when vout_i=0 rise=21 from=150n
let f_error_khz = 1e-3*20*(1/(early_last - early_first) - 1/(late_last - late_first))
echo "f_error_khz = $&f_error_khz"

* bias voltages
meas tran vvar_v avg v(xdut.vvar) from=110n to=120n
meas tran voff_v avg v(xdut.voff) from=110n to=120n
meas tran vcmb_v avg v(xdut.vcmb) from=110n to=120n
echo "vtail_v = $&vtail_end"

* start-up noise must be live: a frozen trrandom reads 0 here
meas tran noise_pp pp @inoise_ip[current] from=0 to=5n
let noise_pp_ua = noise_pp*1e6
echo "noise_pp_ua = $&noise_pp_ua"

set wr_singlescale
set wr_vecnames
wrdata startup.txt ioutp ioutn qoutp qoutn
.endc
.end
