bias_noise: qvco_bias vvar noise density, enabled
* ==============================================================================
* bias_noise.sp   vvar noise density with the bias block enabled
* ==============================================================================

Vdd    vdd   0     dc {vdd} ac 1
Iref   vdd   ibias 50u
Ren    vdd   en    1k

Xbias  ibias en vtail vvar voff vcmb vbuf vdd 0 qvco_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* shared tail with its source switch on, the buffer tails as two 160u/0.5u
* devices near 0.35 V, vvar with no DC load
Vtd    td    0     0.4
Xtail  td    vtail ts  0  sg13_lv_nmos w=280u l=0.5u  ng=140
Xtsw   ts    en    0   0  sg13_lv_nmos w=840u l=0.13u ng=56
Vbd    bd    0     0.35
Xbt1   bd    vbuf  0   0  sg13_lv_nmos w=160u l=0.5u  ng=40
Xbt2   bd    vbuf  0   0  sg13_lv_nmos w=160u l=0.5u  ng=40
Xcvvar vvar  0  cap_cmim w=36.5u l=36.5u
Rvoff  voff  0     300k
Xcvoff voff  0  cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let vvar_v = v(vvar)
let vtail_v = v(vtail)
echo "vvar_v = $&vvar_v"
echo "vtail_v = $&vtail_v"
noise v(vvar) Vdd lin 1 1meg 1meg
setplot noise1
let vvar_noise_nv = onoise_spectrum * 1e9
echo "vvar_noise_nv = $&vvar_noise_nv"
.endc
.end
