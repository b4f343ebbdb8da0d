* cml_latch bench: 5 GHz clock at level C, 5 Gb/s data at level D, the latch's specified fanout.
*
* DUT1 (x1) is transparent while ckp is high; its data changes 50 ps after ckp rises, so the
* latch has 50 ps to track each new bit before ckp falls and it holds (the locked timing of the
* half-rate detector, where the 10 Gb/s eye centre sits on the sampling edge). DUT2 (x2) is
* transparent while ckp is low and takes x1's output: its input is settled when it opens, so its
* output delay is the clock-to-output time. Each DUT drives the load the brief gives the cell:
* two latch inputs (the next DUT or a dummy latch, and one more dummy latch), one XOR input (the
* a input, two bases a side) and 20 fF of wire a side (cparasitic).
*
* Figures:
*   latch_tcq_ps   x2: ckp-ckn zero crossing (falling) to qp-qn zero crossing, mean over transitions
*   latch_tcq_max_ps  the same, largest
*   latch_tdq_ps   x1: dp-dn zero crossing to qp-qn zero crossing while transparent, mean
*   latch_swing_v  x1: settled |qp - qn| at the sampling instants, mean (the single-ended swing)
*   latch_peak_swing_v  x1: qp's max - min over the run, overshoot included
*   latch_ok       1 if x1 and x2 hold every sampled bit right (sampled 25 ps before each opens, before its clock edge starts)
*   latch_errors   bits wrong in x1 and x2 together, of latch_bits
*   latch_tail_ma  x1's tail device collector current (mean)
*   latch_i_ma     x1's whole supply current, tail and reference (mean)
*   latch_power_mw x1's power from vcc
*   latch_vce_max_v, latch_vbc_max_v  x1's largest Vce and Vbc over any npn, transients included
*                  (the kit's limits: 1.6 V and +0.4 V)
*
* Data: 40 bits, bits 72..111 of beryl.measure.prbs.prbs7(127), made by
*   pwl(prbs7(127)[72:112], ui=200e-12, edge=25e-12, high=0.15, low=-0.15, t0=150e-12, idle=-0.15)
* around a common mode of vcc - 0.15 V (level D). Clock: PULSE with 40 ps edges (0-100%),
* 0.3 V a side around vcc - 1.05 V (level C).
.include header.spice
.include cells.spice

vsup vcc 0 {vcc}
vsup1 vcc1 0 {vcc}
vsup2 vcc2 0 {vcc}

* clock, level C: ckp high from 100 ps to 200 ps of each 200 ps period (mid-edge)
vckcm ckcm 0 {vcc-1.05}
vckp ckp ckcm PULSE(-0.15 0.15 80p 40p 40p 60p 200p)
vckn ckn ckcm PULSE(0.15 -0.15 80p 40p 40p 60p 200p)

* data, level D
vdcm dcm 0 {vcc-0.15}
vdp dp dcm PWL(
+ 0.000000e+00 -0.15
+ 3.375000e-10 -0.15
+ 3.625000e-10 0.15
+ 5.375000e-10 0.15
+ 5.625000e-10 -0.15
+ 9.375000e-10 -0.15
+ 9.625000e-10 0.15
+ 1.137500e-09 0.15
+ 1.162500e-09 -0.15
+ 1.537500e-09 -0.15
+ 1.562500e-09 0.15
+ 1.937500e-09 0.15
+ 1.962500e-09 -0.15
+ 2.137500e-09 -0.15
+ 2.162500e-09 0.15
+ 2.537500e-09 0.15
+ 2.562500e-09 -0.15
+ 2.737500e-09 -0.15
+ 2.762500e-09 0.15
+ 2.937500e-09 0.15
+ 2.962500e-09 -0.15
+ 3.137500e-09 -0.15
+ 3.162500e-09 0.15
+ 3.537500e-09 0.15
+ 3.562500e-09 -0.15
+ 3.737500e-09 -0.15
+ 3.762500e-09 0.15
+ 4.537500e-09 0.15
+ 4.562500e-09 -0.15
+ 4.737500e-09 -0.15
+ 4.762500e-09 0.15
+ 5.137500e-09 0.15
+ 5.162500e-09 -0.15
+ 5.737500e-09 -0.15
+ 5.762500e-09 0.15
+ 6.137500e-09 0.15
+ 6.162500e-09 -0.15
+ 6.337500e-09 -0.15
+ 6.362500e-09 0.15
+ 6.537500e-09 0.15
+ 6.562500e-09 -0.15
+ 6.937500e-09 -0.15
+ 6.962500e-09 0.15
+ 7.137500e-09 0.15
+ 7.162500e-09 -0.15
+ 7.337500e-09 -0.15
+ 7.362500e-09 0.15
+ 7.937500e-09 0.15
+ 7.962500e-09 -0.15
+ 8.150000e-09 -0.15
+ )
vdn dn dcm PWL(
+ 0.000000e+00 0.15
+ 3.375000e-10 0.15
+ 3.625000e-10 -0.15
+ 5.375000e-10 -0.15
+ 5.625000e-10 0.15
+ 9.375000e-10 0.15
+ 9.625000e-10 -0.15
+ 1.137500e-09 -0.15
+ 1.162500e-09 0.15
+ 1.537500e-09 0.15
+ 1.562500e-09 -0.15
+ 1.937500e-09 -0.15
+ 1.962500e-09 0.15
+ 2.137500e-09 0.15
+ 2.162500e-09 -0.15
+ 2.537500e-09 -0.15
+ 2.562500e-09 0.15
+ 2.737500e-09 0.15
+ 2.762500e-09 -0.15
+ 2.937500e-09 -0.15
+ 2.962500e-09 0.15
+ 3.137500e-09 0.15
+ 3.162500e-09 -0.15
+ 3.537500e-09 -0.15
+ 3.562500e-09 0.15
+ 3.737500e-09 0.15
+ 3.762500e-09 -0.15
+ 4.537500e-09 -0.15
+ 4.562500e-09 0.15
+ 4.737500e-09 0.15
+ 4.762500e-09 -0.15
+ 5.137500e-09 -0.15
+ 5.162500e-09 0.15
+ 5.737500e-09 0.15
+ 5.762500e-09 -0.15
+ 6.137500e-09 -0.15
+ 6.162500e-09 0.15
+ 6.337500e-09 0.15
+ 6.362500e-09 -0.15
+ 6.537500e-09 -0.15
+ 6.562500e-09 0.15
+ 6.937500e-09 0.15
+ 6.962500e-09 -0.15
+ 7.137500e-09 -0.15
+ 7.162500e-09 0.15
+ 7.337500e-09 0.15
+ 7.362500e-09 -0.15
+ 7.937500e-09 -0.15
+ 7.962500e-09 0.15
+ 8.150000e-09 0.15
+ )
* static b inputs of the load XORs, level D
vbp bp 0 {vcc}
vbn bn 0 {vcc-0.3}

* DUT1 and its load
x1 dp dn ckp ckn q1p q1n vcc1 0 cml_latch
x2 q1p q1n ckn ckp q2p q2n vcc2 0 cml_latch
xl1 q1p q1n ckn ckp l1p l1n vcc 0 cml_latch
xo1 q1p q1n bp bn o1p o1n vcc 0 cml_xor
xcw1p q1p 0 cparasitic c=20f
xcw1n q1n 0 cparasitic c=20f
* DUT2's load
xl2 q2p q2n ckp ckn l2p l2n vcc 0 cml_latch
xl3 q2p q2n ckp ckn l3p l3n vcc 0 cml_latch
xo2 q2p q2n bp bn o2p o2n vcc 0 cml_xor
xcw2p q2p 0 cparasitic c=20f
xcw2n q2n 0 cparasitic c=20f

.save v(x1.et) v(x1.ex) v(x1.tail) v(x1.nbias) v(vcc1) v(dp) v(dn) v(ckp) v(ckn) v(q1p) v(q1n) v(q2p) v(q2n) i(vsup1) i(vsup2) @q.x1.xqtail.qnpn13g2[ic]
.options reltol=1e-3
.control
tran 1p 8.3n 0 2p
meas tran qmax max v(q1p) from=1n to=8.2n
meas tran qmin min v(q1p) from=1n to=8.2n
meas tran itail avg @q.x1.xqtail.qnpn13g2[ic] from=1n to=8.2n
meas tran i1 avg i(vsup1) from=1n to=8.2n
let latch_peak_swing_v = qmax - qmin
let latch_tail_ma = itail * 1e3
let latch_i_ma = -i1 * 1e3
let latch_power_mw = latch_i_ma * v(vcc1)[0]
* device limits in x1 over the whole run (transients included): Vce and Vbc of every npn
let m1 = vecmax(v(q1n) - v(x1.et))
let m2 = vecmax(v(q1p) - v(x1.et))
let m3 = vecmax(v(q1n) - v(x1.ex))
let m4 = vecmax(v(q1p) - v(x1.ex))
let m5 = vecmax(v(x1.et) - v(x1.tail))
let m6 = vecmax(v(x1.ex) - v(x1.tail))
let m7 = vecmax(v(x1.tail))
let latch_vce_max_v = m1
if m2 > latch_vce_max_v
  let latch_vce_max_v = m2
end
if m3 > latch_vce_max_v
  let latch_vce_max_v = m3
end
if m4 > latch_vce_max_v
  let latch_vce_max_v = m4
end
if m5 > latch_vce_max_v
  let latch_vce_max_v = m5
end
if m6 > latch_vce_max_v
  let latch_vce_max_v = m6
end
if m7 > latch_vce_max_v
  let latch_vce_max_v = m7
end
let b1 = vecmax(v(dp) - v(q1n))
let b2 = vecmax(v(dn) - v(q1p))
let b3 = vecmax(v(q1p) - v(q1n))
let b4 = vecmax(v(q1n) - v(q1p))
let b5 = vecmax(v(ckp) - v(x1.et))
let b6 = vecmax(v(ckn) - v(x1.ex))
let b7 = vecmax(v(x1.nbias) - v(x1.tail))
let latch_vbc_max_v = b1
if b2 > latch_vbc_max_v
  let latch_vbc_max_v = b2
end
if b3 > latch_vbc_max_v
  let latch_vbc_max_v = b3
end
if b4 > latch_vbc_max_v
  let latch_vbc_max_v = b4
end
if b5 > latch_vbc_max_v
  let latch_vbc_max_v = b5
end
if b6 > latch_vbc_max_v
  let latch_vbc_max_v = b6
end
if b7 > latch_vbc_max_v
  let latch_vbc_max_v = b7
end
* uniform 1 ps grid: sample k of a vector is at k ps
linearize v(q1p) v(q1n) v(q2p) v(q2n)
let d1 = v(q1p) - v(q1n)
let d2 = v(q2p) - v(q2n)
compose bits values 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0
let n = length(bits)
let errs = 0
let nbits = 0
let ntr = 0
let sumtcq = 0
let maxtcq = 0
let sumtdq = 0
let sumsw = 0
let bad = 0
let k = 2
while k < n - 1
  let b = bits[k]
  let s1 = d1[275 + 200*k]
  let s2 = d2[375 + 200*k]
  let sumsw = sumsw + abs(s1)
  if ((b > 0.5) & (s1 < 0)) | ((b < 0.5) & (s1 > 0))
    let errs = errs + 1
  end
  if ((b > 0.5) & (s2 < 0)) | ((b < 0.5) & (s2 > 0))
    let errs = errs + 1
  end
  let nbits = nbits + 2
  if bits[k] <> bits[k-1]
*   x1's output crossing after its data crossing at 150 + 200 k ps
    let i = 130 + 200*k
    while (d1[i] * d1[i+1] > 0) & (i < 250 + 200*k)
      let i = i + 1
    end
    let tx1 = i + d1[i] / (d1[i] - d1[i+1])
*   x2's output crossing after its clock opens at 200 + 200 k ps
    let i = 170 + 200*k
    while (d2[i] * d2[i+1] > 0) & (i < 300 + 200*k)
      let i = i + 1
    end
    let tx2 = i + d2[i] / (d2[i] - d2[i+1])
    let tdq = tx1 - (150 + 200*k)
    let tcq = tx2 - (200 + 200*k)
    if (tdq < 0) | (tcq < 0) | (tdq > 100) | (tcq > 100)
      let bad = bad + 1
    end
    let sumtdq = sumtdq + tdq
    let sumtcq = sumtcq + tcq
    if tcq > maxtcq
      let maxtcq = tcq
    end
    let ntr = ntr + 1
  end
  let k = k + 1
end
let latch_tcq_ps = sumtcq / ntr
let latch_tcq_max_ps = maxtcq
let latch_tdq_ps = sumtdq / ntr
let latch_swing_v = sumsw / (n - 3)
let latch_errors = errs + bad
let latch_bits = nbits
let latch_ok = 0
if latch_errors = 0
  let latch_ok = 1
end
let latch_peak_swing_v = tran1.latch_peak_swing_v
let latch_tail_ma = tran1.latch_tail_ma
let latch_i_ma = tran1.latch_i_ma
let latch_power_mw = tran1.latch_power_mw
let latch_vce_max_v = tran1.latch_vce_max_v
let latch_vbc_max_v = tran1.latch_vbc_max_v
echo "latch_tcq_ps = $&latch_tcq_ps"
echo "latch_tcq_max_ps = $&latch_tcq_max_ps"
echo "latch_tdq_ps = $&latch_tdq_ps"
echo "latch_swing_v = $&latch_swing_v"
echo "latch_peak_swing_v = $&latch_peak_swing_v"
echo "latch_ok = $&latch_ok"
echo "latch_errors = $&latch_errors"
echo "latch_bits = $&latch_bits"
echo "latch_tail_ma = $&latch_tail_ma"
echo "latch_i_ma = $&latch_i_ma"
echo "latch_power_mw = $&latch_power_mw"
echo "latch_vce_max_v = $&latch_vce_max_v"
echo "latch_vbc_max_v = $&latch_vbc_max_v"
.endc
.end
