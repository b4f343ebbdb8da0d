* cml_latch_lp bench: 1.25 GHz clock at level C, 1.25 Gb/s data at level D, the cell's load in demux14.
* Written by benches/stimulus/cml.py from benches/stimulus/cml_latch_lp.template.sp; edit those.
*
* DUT1 (x1) is transparent while ckp is high; its data changes 200 ps after ckp rises, half of the
* 400 ps transparent phase (as the cml_latch bench at 5 GHz has 50 ps of its 100 ps; in demux14 the
* second-stage latches' inputs settle about 220 ps before k2's sampling edge), so the latch has 200 ps
* to track each new bit before ckp falls and it holds. DUT2 (x2) is transparent while ckp is low and
* takes x1's output: its input is settled when it opens, so its output delay is the clock-to-output
* time. Each DUT drives the heaviest load the cell has in demux14, and more: one latch input (the next
* DUT or a dummy cml_latch_lp), one cml2cmos (the lane's load on q0..q3) and 20 fF of wire a side
* (cparasitic; demux14's bench gives its outputs 20 fF, the lane 5 fF).
*
* Figures:
*   lp_tcq_ps      x2: ckp-ckn zero crossing (falling) to qp-qn zero crossing, mean over transitions
*   lp_tcq_max_ps  the same, largest
*   lp_tdq_ps      x1: dp-dn zero crossing to qp-qn zero crossing while transparent, mean
*   lp_tdq_max_ps  the same, largest (the set-up the cell needs: data must cross that long before
*                  the sampling edge for the output to have crossed when it holds)
*   lp_swing_v     x1: settled |qp - qn| at the sampling instants, mean (the single-ended swing)
*   lp_peak_swing_v  x1: qp's max - min over the run, overshoot included
*   lp_ok          1 if x1 and x2 hold every sampled bit right (sampled 50 ps before each opens,
*                  before its clock edge starts)
*   lp_errors      bits wrong in x1 and x2 together, of lp_bits
*   lp_tail_ma     x1's tail device collector current (mean)
*   lp_i_ma        x1's whole supply current, tail and reference (mean)
*   lp_power_mw    x1's power from vcc
*   lp_vce_max_v, lp_vbc_max_v  x1's largest Vce and Vbc over any npn, transients included
*                  (the kit's limits: 1.6 V and +0.4 V)
*
* Data: 24 bits, bits 72..95 of beryl.measure.prbs.prbs7(127), made by
*   pwl(prbs7(127)[72:96], ui=800e-12, edge=50e-12, high=0.15, low=-0.15, t0=600e-12, idle=-0.15)
* around a common mode of vcc - 0.15 V (level D): bit k from 600 ps + k x 800 ps. Clock: PULSE with
* 60 ps edges (0-100%, as the demux14 bench's k2), 0.3 V a side around vcc - 1.05 V (level C), ckp - ckn
* crossing upwards at 400 ps + j x 800 ps and downwards at 800 ps + j x 800 ps.
.include header.spice
.include cells.spice

vsup vcc 0 {vcc}
vsup1 vcc1 0 {vcc}
vsup2 vcc2 0 {vcc}
vsupd vdd 0 {vdd}

* clock, level C: ckp high from 400 ps to 800 ps of each 800 ps period (mid-edge)
vckcm ckcm 0 {vcc-1.05}
vckp ckp ckcm PULSE(-0.15 0.15 370p 60p 60p 340p 800p)
vckn ckn ckcm PULSE(0.15 -0.15 370p 60p 60p 340p 800p)

* data, level D
vdcm dcm 0 {vcc-0.15}
vdp dp dcm PWL(
+ 0.000000e+00 -0.15
+ 1.375000e-09 -0.15
+ 1.425000e-09 0.15
+ 2.175000e-09 0.15
+ 2.225000e-09 -0.15
+ 3.775000e-09 -0.15
+ 3.825000e-09 0.15
+ 4.575000e-09 0.15
+ 4.625000e-09 -0.15
+ 6.175000e-09 -0.15
+ 6.225000e-09 0.15
+ 7.775000e-09 0.15
+ 7.825000e-09 -0.15
+ 8.575000e-09 -0.15
+ 8.625000e-09 0.15
+ 1.017500e-08 0.15
+ 1.022500e-08 -0.15
+ 1.097500e-08 -0.15
+ 1.102500e-08 0.15
+ 1.177500e-08 0.15
+ 1.182500e-08 -0.15
+ 1.257500e-08 -0.15
+ 1.262500e-08 0.15
+ 1.417500e-08 0.15
+ 1.422500e-08 -0.15
+ 1.497500e-08 -0.15
+ 1.502500e-08 0.15
+ 1.817500e-08 0.15
+ 1.822500e-08 -0.15
+ 1.897500e-08 -0.15
+ 1.902500e-08 0.15
+ 1.980000e-08 0.15
+ )
vdn dn dcm PWL(
+ 0.000000e+00 0.15
+ 1.375000e-09 0.15
+ 1.425000e-09 -0.15
+ 2.175000e-09 -0.15
+ 2.225000e-09 0.15
+ 3.775000e-09 0.15
+ 3.825000e-09 -0.15
+ 4.575000e-09 -0.15
+ 4.625000e-09 0.15
+ 6.175000e-09 0.15
+ 6.225000e-09 -0.15
+ 7.775000e-09 -0.15
+ 7.825000e-09 0.15
+ 8.575000e-09 0.15
+ 8.625000e-09 -0.15
+ 1.017500e-08 -0.15
+ 1.022500e-08 0.15
+ 1.097500e-08 0.15
+ 1.102500e-08 -0.15
+ 1.177500e-08 -0.15
+ 1.182500e-08 0.15
+ 1.257500e-08 0.15
+ 1.262500e-08 -0.15
+ 1.417500e-08 -0.15
+ 1.422500e-08 0.15
+ 1.497500e-08 0.15
+ 1.502500e-08 -0.15
+ 1.817500e-08 -0.15
+ 1.822500e-08 0.15
+ 1.897500e-08 0.15
+ 1.902500e-08 -0.15
+ 1.980000e-08 -0.15
+ )

* DUT1 and its load
x1 dp dn ckp ckn q1p q1n vcc1 0 cml_latch_lp
x2 q1p q1n ckn ckp q2p q2n vcc2 0 cml_latch_lp
xc1 q1p q1n o1 vcc vdd 0 cml2cmos
xcw1p q1p 0 cparasitic c=20f
xcw1n q1n 0 cparasitic c=20f
* DUT2's load
xl2 q2p q2n ckp ckn l2p l2n vcc 0 cml_latch_lp
xc2 q2p q2n o2 vcc vdd 0 cml2cmos
xcw2p q2p 0 cparasitic c=20f
xcw2n q2n 0 cparasitic c=20f

.save v(x1.et) v(x1.ex) v(x1.tail) v(x1.nbias) v(vcc1) v(dp) v(dn) v(ckp) v(ckn) v(q1p) v(q1n) v(q2p) v(q2n) i(vsup1) i(vsup2) @q.x1.xqtail.qnpn13g2[ic]
.options reltol=1e-3
.control
tran 1p 19.4n 0 2p
meas tran qmax max v(q1p) from=1.6n to=19.2n
meas tran qmin min v(q1p) from=1.6n to=19.2n
meas tran itail avg @q.x1.xqtail.qnpn13g2[ic] from=1.6n to=19.2n
meas tran i1 avg i(vsup1) from=1.6n to=19.2n
let lp_peak_swing_v = qmax - qmin
let lp_tail_ma = itail * 1e3
let lp_i_ma = -i1 * 1e3
let lp_power_mw = lp_i_ma * v(vcc1)[0]
* device limits in x1 over the whole run (transients included): Vce and Vbc of every npn
let m1 = vecmax(v(q1n) - v(x1.et))
let m2 = vecmax(v(q1p) - v(x1.et))
let m3 = vecmax(v(q1n) - v(x1.ex))
let m4 = vecmax(v(q1p) - v(x1.ex))
let m5 = vecmax(v(x1.et) - v(x1.tail))
let m6 = vecmax(v(x1.ex) - v(x1.tail))
let m7 = vecmax(v(x1.tail))
let lp_vce_max_v = m1
if m2 > lp_vce_max_v
  let lp_vce_max_v = m2
end
if m3 > lp_vce_max_v
  let lp_vce_max_v = m3
end
if m4 > lp_vce_max_v
  let lp_vce_max_v = m4
end
if m5 > lp_vce_max_v
  let lp_vce_max_v = m5
end
if m6 > lp_vce_max_v
  let lp_vce_max_v = m6
end
if m7 > lp_vce_max_v
  let lp_vce_max_v = m7
end
let b1 = vecmax(v(dp) - v(q1n))
let b2 = vecmax(v(dn) - v(q1p))
let b3 = vecmax(v(q1p) - v(q1n))
let b4 = vecmax(v(q1n) - v(q1p))
let b5 = vecmax(v(ckp) - v(x1.et))
let b6 = vecmax(v(ckn) - v(x1.ex))
let b7 = vecmax(v(x1.nbias) - v(x1.tail))
let lp_vbc_max_v = b1
if b2 > lp_vbc_max_v
  let lp_vbc_max_v = b2
end
if b3 > lp_vbc_max_v
  let lp_vbc_max_v = b3
end
if b4 > lp_vbc_max_v
  let lp_vbc_max_v = b4
end
if b5 > lp_vbc_max_v
  let lp_vbc_max_v = b5
end
if b6 > lp_vbc_max_v
  let lp_vbc_max_v = b6
end
if b7 > lp_vbc_max_v
  let lp_vbc_max_v = b7
end
* uniform 1 ps grid: sample k of a vector is at k ps
linearize v(q1p) v(q1n) v(q2p) v(q2n)
let d1 = v(q1p) - v(q1n)
let d2 = v(q2p) - v(q2n)
compose bits values 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
let n = length(bits)
let errs = 0
let nbits = 0
let ntr = 0
let sumtcq = 0
let maxtcq = 0
let maxtdq = 0
let sumtdq = 0
let sumsw = 0
let bad = 0
let k = 2
while k < n - 1
  let b = bits[k]
  let s1 = d1[1150 + 800*k]
  let s2 = d2[1550 + 800*k]
  let sumsw = sumsw + abs(s1)
  if ((b > 0.5) & (s1 < 0)) | ((b < 0.5) & (s1 > 0))
    let errs = errs + 1
  end
  if ((b > 0.5) & (s2 < 0)) | ((b < 0.5) & (s2 > 0))
    let errs = errs + 1
  end
  let nbits = nbits + 2
  if bits[k] <> bits[k-1]
*   x1's output crossing after its data crossing at 600 + 800 k ps
    let i = 580 + 800*k
    while (d1[i] * d1[i+1] > 0) & (i < 900 + 800*k)
      let i = i + 1
    end
    let tx1 = i + d1[i] / (d1[i] - d1[i+1])
*   x2's output crossing after its clock opens at 800 + 800 k ps
    let i = 770 + 800*k
    while (d2[i] * d2[i+1] > 0) & (i < 1100 + 800*k)
      let i = i + 1
    end
    let tx2 = i + d2[i] / (d2[i] - d2[i+1])
    let tdq = tx1 - (600 + 800*k)
    let tcq = tx2 - (800 + 800*k)
    if (tdq < 0) | (tcq < 0) | (tdq > 300) | (tcq > 300)
      let bad = bad + 1
    end
    let sumtdq = sumtdq + tdq
    if tdq > maxtdq
      let maxtdq = tdq
    end
    let sumtcq = sumtcq + tcq
    if tcq > maxtcq
      let maxtcq = tcq
    end
    let ntr = ntr + 1
  end
  let k = k + 1
end
let lp_tcq_ps = sumtcq / ntr
let lp_tcq_max_ps = maxtcq
let lp_tdq_ps = sumtdq / ntr
let lp_tdq_max_ps = maxtdq
let lp_swing_v = sumsw / (n - 3)
let lp_errors = errs + bad
let lp_bits = nbits
let lp_ok = 0
if lp_errors = 0
  let lp_ok = 1
end
let lp_peak_swing_v = tran1.lp_peak_swing_v
let lp_tail_ma = tran1.lp_tail_ma
let lp_i_ma = tran1.lp_i_ma
let lp_power_mw = tran1.lp_power_mw
let lp_vce_max_v = tran1.lp_vce_max_v
let lp_vbc_max_v = tran1.lp_vbc_max_v
echo "lp_tcq_ps = $&lp_tcq_ps"
echo "lp_tcq_max_ps = $&lp_tcq_max_ps"
echo "lp_tdq_ps = $&lp_tdq_ps"
echo "lp_tdq_max_ps = $&lp_tdq_max_ps"
echo "lp_swing_v = $&lp_swing_v"
echo "lp_peak_swing_v = $&lp_peak_swing_v"
echo "lp_ok = $&lp_ok"
echo "lp_errors = $&lp_errors"
echo "lp_bits = $&lp_bits"
echo "lp_tail_ma = $&lp_tail_ma"
echo "lp_i_ma = $&lp_i_ma"
echo "lp_power_mw = $&lp_power_mw"
echo "lp_vce_max_v = $&lp_vce_max_v"
echo "lp_vbc_max_v = $&lp_vbc_max_v"
.endc
.end
