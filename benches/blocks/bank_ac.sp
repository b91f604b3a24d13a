* qvco_bank small-signal capacitance and Q at 2.44 GHz, all 32 codes

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/netlist/qvco_bank.spice

* ==============================================================================
* Supplies
* ==============================================================================

.param vsup  = 1.2
.param vbias = 0.85
.param dvdd  = 0.05
.temp 27

Vss   vss   0     0
Vdd   vdd   vss   {vsup}
Vddh  vddh  vss   {vsup + dvdd}
Vddl  vddl  vss   {vsup - dvdd}
Voff  voffs vss   {vbias}
Roff  voffs voff  1k

* ==============================================================================
* Fixture: one bank at a fixed code, differential drive around vdd
* ==============================================================================

* The tank nodes are set straight from two ideal sources, so the current in
* vtp is the bank current alone and the common mode sits exactly at vdd.
.subckt fixture supply voff vss code=0
Vtp tp  supply  dc 0 ac 0.5
Vtn tn  supply  dc 0 ac 0.5 180
V0  s0  vss     {vsup * (floor(code / 1)  - 2 * floor(code / 2))}
V1  s1  vss     {vsup * (floor(code / 2)  - 2 * floor(code / 4))}
V2  s2  vss     {vsup * (floor(code / 4)  - 2 * floor(code / 8))}
V3  s3  vss     {vsup * (floor(code / 8)  - 2 * floor(code / 16))}
V4  s4  vss     {vsup * (floor(code / 16) - 2 * floor(code / 32))}
R0  s0  b0      1k
R1  s1  b1      1k
R2  s2  b2      1k
R3  s3  b3      1k
R4  s4  b4      1k
Xbank tp tn b0 b1 b2 b3 b4 voff supply vss qvco_bank
.ends fixture

X0  vdd voff vss fixture code=0
X1  vdd voff vss fixture code=1
X2  vdd voff vss fixture code=2
X3  vdd voff vss fixture code=3
X4  vdd voff vss fixture code=4
X5  vdd voff vss fixture code=5
X6  vdd voff vss fixture code=6
X7  vdd voff vss fixture code=7
X8  vdd voff vss fixture code=8
X9  vdd voff vss fixture code=9
X10 vdd voff vss fixture code=10
X11 vdd voff vss fixture code=11
X12 vdd voff vss fixture code=12
X13 vdd voff vss fixture code=13
X14 vdd voff vss fixture code=14
X15 vdd voff vss fixture code=15
X16 vdd voff vss fixture code=16
X17 vdd voff vss fixture code=17
X18 vdd voff vss fixture code=18
X19 vdd voff vss fixture code=19
X20 vdd voff vss fixture code=20
X21 vdd voff vss fixture code=21
X22 vdd voff vss fixture code=22
X23 vdd voff vss fixture code=23
X24 vdd voff vss fixture code=24
X25 vdd voff vss fixture code=25
X26 vdd voff vss fixture code=26
X27 vdd voff vss fixture code=27
X28 vdd voff vss fixture code=28
X29 vdd voff vss fixture code=29
X30 vdd voff vss fixture code=30
X31 vdd voff vss fixture code=31

* supply pushing at code 16, voff held
X16h vddh voff vss fixture code=16
X16l vddl voff vss fixture code=16

* ==============================================================================
* Analysis
* ==============================================================================

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let omega = 2 * pi * 2.44e9

* per-node admittance, capacitance in pF and Q
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let y$code = -i(v.x{$code}.vtp) / v(x{$code}.tp, vdd)
end

let c0 = imag(y0) / omega * 1e12
let c1 = imag(y1) / omega * 1e12
let c16 = imag(y16) / omega * 1e12
let c31 = imag(y31) / omega * 1e12
echo c_node_pf_code0 = $&c0
echo c_node_pf_code1 = $&c1
echo c_node_pf_code16 = $&c16
echo c_node_pf_code31 = $&c31
let q0 = imag(y0) / real(y0)
let q1 = imag(y1) / real(y1)
let q16 = imag(y16) / real(y16)
let q31 = imag(y31) / real(y31)
echo q_code0 = $&q0
echo q_code1 = $&q1
echo q_code16 = $&q16
echo q_code31 = $&q31

* step between neighbouring codes
let step_min = 1e3
let step_max = -1e3
let previous = 0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let step = imag(y$code - y$&previous) / omega * 1e15
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let previous = previous + 1
end
echo step_ff_min = $&step_min
echo step_ff_max = $&step_max

* Q of the admittance a closed bit adds. The open-state loss of the bit's
* hold resistors is subtracted in it, so only the upper bits give a fair
* figure. Every bit repeats the same unit, so its Q holds for all bits.
foreach bit 2 3 4
  let weight = 2 ^ $bit
  let added = y$&weight - y0
  let qbit = imag(added) / real(added)
  echo q_step_bit$bit = $&qbit
end

* supply pushing at code 16
let yh = -i(v.x16h.vtp) / v(x16h.tp, vddh)
let yl = -i(v.x16l.vtp) / v(x16l.tp, vddl)
let slope = (imag(yh) - imag(yl)) / omega * 1e15 / 0.1
echo dc_dvdd_ff_per_v = $&slope
.endc

.end
