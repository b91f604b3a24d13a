* qvco_core oscillation bench: frequency, swing, quadrature phase and tail current

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/netlist/qvco_core.spice

.param supply  = 1.2
.param tune    = 0.55
.param varbias = 0.72
.param rcoil   = 2.30
.temp 27
.options tnom=27 method=gear reltol=1e-4 seed=11

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd    0  {supply}
Vref    vref   0  {supply}
Iref    vref   vtail  50u
Xref    vtail  vtail  0  0  sg13_lv_nmos w=2u l=0.5u ng=1
Vvar    vvar_src   0  {varbias}
Rvar    vvar_src   vvar  1k
Vtune   vtune_src  0  {tune}
Rtune   vtune_src  vtune 1k

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

Xcore   ip in qp qn vtail vvar vtune vdd 0 qvco_core

* ------------------------------------------------------------------------------
* Tanks: coil halves, bank, buffer input and top-level wiring
* ------------------------------------------------------------------------------

Lip  ip  ip_m  1.5n
Rip  ip_m vdd  {rcoil} tc1=0.0039
Lin  in  in_m  1.5n
Rin  in_m vdd  {rcoil} tc1=0.0039
Lqp  qp  qp_m  1.5n
Rqp  qp_m vdd  {rcoil} tc1=0.0039
Lqn  qn  qn_m  1.5n
Rqn  qn_m vdd  {rcoil} tc1=0.0039

Xbank_ip  ip 0  cap_cmim w=32.6u l=32.6u
Xbank_in  in 0  cap_cmim w=32.6u l=32.6u
Xbank_qp  qp 0  cap_cmim w=32.6u l=32.6u
Xbank_qn  qn 0  cap_cmim w=32.6u l=32.6u
Xbuf_ip   ip 0  cap_cmim w=7u l=4.7u
Xbuf_in   in 0  cap_cmim w=7u l=4.7u
Xbuf_qp   qp 0  cap_cmim w=7u l=4.7u
Xbuf_qn   qn 0  cap_cmim w=7u l=4.7u
* Routing outside the core, the rest of the 0.35 pF wiring share of a node.
Xwire_ip  ip 0  cparasitic c=250f
Xwire_in  in 0  cparasitic c=250f
Xwire_qp  qp 0  cparasitic c=250f
Xwire_qn  qn 0  cparasitic c=250f

* Gaussian noise currents of a few uA start the oscillation without choosing
* its phase. Their 50 ps step is an integer multiple of the 1 ps transient step.
Ikick_ip  0 ip  dc 0 trrandom(2 50p 0 3u 0)
Ikick_in  0 in  dc 0 trrandom(2 50p 0 3u 0)
Ikick_qp  0 qp  dc 0 trrandom(2 50p 0 3u 0)
Ikick_qn  0 qn  dc 0 trrandom(2 50p 0 3u 0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) i(vdd) v(xcore.var_ip)
tran 1p 70n 0 2p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let idd = -i(vdd)
meas tran t_first when vi=0 rise=1 from=58n
meas tran t_last  when vi=0 rise=21 from=58n
meas tran t_q     when vq=0 rise=1 from=t_first
meas tran vi_max  max vi from=58n to=70n
meas tran vi_min  min vi from=58n to=70n
meas tran vq_max  max vq from=58n to=70n
meas tran vq_min  min vq from=58n to=70n
meas tran i_avg   avg idd from=t_first to=t_last
meas tran vp_max  max v(ip) from=58n to=70n
meas tran vp_min  min v(ip) from=58n to=70n
meas tran vg_max  max v(xcore.var_ip) from=58n to=70n
meas tran vg_min  min v(xcore.var_ip) from=58n to=70n
let period    = (t_last - t_first) / 20
let f_mhz     = 1e-6 / period
let amp_i_mv  = 1e3 * (vi_max - vi_min) / 2
let amp_q_mv  = 1e3 * (vq_max - vq_min) / 2
let lag       = 360 * (t_q - t_first) / period
let phase_deg = lag - 360 * (lag gt 180)
let itail_ma  = 1e3 * i_avg
* varactor branch seen through the 1.2 pF coupling MIM, from the swing ratio
let cvar_pf   = 1.197 * (1 - (vg_max - vg_min) / (vp_max - vp_min))
echo f_mhz = $&f_mhz
echo amp_i_mv = $&amp_i_mv
echo amp_q_mv = $&amp_q_mv
echo phase_deg = $&phase_deg
echo itail_ma = $&itail_ma
echo cvar_pf = $&cvar_pf
.endc

.end
