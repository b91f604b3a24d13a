iq_mismatch: whole QVCO with 0.5 % extra capacitance across the I tank
* ==============================================================================
* iq_mismatch.sp   IMRR of one mismatch sample at nominal code
* ==============================================================================

.include spice/qvco.spice
.param vtune_v = 0.55
.param code = 16
.param en_low = 0
.param t_en = 0
.include benches/harness.spice

* 0.5 % of the differential tank capacitance at code 16 (typical corner, from
* the iq bench's cdiff_pf), as a square kit MIM across ip and in.
.param cextra_side = 2.19u
XCextra  xdut.ip  xdut.in  cap_cmim  w={cextra_side}  l={cextra_side}

.control
set num_threads=1
save ioutp ioutn qoutp qoutn
tran 5p 45n
let cextra_side_um = 2.19
echo "cextra_side_um = $&cextra_side_um"
set wr_singlescale
set wr_vecnames
wrdata iq_mismatch.txt ioutp ioutn qoutp qoutn
.endc
.end
