bias_vvar: qvco_bias vvar supply slope, enabled, with its real loads
* ==============================================================================
* bias_vvar.sp   supply slope of vvar with the loaded bias block
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias block with its loads
* ------------------------------------------------------------------------------

.subckt loaded_bias supply vvar voff
Iref   supply ibias 50u
Ren    supply en    1k
Xbias  ibias en vtail vvar voff vcmb vbuf supply 0 qvco_bias

* shared tail of the core, 140 fingers with the drain near 0.4 V, switched at
* its source by en
Vtd    td    0     0.4
Xtail  td    vtail ts  0  sg13_lv_nmos w=280u l=0.5u  ng=140
Xtsw   ts    en    0   0  sg13_lv_nmos w=840u l=0.13u ng=56

* both buffers at rest, inputs at the tank common mode
Xbuf1  supply supply o1p o1n vcmb vbuf supply 0 qvco_buffer
Xbuf2  supply supply o2p o2n vcmb vbuf supply 0 qvco_buffer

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
