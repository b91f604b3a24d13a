bank_ac: qvco_bank small-signal capacitance and Q at 2.44 GHz, all 32 codes
* ==============================================================================
* bank_ac.sp   bank capacitance, step and Q over the codes
* ==============================================================================

.param dvdd = 0.05

* ------------------------------------------------------------------------------
* Supplies and voff from the bias block
* ------------------------------------------------------------------------------

Vss    vss   0     0
Vdd    vdd   vss   {vdd}
Vddh   vddh  vss   {vdd + dvdd}
Vddl   vddl  vss   {vdd - dvdd}
Iref   vdd   ibias 50u
Ren    vdd   en    1k
Xbias  ibias en vtail vvar voff vcmb vbuf vdd vss qvco_bias

* ------------------------------------------------------------------------------
* Fixture: one bank at a fixed code, differential drive around vdd
* ------------------------------------------------------------------------------

* Vtp and Vtn carry the bank current alone, and the admittance is taken
* against the voltage at the bank side of the 200 ohm source resistors.
.subckt fixture supply voff vss code=0
Vtp  sp  supply  dc 0 ac 0.5
Vtn  sn  supply  dc 0 ac 0.5 180
Rtp  sp  tp      200
Rtn  sn  tn      200
V0   s0  vss     {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
V1   s1  vss     {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
V2   s2  vss     {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
V3   s3  vss     {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
V4   s4  vss     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
R0   s0  b0      1k
R1   s1  b1      1k
R2   s2  b2      1k
R3   s3  b3      1k
R4   s4  b4      1k
Xbank tp tn b0 b1 b2 b3 b4 voff supply vss qvco_bank
.ends fixture

X0   vdd voff vss fixture code=0
X1   vdd voff vss fixture code=1
X2   vdd voff vss fixture code=2
X3   vdd voff vss fixture code=3
X4   vdd voff vss fixture code=4
X5   vdd voff vss fixture code=5
X6   vdd voff vss fixture code=6
X7   vdd voff vss fixture code=7
X8   vdd voff vss fixture code=8
X9   vdd voff vss fixture code=9
X10  vdd voff vss fixture code=10
X11  vdd voff vss fixture code=11
X12  vdd voff vss fixture code=12
X13  vdd voff vss fixture code=13
X14  vdd voff vss fixture code=14
X15  vdd voff vss fixture code=15
X16  vdd voff vss fixture code=16
X17  vdd voff vss fixture code=17
X18  vdd voff vss fixture code=18
X19  vdd voff vss fixture code=19
X20  vdd voff vss fixture code=20
X21  vdd voff vss fixture code=21
X22  vdd voff vss fixture code=22
X23  vdd voff vss fixture code=23
X24  vdd voff vss fixture code=24
X25  vdd voff vss fixture code=25
X26  vdd voff vss fixture code=26
X27  vdd voff vss fixture code=27
X28  vdd voff vss fixture code=28
X29  vdd voff vss fixture code=29
X30  vdd voff vss fixture code=30
X31  vdd voff vss fixture code=31

* supply pushing at code 16, voff held
X16h vddh voff vss fixture code=16
X16l vddl voff vss fixture code=16

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let voff_v = v(voff)
echo "voff_v = $&voff_v"

ac lin 1 2.44e9 2.44e9
let omega = 2 * pi * 2.44e9

* per-node admittance, capacitance in pF and Q
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let y$code = -i(v.x{$code}.vtp) / v(x{$code}.tp, vdd)
end

let c0  = imag(y0)  / omega * 1e12
let c1  = imag(y1)  / omega * 1e12
let c16 = imag(y16) / omega * 1e12
let c31 = imag(y31) / omega * 1e12
echo "c_node_pf_code0 = $&c0"
echo "c_node_pf_code1 = $&c1"
echo "c_node_pf_code16 = $&c16"
echo "c_node_pf_code31 = $&c31"
let q0  = imag(y0)  / real(y0)
let q1  = imag(y1)  / real(y1)
let q16 = imag(y16) / real(y16)
let q31 = imag(y31) / real(y31)
echo "q_code0 = $&q0"
echo "q_code1 = $&q1"
echo "q_code16 = $&q16"
echo "q_code31 = $&q31"

* step between neighbouring codes, negative where the bank is not monotonic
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
echo "step_ff_min = $&step_min"
echo "step_ff_max = $&step_max"

* Q of the admittance that a closed bit adds. The open-state loss of the
* bit's hold resistors is subtracted in it, so only the upper bits give a
* fair figure.
foreach bit 2 3 4
  let weight = 2 ^ $bit
  let added = y$&weight - y0
  let qbit = imag(added) / real(added)
  echo "q_step_bit$bit = $&qbit"
end

* supply pushing at code 16
let yh = -i(v.x16h.vtp) / v(x16h.tp, vddh)
let yl = -i(v.x16l.vtp) / v(x16l.tp, vddl)
let slope = (imag(yh) - imag(yl)) / omega * 1e15 / (2 * 0.05)
echo "dc_dvdd_ff_per_v = $&slope"
.endc
.end
