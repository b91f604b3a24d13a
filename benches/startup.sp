startup: whole QVCO from an enable edge
* ==============================================================================
* startup.sp   swing, sequence and ready time after the enable edge
* ==============================================================================

.include spice/qvco.spice
.param vtune_v = 0.55
.param code = 16
.param en_low = 1
.param t_en = 10n
.include benches/harness.spice

.control
set num_threads=1
save @inoise_ip[current] ioutp ioutn qoutp qoutn xdut.vtail xdut.vbuf xdut.vvar xdut.voff xdut.vcmb
tran 5p 120n

* gated bias nodes 60 ns after the edge, against their final value
meas tran vtail_60 find v(xdut.vtail) at=70n
meas tran vtail_end avg v(xdut.vtail) from=110n to=120n
meas tran vbuf_60 find v(xdut.vbuf) at=70n
meas tran vbuf_end avg v(xdut.vbuf) from=110n to=120n
let vtail_settle_pct = 100*abs(vtail_60 - vtail_end)/vtail_end
let vbuf_settle_pct = 100*abs(vbuf_60 - vbuf_end)/vbuf_end
echo "vtail_settle_pct = $&vtail_settle_pct"
echo "vbuf_settle_pct = $&vbuf_settle_pct"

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
