core: VCO core alone with lumped coils and 0.5 % extra capacitance across the I tank
* ==============================================================================
* core.sp   IMRR and sequence of the core with kit MIM loads
* ==============================================================================

.include spice/qvco.spice

* ------------------------------------------------------------------------------
* Supply, bias and controls
* ------------------------------------------------------------------------------

Vsupply  vdd_source   0            {vdd}
Rsupply  vdd_source   vdd          0.05

* the tail's reference: one 2 um finger of the tail and a copy of its switch
Iref     vdd          vtail        50u
XMref    vtail        vtail        ref_source  0  sg13_lv_nmos  w=2u  l=0.5u   ng=1
XMref_en ref_source   vdd          0           0  sg13_lv_nmos  w=6u  l=0.13u  ng=1

Vvar     vvar_source  0            0.72
Rvar     vvar_source  vvar         1k
Vtune    tune_source  0            0.55
Rtune    tune_source  vtune        1k

* en_on is 0 for the tank capacitance fit and 1 for the transient
.param en_on = 0
Venable  en_source    0            {vdd * en_on}
Renable  en_source    en           1k

* ------------------------------------------------------------------------------
* Core, coils and loads
* ------------------------------------------------------------------------------

Xcore    ip in qp qn  vtail vvar vtune en  vdd 0  qvco_core

xcoil_i  ip  in  vdd  coil
xcoil_q  qp  qn  vdd  coil

* Bank at code 16 and buffer inputs; the core's own wiring comes from the
* extraction
XCbank_ip  ip  0  cap_cmim  w=32.6u  l=32.6u
XCbank_in  in  0  cap_cmim  w=32.6u  l=32.6u
XCbank_qp  qp  0  cap_cmim  w=32.6u  l=32.6u
XCbank_qn  qn  0  cap_cmim  w=32.6u  l=32.6u
XCbuf_ip   ip  0  cap_cmim  w=7u     l=4.7u
XCbuf_in   in  0  cap_cmim  w=7u     l=4.7u
XCbuf_qp   qp  0  cap_cmim  w=7u     l=4.7u
XCbuf_qn   qn  0  cap_cmim  w=7u     l=4.7u

* IQ error: a square MIM across the I tank, resized in the control block to
* 0.5 % of the fitted differential tank capacitance
.param cextra_side = 2
XCextra    ip  in  cap_cmim  w={cextra_side * 1e-6}  l={cextra_side * 1e-6}

* ------------------------------------------------------------------------------
* Start-up noise
* ------------------------------------------------------------------------------
* Thermal current noise of the coil loss, 4kT/Rp with Rp = 230 ohm per node.
* The 10 ps step is twice the print step, so trrandom never freezes.

.param rp_node = 230
.param noise_step = 10p
.param inoise = {sqrt(4 * 1.380649e-23 * 300 / rp_node / (2 * noise_step))}

Inoise_ip  0  ip  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)
Inoise_in  0  in  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)
Inoise_qp  0  qp  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)
Inoise_qn  0  qn  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)

* ------------------------------------------------------------------------------
* Tank capacitance fit
* ------------------------------------------------------------------------------
* With en low the susceptance across ip-in at 2.2 and 2.7 GHz is w C - 1/(w L),
* which gives C and L. The fit holds the first 2 um extra MIM, whose share is
* taken off with the kit's typical 1.5 fF/um2 and 0.04 fF/um of edge.

Itest  in  ip  dc 0  ac 1

* With en low the tail nodes are held only by off switches, and the operating
* point fails to converge; 1 Gohm from every node to ground settles them.
.option method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
ac lin 11 2.2e9 2.7e9
let ydiff = 1 / (v(ip) - v(in))
let susceptance = imag(ydiff)
let omega = 2 * pi * real(frequency)
let cfit = (susceptance[0] * omega[0] - susceptance[10] * omega[10]) / (omega[0]^2 - omega[10]^2)
let lfit = 1 / (omega[0]^2 * cfit - susceptance[0] * omega[0])
let cfirst = (1.5 * 2 * 2 + 0.04 * 4 * 2) * 1e-15
let cdiff_pf = (cfit - cfirst) * 1e12
let cextra_ff = 5 * cdiff_pf
let cextra_side_um = (-0.16 + sqrt(0.16^2 + 6 * cextra_ff)) / 3
let lfit_nh = lfit * 1e9
echo "cdiff_pf = $&cdiff_pf"
echo "lfit_nh = $&lfit_nh"
echo "cextra_ff = $&cextra_ff"
echo "cextra_side_um = $&cextra_side_um"

alterparam cextra_side = $&cextra_side_um
alterparam en_on = 1
reset
save ip in qp qn
tran 5p 45n
set wr_singlescale
set wr_vecnames
wrdata core.txt ip in qp qn
.endc

.end
