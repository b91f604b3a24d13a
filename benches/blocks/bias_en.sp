bias_en: qvco_bias enable edge, operating voltages and supply rejection
* ==============================================================================
* bias_en.sp   bias block enable edge and operating voltages
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, reference current and enable
* ------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vsense vdd   vddb  0
Iref   vdd   ibias 50u
Ven    ens   0     pulse(0 {vdd} 10n 200p 200p 1u 2u)
Ren    ens   en    1k

Xbias  ibias en vtail vvar voff vcmb vbuf vddb 0 qvco_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* shared tail of the core, 140 fingers with the drain near 0.4 V, switched at
* its source by en
Vtd    td    0     0.4
Xtail  td    vtail ts  0  sg13_lv_nmos w=280u l=0.5u  ng=140
Xtsw   ts    en    0   0  sg13_lv_nmos w=840u l=0.13u ng=56

* both buffers at rest, tank nodes at vdd through the coil
Rtp    vdd   tp    230
Rtn    vdd   tn    230
Xbuf1  tp tn o1p o1n vcmb vbuf vdd 0 qvco_buffer
Xbuf2  tp tn o2p o2n vcmb vbuf vdd 0 qvco_buffer
Xl1p   o1p   0  cap_cmim w=8.12u l=8.12u
Xl1n   o1n   0  cap_cmim w=8.12u l=8.12u
Xl2p   o2p   0  cap_cmim w=8.12u l=8.12u
Xl2n   o2n   0  cap_cmim w=8.12u l=8.12u

* varactor and bank bias, capacitive only
Xcvvar vvar  0  cap_cmim w=36.5u l=36.5u
Xcvoff voff  0  cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Supply rejection copies, enabled, 50 mV either side of vdd
* ------------------------------------------------------------------------------

Vddl   vddl  0     {vdd - 0.05}
Irefl  vddl  ibl   50u
Renl   vddl  enl   1k
Xbiasl ibl enl vtl vvl vol vcl vbl vddl 0 qvco_bias

Vddh   vddh  0     {vdd + 0.05}
Irefh  vddh  ibh   50u
Renh   vddh  enh   1k
Xbiash ibh enh vth vvh voh vch vbh vddh 0 qvco_bias

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vtail) v(vbuf) v(vvar) v(voff) v(vcmb) i(Vsense) i(Vtd)
save v(vvl) v(vvh) v(vol) v(voh)
tran 20p 400n 0 100p

* Before the edge the always-on nodes sit at their DC values, and the gated
* ones are read at the end of the run.
meas tran vtail_dc   avg v(vtail)  from=5n to=9n
meas tran vvar_dc    avg v(vvar)   from=5n to=9n
meas tran voff_dc    avg v(voff)   from=5n to=9n
meas tran vcmb_dc    avg v(vcmb)   from=5n to=9n
meas tran ioff       avg i(Vsense) from=5n to=9n
meas tran vbuf_end   avg v(vbuf)   from=390n to=400n
meas tran itail_end  avg i(Vtd)    from=390n to=400n
meas tran ion        avg i(Vsense) from=390n to=400n
meas tran vdd_dc     avg v(vdd)    from=390n to=400n

* dips after the edge
meas tran vtail_low  min v(vtail)  from=10n to=400n
meas tran vvar_low   min v(vvar)   from=10n to=400n
meas tran voff_low   min v(voff)   from=10n to=400n
meas tran vcmb_low   min v(vcmb)   from=10n to=400n

* time from the edge until a node stays within 1 % of its settled value
let out = abs(v(vtail) - vtail_dc) gt 0.01 * vtail_dc
let last = vecmax(time * out)
let vtail_settle_ns = (last - 10n) * 1e9 * (last gt 10n)
let out = abs(v(vvar) - vvar_dc) gt 0.01 * vvar_dc
let last = vecmax(time * out)
let vvar_settle_ns = (last - 10n) * 1e9 * (last gt 10n)
let out = abs(v(voff) - voff_dc) gt 0.01 * voff_dc
let last = vecmax(time * out)
let voff_settle_ns = (last - 10n) * 1e9 * (last gt 10n)
let out = abs(v(vcmb) - vcmb_dc) gt 0.01 * vcmb_dc
let last = vecmax(time * out)
let vcmb_settle_ns = (last - 10n) * 1e9 * (last gt 10n)
let out = abs(v(vbuf) - vbuf_end) gt 0.01 * vbuf_end
let last = vecmax(time * out)
let vbuf_settle_ns = (last - 10n) * 1e9
let out = abs(i(Vtd) - itail_end) gt 0.01 * abs(itail_end)
let last = vecmax(time * out)
let itail_settle_ns = (last - 10n) * 1e9

* time from the edge to 90 % of the final tail current
let itail_target = 0.9 * itail_end
meas tran t90 when i(Vtd)=itail_target fall=1 from=10n
let tail_start_ns = (t90 - 10n) * 1e9

let vtail_v = vtail_dc
let vvar_v = vvar_dc
let voff_v = voff_dc
let vcmb_v = vcmb_dc
let vbuf_v = vbuf_end
let vvar_top_mv = 1000 * (vdd_dc - vvar_dc)
let vvar_bottom_mv = 1000 * vvar_dc
let vtail_dip_mv = 1000 * (vtail_dc - vtail_low)
let vvar_dip_mv = 1000 * (vvar_dc - vvar_low)
let voff_dip_mv = 1000 * (voff_dc - voff_low)
let vcmb_dip_mv = 1000 * (vcmb_dc - vcmb_low)
let itail_ma = -1000 * itail_end
let ibias_ma = 1000 * ion
let ioff_ua = 1e6 * ioff
echo "vtail_v = $&vtail_v"
echo "vvar_v = $&vvar_v"
echo "voff_v = $&voff_v"
echo "vcmb_v = $&vcmb_v"
echo "vbuf_v = $&vbuf_v"
echo "vvar_top_mv = $&vvar_top_mv"
echo "vvar_bottom_mv = $&vvar_bottom_mv"
echo "vtail_dip_mv = $&vtail_dip_mv"
echo "vvar_dip_mv = $&vvar_dip_mv"
echo "voff_dip_mv = $&voff_dip_mv"
echo "vcmb_dip_mv = $&vcmb_dip_mv"
echo "vtail_settle_ns = $&vtail_settle_ns"
echo "vvar_settle_ns = $&vvar_settle_ns"
echo "voff_settle_ns = $&voff_settle_ns"
echo "vcmb_settle_ns = $&vcmb_settle_ns"
echo "vbuf_settle_ns = $&vbuf_settle_ns"
echo "itail_settle_ns = $&itail_settle_ns"
echo "tail_start_ns = $&tail_start_ns"
echo "itail_ma = $&itail_ma"
echo "ibias_ma = $&ibias_ma"
echo "ioff_ua = $&ioff_ua"

* supply rejection over 100 mV
meas tran vvar_l avg v(vvl) from=390n to=400n
meas tran vvar_h avg v(vvh) from=390n to=400n
meas tran voff_l avg v(vol) from=390n to=400n
meas tran voff_h avg v(voh) from=390n to=400n
let dvvar_mv_per_v = 1000 * (vvar_h - vvar_l) / 0.1
let dvoff_mv_per_v = 1000 * (voff_h - voff_l) / 0.1
echo "dvvar_mv_per_v = $&dvvar_mv_per_v"
echo "dvoff_mv_per_v = $&dvoff_mv_per_v"
.endc
.end
