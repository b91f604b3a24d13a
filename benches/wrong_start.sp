wrong_start: whole QVCO started in the wrong sequence
* ==============================================================================
* wrong_start.sp   recovery from a start with Q leading I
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

* ------------------------------------------------------------------------------
* Wrong-sequence burst
* ------------------------------------------------------------------------------
* A decaying 2.30 GHz current burst drives the tanks with Q leading I by
* 90 degrees, near the frequency of that mode, and is gone after 10 ns.

.param burst = 3m
.param burst_decay = 0.5e9
.param burst_f = 2.30e9
Iburst_ip  0  xdut.ip  SIN(0 {burst}  {burst_f} 0 {burst_decay} 0)
Iburst_in  0  xdut.in  SIN(0 {-burst} {burst_f} 0 {burst_decay} 0)
Iburst_qp  0  xdut.qp  SIN(0 {burst}  {burst_f} 0 {burst_decay} 90)
Iburst_qn  0  xdut.qn  SIN(0 {-burst} {burst_f} 0 {burst_decay} 90)

.control
set num_threads=1
save ioutp ioutn qoutp qoutn
tran 5p 80n
set wr_singlescale
set wr_vecnames
wrdata wrong_start.txt ioutp ioutn qoutp qoutn
.endc
.end
