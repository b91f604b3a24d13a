buffer_swing: qvco_buffer peak differential output into 100 fF per side
* ==============================================================================
* buffer_swing.sp   swing of one buffer driven at 2.48 GHz
* ==============================================================================

.param amp  = 0.3
.param freq = 2.48e9

* ------------------------------------------------------------------------------
* Supply and bias block
* ------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Iref   vdd   ibias 50u
Ren    vdd   en    1k
Xbias  ibias en vtail vvar voff vcmb vbuf vdd 0 qvco_bias

* ------------------------------------------------------------------------------
* Tank nodes, 100 ohm per side, opposite phases
* ------------------------------------------------------------------------------

Vinp   tp    0     sin({vdd} {amp} {freq} 0 0 0)
Vinn   tn    0     sin({vdd} {amp} {freq} 0 0 180)
Rinp   tp    inp   100
Rinn   tn    inn   100

* ------------------------------------------------------------------------------
* Buffer and mixer load, 100 fF per side
* ------------------------------------------------------------------------------

Xbuf   inp  inn  outp  outn  vcmb vbuf vdd 0 qvco_buffer
Xlp    outp  0  cap_cmim w=8.12u l=8.12u
Xln    outn  0  cap_cmim w=8.12u l=8.12u

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Run and figure
* ------------------------------------------------------------------------------

* The window is ten whole periods from 20 ns, past three input coupling time
* constants.
.control
set num_threads=1
save v(outp) v(outn)
tran 2p 24.1n 0 2p
let diff = v(outp) - v(outn)
meas tran dmax max diff from=20n to=24.03226n
meas tran dmin min diff from=20n to=24.03226n
let swing_mv = 1000 * (dmax - dmin) / 2
echo "swing_mv = $&swing_mv"
.endc
.end
