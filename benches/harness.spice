* ==============================================================================
* harness.spice   sources and loads around the whole QVCO
* ==============================================================================
* Parameters set by the deck before this file: vtune_v, code, en_low (1 for an
* enable edge at t_en, 0 for enable high from the operating point), t_en,
* ripple_v (peak 20 MHz ripple on the supply), rtune_source (the tuning
* source's resistance) and ibias_rout (the reference's output resistance).

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------

Vsupply  vdd_source  0           DC {vdd} SIN({vdd} {ripple_v} 20e6 0 0 0)
Rsupply  vdd_source  vdd         0.05
Iref     vdd         ibias       50u
Rref     vdd         ibias       {ibias_rout}

Venable  en_source   0           PWL(0 {vdd*(1-en_low)} {t_en} {vdd*(1-en_low)} {t_en+200p} {vdd})
Renable  en_source   en          1k
Vtune    tune_source 0           {vtune_v}
Rtune    tune_source vtune       {rtune_source}

Vb0      b0_source   0           {vdd*bit0}
Rb0      b0_source   b0          1k
Vb1      b1_source   0           {vdd*bit1}
Rb1      b1_source   b1          1k
Vb2      b2_source   0           {vdd*bit2}
Rb2      b2_source   b2          1k
Vb3      b3_source   0           {vdd*bit3}
Rb3      b3_source   b3          1k
Vb4      b4_source   0           {vdd*bit4}
Rb4      b4_source   b4          1k

* ------------------------------------------------------------------------------
* Device under test and mixer load
* ------------------------------------------------------------------------------

xdut  vdd 0 ibias en vtune b0 b1 b2 b3 b4 ioutp ioutn qoutp qoutn  qvco

* 8.1 um square kit MIM is 99.7 fF
XCioutp  ioutp  0  cap_cmim  w=8.1u  l=8.1u
XCioutn  ioutn  0  cap_cmim  w=8.1u  l=8.1u
XCqoutp  qoutp  0  cap_cmim  w=8.1u  l=8.1u
XCqoutn  qoutn  0  cap_cmim  w=8.1u  l=8.1u

* KLU factors the matrix of the extracted cells, whose coupling capacitance
* fills in the default solver's factors, in a seventh of the time
.option method=gear reltol=1e-4 klu
