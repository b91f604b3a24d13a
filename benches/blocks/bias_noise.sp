qvco_bias testbench, vvar noise at tt
* ==============================================================================
* bias_noise.sp   vvar noise density with the bias block enabled
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/netlist/qvco_bias.spice

.temp 27

Vdd    vdd   0     dc 1.2 ac 1
Iref   vdd   ibias 50u
Ren    vdd   en    1k

Xbias  ibias en vtail vvar voff vcmb vbuf vdd 0 qvco_bias

* loads: vvar carries no DC, the buffer tails as two 160u/0.5u devices near 0.35 V
Vtd    td    0     0.4
Xtail  td    vtail 0  0  sg13_lv_nmos w=280u l=0.5u ng=140
Vbd    bd    0     0.35
Xbt1   bd    vbuf  0  0  sg13_lv_nmos w=160u l=0.5u ng=40
Xbt2   bd    vbuf  0  0  sg13_lv_nmos w=160u l=0.5u ng=40
Xcvvar vvar  0  cap_cmim w=36.5u l=36.5u
Rvoff  voff  0     300k
Xcvoff voff  0  cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
op
print v(vvar)
noise v(vvar) Vdd lin 1 1meg 1meg
setplot noise1
let vvar_noise_nv = onoise_spectrum * 1e9
echo "vvar_noise_nv = $&vvar_noise_nv"
.endc
.end
