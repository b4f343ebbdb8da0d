* cml_xor bench: both inputs toggle at 5 GHz (a square wave of 200 ps period each), b 50 ps after
* a, so y = a xor b toggles every 50 ps: the width of the detector's error pulse at lock.
*
* Inputs are PULSE sources with 25 ps edges (0-100%) at level D (high vcc, 0.3 V swing). The
* output drives the load the brief gives cml_latch, the heaviest a CML output in the lane sees:
* two latch inputs, one XOR input (the a input) and 20 fF of wire a side.
*
* Figures:
*   xor_delay_a_ps  a zero crossing to y zero crossing, mean over a's edges
*   xor_delay_b_ps  b zero crossing to y zero crossing, mean over b's edges
*   xor_swing_v     |yp - yn| at the end of each 50 ps output pulse (just before the next input
*                   edge moves it), mean: the differential amplitude the 50 ps pulses reach
*   xor_static_swing_v  |yp - yn| at the operating point (a and b both low)
*   xor_ok          1 if y has the sign of a xor b at every sample
*   xor_i_ma        the cell's supply current (mean), tail, followers and reference
*   xor_power_mw    the cell's power from vcc
.include header.spice
.include cells.spice

vsup vcc 0 {vcc}
vsup1 vcc1 0 {vcc}
vdcm dcm 0 {vcc-0.15}
* a: edges centred at 100 ps + 100 ps m; b: at 150 ps + 100 ps m
vap ap dcm PULSE(-0.15 0.15 87.5p 25p 25p 75p 200p)
van an dcm PULSE(0.15 -0.15 87.5p 25p 25p 75p 200p)
vbp bp dcm PULSE(-0.15 0.15 137.5p 25p 25p 75p 200p)
vbn bn dcm PULSE(0.15 -0.15 137.5p 25p 25p 75p 200p)

x1 ap an bp bn yp yn vcc1 0 cml_xor
xl1 yp yn ckp ckn l1p l1n vcc 0 cml_latch
xl2 yp yn ckp ckn l2p l2n vcc 0 cml_latch
xo1 yp yn sbp sbn o1p o1n vcc 0 cml_xor
xcwp yp 0 cparasitic c=20f
xcwn yn 0 cparasitic c=20f
* static inputs of the load cells
vckp ckp 0 {vcc-0.9}
vckn ckn 0 {vcc-1.2}
vsbp sbp 0 {vcc}
vsbn sbn 0 {vcc-0.3}

.save v(ap) v(an) v(bp) v(bn) v(yp) v(yn) v(vcc1) i(vsup1)
.options reltol=1e-3
.control
tran 1p 3.1n 0 2p
meas tran i1 avg i(vsup1) from=1n to=3n
let xor_static_swing_v = abs(v(yp)[0] - v(yn)[0])
let xor_i_ma = -i1 * 1e3
let xor_power_mw = xor_i_ma * v(vcc1)[0]
linearize v(ap) v(an) v(bp) v(bn) v(yp) v(yn)
let y = v(yp) - v(yn)
let xa = v(ap) - v(an)
let xb = v(bp) - v(bn)
let suma = 0
let sumb = 0
let na = 0
let nb = 0
let sumsw = 0
let nsw = 0
let errs = 0
* edges from 1.0 ns to 2.9 ns: a at 100 m, b at 100 m + 50 (ps)
let m = 10
while m < 29
  let ta = 100*m
  let tb = 100*m + 50
* sample y just before the next input edge (45 ps after this one): y must equal a xor b
  let sa = y[ta + 45]
  let sb = y[tb + 45]
  let pa = xa[ta + 45] * xb[ta + 45]
  let pb = xa[tb + 45] * xb[tb + 45]
*   a xor b is high when a and b differ, i.e. when the product of the differentials is negative
  if sa * pa > 0
    let errs = errs + 1
  end
  if sb * pb > 0
    let errs = errs + 1
  end
  let sumsw = sumsw + abs(sa) + abs(sb)
  let nsw = nsw + 2
  let i = ta
  while (y[i] * y[i+1] > 0) & (i < ta + 49)
    let i = i + 1
  end
  let suma = suma + i + y[i] / (y[i] - y[i+1]) - ta
  let i = tb
  while (y[i] * y[i+1] > 0) & (i < tb + 49)
    let i = i + 1
  end
  let sumb = sumb + i + y[i] / (y[i] - y[i+1]) - tb
  let na = na + 1
  let nb = nb + 1
  let m = m + 1
end
let xor_delay_a_ps = suma / na
let xor_delay_b_ps = sumb / nb
let xor_swing_v = sumsw / nsw
let xor_ok = 0
if errs = 0
  let xor_ok = 1
end
let xor_static_swing_v = tran1.xor_static_swing_v
let xor_i_ma = tran1.xor_i_ma
let xor_power_mw = tran1.xor_power_mw
echo "xor_delay_a_ps = $&xor_delay_a_ps"
echo "xor_delay_b_ps = $&xor_delay_b_ps"
echo "xor_swing_v = $&xor_swing_v"
echo "xor_static_swing_v = $&xor_static_swing_v"
echo "xor_ok = $&xor_ok"
echo "xor_i_ma = $&xor_i_ma"
echo "xor_power_mw = $&xor_power_mw"
.endc
.end
