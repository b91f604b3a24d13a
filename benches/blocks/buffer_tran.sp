buffer_tran: qvco_buffer swing, tail current and input capacitance
* ==============================================================================
* buffer_tran.sp   CML buffer swing, tail current and input load
* ==============================================================================

.param amp  = 0.3
.param freq = 2.44e9

* ------------------------------------------------------------------------------
* Supply and bias block
* ------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vsense vdd   vddb  0
Iref   vdd   ibias 50u
Ren    vdd   en    1k
Xbias  ibias en vtail vvar voff vcmb vbuf vdd 0 qvco_bias

* ------------------------------------------------------------------------------
* Tank nodes, 230 ohm source, I and Q in quadrature
* ------------------------------------------------------------------------------

Vinp   tp    0     dc {vdd} ac 0.5     sin({vdd} {amp} {freq} 0 0 0)
Vinn   tn    0     dc {vdd} ac 0.5 180 sin({vdd} {amp} {freq} 0 0 180)
Rinp   tp    inp   230
Rinn   tn    inn   230
Vinqp  tqp   0     dc {vdd} sin({vdd} {amp} {freq} 0 0 90)
Vinqn  tqn   0     dc {vdd} sin({vdd} {amp} {freq} 0 0 270)
Rinqp  tqp   inqp  230
Rinqn  tqn   inqn  230

* ------------------------------------------------------------------------------
* Buffers and mixer load, 100 fF per side
* ------------------------------------------------------------------------------

Xbuf   inp  inn  outp  outn  vcmb vbuf vddb 0 qvco_buffer
Xbufq  inqp inqn outqp outqn vcmb vbuf vdd  0 qvco_buffer
Xlp    outp  0  cap_cmim w=8.12u l=8.12u
Xln    outn  0  cap_cmim w=8.12u l=8.12u
Xlqp   outqp 0  cap_cmim w=8.12u l=8.12u
Xlqn   outqn 0  cap_cmim w=8.12u l=8.12u

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* The supply current of the I buffer is its tail current. The steady window is
* ten periods, 20 ns after the start, past three input coupling time constants.
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(vbuf) v(vcmb) i(Vsense) i(Vinp)
op
let irest_ma = 1000 * i(Vsense)
let vbuf_v = v(vbuf)
let vcmb_v = v(vcmb)
echo "irest_ma = $&irest_ma"
echo "vbuf_v = $&vbuf_v"
echo "vcmb_v = $&vcmb_v"
set irest = $&irest_ma

ac lin 1 2.44e9 2.44e9
let yin = i(Vinp) / v(inp)
let cin_ff = -1e15 * imag(yin) / (2 * pi * 2.44e9)
echo "cin_ff = $&cin_ff"

alterparam amp = 0.3
reset
tran 2p 24.2n 0 2p
let diff = v(outp) - v(outn)
meas tran dmax max diff from=20n to=24.0984n
meas tran dmin min diff from=20n to=24.0984n
meas tran isup avg i(Vsense) from=20n to=24.0984n
let swing_mv_300 = 1000 * (dmax - dmin) / 2
let itail_ma_300 = 1000 * isup
let tail_keep_pct_300 = 100 * itail_ma_300 / $irest
echo "swing_mv_300 = $&swing_mv_300"
echo "itail_ma_300 = $&itail_ma_300"
echo "tail_keep_pct_300 = $&tail_keep_pct_300"

alterparam amp = 0.5
reset
tran 2p 24.2n 0 2p
let diff = v(outp) - v(outn)
meas tran dmax max diff from=20n to=24.0984n
meas tran dmin min diff from=20n to=24.0984n
meas tran isup avg i(Vsense) from=20n to=24.0984n
let swing_mv_500 = 1000 * (dmax - dmin) / 2
let itail_ma_500 = 1000 * isup
let tail_keep_pct_500 = 100 * itail_ma_500 / $irest
echo "swing_mv_500 = $&swing_mv_500"
echo "itail_ma_500 = $&itail_ma_500"
echo "tail_keep_pct_500 = $&tail_keep_pct_500"
.endc
.end
