function: whole QVCO at code 16 and mid tuning
* ==============================================================================
* function.sp   frequency, IMRR and supply current at nominal code
* ==============================================================================

.include spice/qvco.spice
.param vtune_v = 0.55
.param code = 16
.param en_low = 0
.param t_en = 0
.param ripple_v = 0
.param rtune_source = 1k
.param ibias_rout = 1e12
.include benches/harness.spice
.include benches/start_noise.spice

.control
set num_threads=1
save @inoise_ip[current] ioutp ioutn qoutp qoutn i(Vsupply) xdut.ip xdut.in
tran 5p 40n
meas tran idd avg i(Vsupply) from=30n to=40n
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
* start-up noise must be live: a frozen trrandom reads 0 here
meas tran noise_pp pp @inoise_ip[current] from=0 to=5n
let noise_pp_ua = noise_pp*1e6
echo "noise_pp_ua = $&noise_pp_ua"

set wr_singlescale
set wr_vecnames
wrdata function.txt ioutp ioutn qoutp qoutn
.endc
.end
