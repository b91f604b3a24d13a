bank_q: qvco_bank Q of each upper bit at 2.44 GHz
* ==============================================================================
* bank_q.sp   Q of the admittance added by closing a bit
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and voff from the bias block
* ------------------------------------------------------------------------------

Vss    vss   0     0
Vdd    vdd   vss   {vdd}
Iref   vdd   ibias 50u
Ren    vdd   en    1k
Xbias  ibias en vtail vvar voff vcmb vbuf vdd vss qvco_bias

* ------------------------------------------------------------------------------
* Fixture: one bank at a fixed code, differential drive around vdd
* ------------------------------------------------------------------------------

* Vtp carries the bank current of the tp side alone, and the admittance is
* taken against the voltage at the bank side of its 200 ohm source resistor.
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
X4   vdd voff vss fixture code=4
X8   vdd voff vss fixture code=8
X16  vdd voff vss fixture code=16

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
foreach code 0 4 8 16
  let y$code = -i(v.x{$code}.vtp) / v(x{$code}.tp, vdd)
end

* The open-state loss of the bit's hold resistors is subtracted in the
* added admittance, so only the upper bits give a fair figure.
let q_min = 1e6
foreach bit 2 3 4
  let weight = 2 ^ $bit
  let added = y$&weight - y0
  let qbit = imag(added) / real(added)
  let cbit = imag(added) / omega * 1e15
  echo "q_bit$bit = $&qbit"
  echo "c_ff_bit$bit = $&cbit"
  if qbit < q_min
    let q_min = qbit
  end
end
echo "q_bit_min = $&q_min"
.endc
.end
