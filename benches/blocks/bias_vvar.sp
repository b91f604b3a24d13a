bias_vvar: qvco_bias vvar supply slope, enabled, with its real loads
* ==============================================================================
* bias_vvar.sp   supply slope of vvar with the loaded bias block
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias block with its loads
* ------------------------------------------------------------------------------

* The DC path of one qvco_buffer. Its tank inputs reach the gates through
* MIMs, which carry no DC, so they are left out. The buffer is typed out here
* because it has no layout yet, and a row run on a cell without one is judged
* on the schematic only.
.subckt buffer_dc vcmb vbuf supply
XR1    vcmb  gp    0  rhigh w=0.5u l=11u b=0
XR2    vcmb  gn    0  rhigh w=0.5u l=11u b=0
XM1    outn  gp    tail  0  sg13_lv_nmos w=30u  l=0.13u ng=6
XM2    outp  gn    tail  0  sg13_lv_nmos w=30u  l=0.13u ng=6
XR3    supply outn 0  rppd  w=4u   l=4.8u b=0
XR4    supply outp 0  rppd  w=4u   l=4.8u b=0
XM3    tail  vbuf  0  0  sg13_lv_nmos w=320u l=1u  ng=40
.ends

.subckt loaded_bias supply vvar voff
Iref   supply ibias 50u
Ren    supply en    1k
Xbias  ibias en vtail vvar voff vcmb vbuf supply 0 qvco_bias

* shared tail of the core, 140 fingers with the drain near 0.4 V, switched at
* its source by en
Vtd    td    0     0.4
Xtail  td    vtail ts  0  sg13_lv_nmos w=280u l=0.5u  ng=140
Xtsw   ts    en    0   0  sg13_lv_nmos w=840u l=0.13u ng=56

* both buffers at rest
Xbuf1  vcmb  vbuf  supply buffer_dc
Xbuf2  vcmb  vbuf  supply buffer_dc

* varactor and bank bias, capacitive only
Xcvvar vvar  0  cap_cmim w=36.5u l=36.5u
Xcvoff voff  0  cap_cmim w=36.5u l=36.5u
.ends

* ------------------------------------------------------------------------------
* Two copies, 50 mV either side of the corner's supply
* ------------------------------------------------------------------------------

Vddl   vddl  0     {vdd - 0.05}
Xlow   vddl  vvl   vol  loaded_bias

Vddh   vddh  0     {vdd + 0.05}
Xhigh  vddh  vvh   voh  loaded_bias

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
op

let vdd_low_v = v(vddl)
let vdd_high_v = v(vddh)
let vvar_low_v = v(vvl)
let vvar_high_v = v(vvh)
let voff_low_v = v(vol)
let voff_high_v = v(voh)
let vvar_slope_signed_mv_per_v = 1000 * (vvar_high_v - vvar_low_v) / (vdd_high_v - vdd_low_v)
let vvar_slope_mv_per_v = abs(vvar_slope_signed_mv_per_v)
let voff_slope_signed_mv_per_v = 1000 * (voff_high_v - voff_low_v) / (vdd_high_v - vdd_low_v)
echo "vvar_low_v = $&vvar_low_v"
echo "vvar_high_v = $&vvar_high_v"
echo "vvar_slope_signed_mv_per_v = $&vvar_slope_signed_mv_per_v"
echo "vvar_slope_mv_per_v = $&vvar_slope_mv_per_v"
echo "voff_slope_signed_mv_per_v = $&voff_slope_signed_mv_per_v"
.endc
.end
