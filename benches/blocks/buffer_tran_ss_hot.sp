qvco_buffer testbench, swing, current and input capacitance at ss_hot
* ==============================================================================
* buffer_tran_ss_hot.sp   CML buffer at the slow hot corner
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include build/netlist/qvco_buffer.spice

.param supply = 1.08
.param amp    = 0.3
.param freq   = 2.44e9
.temp 105

* ------------------------------------------------------------------------------
* Supply and bias, replica of one tail unit under a pair slice
* ------------------------------------------------------------------------------

Vdd    vdd   0     {supply}
Vsense vdd   vddb  0
Vcmb   vcmb  0     {supply - 0.1}
Iref   vdd   vbuf  50u
Xrpair vbuf  vcmb  rtail  0  sg13_lv_nmos w=1.5u l=0.13u ng=1
Xrtail rtail vbuf  0      0  sg13_lv_nmos w=4u   l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Tank nodes, 230 ohm source
* ------------------------------------------------------------------------------

Vinp   tp    0     dc {supply} ac 0.5     sin({supply} {amp} {freq} 0 0 0)
Vinn   tn    0     dc {supply} ac 0.5 180 sin({supply} {amp} {freq} 0 0 180)
Rinp   tp    inp   230
Rinn   tn    inn   230

* ------------------------------------------------------------------------------
* Buffer and mixer stand-in
* ------------------------------------------------------------------------------

Xbuf   inp inn outp outn vcmb vbuf vddb 0 qvco_buffer
Xlp    outp  0  cap_cmim w=8.12u l=8.12u
Xln    outn  0  cap_cmim w=8.12u l=8.12u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(inp) i(Vsense) i(Vinp)
ac lin 1 2.44e9 2.44e9
let yin = i(Vinp) / v(inp)
let cin = -imag(yin) / (2 * pi * 2.44e9)
let cinff = cin * 1e15
echo "cin_ff = $&cinff"
foreach a 0.3 0.5
  alterparam amp = $a
  reset
  tran 2p 24n 0 2p
  let diff = v(outp) - v(outn)
  meas tran dmax max diff from=19.9180n to=23.9164n
  meas tran dmin min diff from=19.9180n to=23.9164n
  meas tran isup avg i(Vsense) from=19.9180n to=23.9164n
  let swing = (dmax - dmin) / 2 * 1000
  let ibuf = isup * 1000
  echo "amp_v = $a"
  echo "swing_mv = $&swing"
  echo "ibuf_ma = $&ibuf"
end
.endc
.end
