iq_mismatch: whole QVCO with 0.5 % extra capacitance across the I tank
* ==============================================================================
* iq_mismatch.sp   IMRR of one mismatch sample at nominal code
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

* 0.5 % of the differential tank capacitance at code 16, 1.423 pF at the
* typical corner (the iq bench fits 1.370 pF at code 13, and each code adds
* 17.7 fF across the tank), so 7.1 fF as a square kit MIM across ip and in.
.param cextra_side = 2.12u
XCextra  xdut.ip  xdut.in  cap_cmim  w={cextra_side}  l={cextra_side}

.control
set num_threads=1
save ioutp ioutn qoutp qoutn
tran 5p 45n
let cextra_side_um = 2.12
echo "cextra_side_um = $&cextra_side_um"
set wr_singlescale
set wr_vecnames
wrdata iq_mismatch.txt ioutp ioutn qoutp qoutn
.endc
.end
