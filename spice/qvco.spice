* ==============================================================================
* qvco.spice   quadrature VCO top level with its coils
* ==============================================================================

* ------------------------------------------------------------------------------
* Coil
* ------------------------------------------------------------------------------
* 3.0 nH differential with centre tap, Q = 10 at 2.44 GHz and 27 C.
* 2.30 ohm per half is 2 pi 2.44 GHz 1.5 nH / 10; aluminium adds 0.39 %/K.

.subckt coil p n ct
Lp      p    p_r   1.5n
Rp      p_r  ct    2.30  tc1=0.0039
Ln      n    n_r   1.5n
Rn      n_r  ct    2.30  tc1=0.0039
.ends coil

* ------------------------------------------------------------------------------
* Quadrature VCO
* ------------------------------------------------------------------------------

.subckt qvco vdd vss ibias en vtune b0 b1 b2 b3 b4 ioutp ioutn qoutp qoutn

* tanks
xcoil_i  ip  in  vdd  coil
xcoil_q  qp  qn  vdd  coil
xbank_i  ip  in  b0 b1 b2 b3 b4  voff  vdd  vss  qvco_bank
xbank_q  qp  qn  b0 b1 b2 b3 b4  voff  vdd  vss  qvco_bank

* cores and shared tail
xcore    ip  in  qp  qn  vtail  vvar  vtune  en  vdd  vss  qvco_core

* bias
xbias    ibias  en  vtail  vvar  voff  vcmb  vbuf  vdd  vss  qvco_bias

* buffers
xbuf_i   ip  in  ioutp  ioutn  vcmb  vbuf  vdd  vss  qvco_buffer
xbuf_q   qp  qn  qoutp  qoutn  vcmb  vbuf  vdd  vss  qvco_buffer

.ends qvco
