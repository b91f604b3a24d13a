qvco_bias testbench, operating point, enable settling and supply rejection at ff_cold
* ==============================================================================
* bias_en_ff_cold.sp   bias block enable edge at ff_cold
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include build/netlist/qvco_bias.spice
.include build/netlist/qvco_buffer.spice

.param supply = 1.32
.temp -40

* ------------------------------------------------------------------------------
* Supply, reference current and enable
* ------------------------------------------------------------------------------

Vdd    vdd   0     {supply}
Vsense vdd   vddb  0
Iref   vdd   ibias 50u
Venp   enp   0     pulse(0 1 10n 100p 100p 1u 2u)
Ben    ens   0     v = v(vdd) * v(enp)
Ren    ens   en    1k

Xbias  ibias en vtail vvar voff vcmb vbuf vddb 0 qvco_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* shared tail of the core, 140 fingers with the drain near 0.4 V
Vtd    td    0     0.4
Xtail  td    vtail 0  0  sg13_lv_nmos w=280u l=0.5u ng=140

* both buffers at rest, tank nodes at vdd
Rtp    vdd   tp    230
Rtn    vdd   tn    230
Xbuf1  tp tn o1p o1n vcmb vbuf vdd 0 qvco_buffer
Xbuf2  tp tn o2p o2n vcmb vbuf vdd 0 qvco_buffer
Xl1p   o1p   0  cap_cmim w=8.12u l=8.12u
Xl1n   o1n   0  cap_cmim w=8.12u l=8.12u
Xl2p   o2p   0  cap_cmim w=8.12u l=8.12u
Xl2n   o2n   0  cap_cmim w=8.12u l=8.12u

* varactor and bank bias stand-ins, capacitive only
Xcvvar vvar  0  cap_cmim w=36.5u l=36.5u
Xcvoff voff  0  cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vtail) v(vbuf) v(vvar) v(voff) v(vcmb) v(en) i(Vsense) i(Vtd)
tran 20p 200n 0 100p

meas tran vtail_fin find v(vtail) at=200n
meas tran vbuf_fin  find v(vbuf)  at=200n
meas tran vtail_60  find v(vtail) at=70n
meas tran vbuf_60   find v(vbuf)  at=70n
meas tran vvar_v    find v(vvar)  at=200n
meas tran voff_v    find v(voff)  at=200n
meas tran vcmb_v    find v(vcmb)  at=200n
meas tran ioff      avg i(Vsense) from=5n to=9n
meas tran ion       avg i(Vsense) from=150n to=200n
meas tran itail     avg i(Vtd)    from=150n to=200n
let target = 0.9 * vtail_fin
meas tran t90 when v(vtail)=target rise=1
let vtail_v = vtail_fin
let vbuf_v = vbuf_fin
let vtail_err_pct = 100 * abs(vtail_60 - vtail_fin) / vtail_fin
let vbuf_err_pct = 100 * abs(vbuf_60 - vbuf_fin) / vbuf_fin
let ibias_ma = ion * 1000
let ioff_ua = ioff * 1e6
let itail_ma = -itail * 1000
let tail_start_ns = (t90 - 10n) * 1e9
echo "vtail_v = $&vtail_v"
echo "vbuf_v = $&vbuf_v"
echo "vvar_v = $&vvar_v"
echo "voff_v = $&voff_v"
echo "vcmb_v = $&vcmb_v"
echo "vtail_err_pct = $&vtail_err_pct"
echo "vbuf_err_pct = $&vbuf_err_pct"
echo "tail_start_ns = $&tail_start_ns"
echo "ibias_ma = $&ibias_ma"
echo "ioff_ua = $&ioff_ua"
echo "itail_ma = $&itail_ma"

* supply rejection with en held high
alter @Venp[pulse] = [ 1 1 0 100p 100p 1u 2u ]
alter Vdd dc = 1.08
op
let vvar_lo = v(vvar)
let voff_lo = v(voff)
echo "vvar_1v08_v = $&vvar_lo"
echo "voff_1v08_v = $&voff_lo"
set vvar_lo = $&vvar_lo
set voff_lo = $&voff_lo
alter Vdd dc = 1.32
op
let dvvar = 1000 * (v(vvar) - $vvar_lo) / 0.24
let dvoff = 1000 * (v(voff) - $voff_lo) / 0.24
echo "dvvar_mv_per_v = $&dvvar"
echo "dvoff_mv_per_v = $&dvoff"
.endc
.end
