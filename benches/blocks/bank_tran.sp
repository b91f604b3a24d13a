bank_tran: qvco_bank large-signal capacitance under a 2.44 GHz differential swing
* ==============================================================================
* bank_tran.sp   bank capacitance and switch nodes under a large swing
* ==============================================================================

.param freq = 2.44e9
.param rsrc = 200
.param xsrc = {6.283185 * freq * rsrc}

* ------------------------------------------------------------------------------
* Supplies and voff from the bias block
* ------------------------------------------------------------------------------

Vss    vss   0     0
Vdd    vdd   vss   {vdd}
Iref   vdd   ibias 50u
Ren    vdd   en    1k
Xbias  ibias en vtail vvar voff vcmb vbuf vdd vss qvco_bias

* ------------------------------------------------------------------------------
* Fixture: one bank at a fixed code, sine drive through 200 ohm per side
* ------------------------------------------------------------------------------

* The source amplitude is raised by the divider of the 200 ohm source and the
* expected node capacitance cnom, so the tank nodes swing about swing volts
* peak around vdd.
.subckt fixture supply voff vss code=0 swing=0.5 cnom=1p
.param drive = {swing * sqrt(1 + xsrc * xsrc * cnom * cnom)}
Vp     sp  supply  dc 0 sin(0 {drive} {freq})
Vn     sn  supply  dc 0 sin(0 {-drive} {freq})
Rp     sp  dp      {rsrc}
Rn     sn  dn      {rsrc}
Vsense dp  tp      0
Vsensn dn  tn      0
V0     s0  vss     {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
V1     s1  vss     {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
V2     s2  vss     {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
V3     s3  vss     {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
V4     s4  vss     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
R0     s0  b0      1k
R1     s1  b1      1k
R2     s2  b2      1k
R3     s3  b3      1k
R4     s4  b4      1k
Xbank tp tn b0 b1 b2 b3 b4 voff supply vss qvco_bank
.ends fixture

X0a  vdd voff vss fixture code=0  swing=0.5 cnom=1.28p
X31a vdd voff vss fixture code=31 swing=0.5 cnom=2.38p
X0b  vdd voff vss fixture code=0  swing=0.6 cnom=1.28p
X31b vdd voff vss fixture code=31 swing=0.6 cnom=2.38p

.save v(vdd) v(voff) v(x0a.tp) v(x31a.tp) v(x0b.tp) v(x31b.tp)
.save i(v.x0a.vsense) i(v.x31a.vsense) i(v.x0b.vsense) i(v.x31b.vsense)
.save v(x0b.xbank.na0) v(x0b.xbank.nb0) v(x0b.xbank.na4) v(x0b.xbank.nb4)

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* Twenty cycles are run and the fundamental is taken over the last ten.
.control
set num_threads=1
tran 1p 8.2e-9 0 1p
linearize
let omega = 2 * pi * 2.44e9
let window = time ge 4.1e-9
let cosine = cos(omega * time) * window
let sine = sin(omega * time) * window
meas tran voff_end avg v(voff) from=4.1n to=8.2n
echo "voff_v = $&voff_end"

foreach case x0a x31a x0b x31b
  let vnode = v({$case}.tp) - v(vdd)
  let inode = i(v.{$case}.vsense)
  let vc = mean(vnode * cosine)
  let vs = mean(vnode * sine)
  let ic = mean(inode * cosine)
  let is = mean(inode * sine)
  let amplitude = 2 * sqrt(vc ^ 2 + vs ^ 2) / mean(window)
  let cnode = (ic * vs - is * vc) / (vc ^ 2 + vs ^ 2) / omega * 1e12
  echo "swing_v_$case = $&amplitude"
  echo "c_node_pf_tran_$case = $&cnode"
end

* switch nodes of an open bit at the largest swing, settled cycles only
foreach node na0 nb0 na4 nb4
  let settled = v(x0b.xbank.{$node}) * window + voff_end * (1 - window)
  let lowest = vecmin(settled)
  let highest = vecmax(settled)
  echo "{$node}_min_v_code0 = $&lowest"
  echo "{$node}_max_v_code0 = $&highest"
end
.endc
.end
