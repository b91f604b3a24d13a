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

* The square kit MIM across ip and in is 7.08 fF, sized for 0.5 % of the
* 1.423 pF that the tank held at code 16 and tt when the bank and bias block
* were schematics. It falls short of 0.5 % on the extracted cells
* (signoff/pending, mismatch_capacitor).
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
