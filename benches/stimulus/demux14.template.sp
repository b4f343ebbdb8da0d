* demux14 bench: one 5 Gb/s PRBS7 stream at level D, a bench 2.5 GHz clock at level C with its edges
* in the middle of the bits and a bench 1.25 GHz clock k2 at level C just after the 2.5 GHz clock's
* falling edges; checks the order q0..q3 and prints the figures below.
* Written by benches/stimulus/cml.py from benches/stimulus/demux14.template.sp; edit those.
*
* Stimulus: data = the first 64 bits of beryl.measure.prbs.prbs7(127), made by
*   pwl(bits, ui=200e-12, edge=30e-12, high=0.15, low=-0.15, t0=200e-12, idle=-0.15)
* (and its complement for dn) around a common mode of vcc - 0.15 V (level D): bit n spans
* 200 ps from 200 ps + n x 200 ps. Clock: PULSE with 40 ps edges (0-100%), 0.3 V a side around
* vcc - 1.05 V (level C), ckp - ckn crossing upwards at 300 ps + k x 400 ps (the middle of the even
* bits) and downwards at 500 ps + k x 400 ps (the middle of the odd bits).
* k2: PULSE with 60 ps edges (0-100%), 0.3 V a side around vcc - 1.05 V (level C), k2p - k2n
* crossing 100 ps after ck's falling crossings (about where the lane's shared divider xd125, a
* div2_lp, puts it at tt: the div2_lp bench's k2_edge_ps, 99.9 ps; 48.7 ps with the div2 it replaced),
* upwards after the falling edges k = 1, 3, 5, ... of ck (at 1000 ps + m x 800 ps) and downwards
* after k = 2, 4, ...; low before 1000 ps. After the rising edge of k2 at k = 2m + 3 the outputs
* hold word m:
*   q0, q1, q2, q3 = bit 4m+3, 4m+4, 4m+5, 4m+6,
* which the bench samples at 2.2 ns + m x 800 ps (400 ps after that k2 edge), m = 0 .. 14.
* Loads: each output pair carries 20 fF of wire a side (cparasitic) and one cml2cmos (the lane's
* load), on their own vcc source (vccl), so dmx14_vcc_ma is the block's alone.
*
* (demux14 had its own divider until this revision; a bench source stands in for the lane's shared
* divider here, and benches/demux_chain.sp runs the real one.)
*
* Figures:
*   dmx14_errors     output bits that differ from the expected word, of dmx14_bits (60)
*   dmx14_bits       bits compared (15 words of 4)
*   dmx14_eye_v      smallest |qp - qn| at the sampling instants, over q0..q3
*   dmx14_swing_v    single-ended swing of q0p (max - min, 2 ns to 13.4 ns)
*   dmx14_tq_ps      mean delay from ck's falling crossing (the one before k2's rise) to the
*                    crossings of the outputs that change there (k2 crosses 100 ps after it)
*   dmx14_tq_max_ps  the largest such delay
*   dmx14_skew_ps    largest spread of output crossing times at one edge (q0..q3 together)
*   dmx14_vcc_ma     mean current from vcc (the block alone; the loads have their own supply)
*   dmx14_power_mw   dmx14_vcc_ma x vcc
*   Each latch stage's timing margin at its data input (1 ps grid; crossings of the differential
*   input from 1.9 ns to 13.1 ns; the latch's sampling edges, the bench clock's crossings that close
*   it, from 2.2 ns to 12.7 ns); each figure the smallest over the stage's latches and edges:
*     s1m  first-stage masters xa1 (dp/dn at ck rising), xb1 (dp/dn at ck falling)
*     s1s  first-stage slaves xa2 (a1, ck falling), xb2 (b1, ck rising), xb3 (b2, ck falling)
*     s2m  second-stage masters xe1, xg1 (sb, sa at k2 rising), xf1, xh1 (sb, sa at k2 falling)
*     s2s  second-stage slaves xe2, xg2, xf3 (e1, g1, f2 at k2 falling), xf2, xh2 (f1, h1 at k2
*          rising), xh3 (h2 at k2 falling)
*   dmx14_STAGE_setup_ps  time from the input's last crossing before a sampling edge to the edge
*   dmx14_STAGE_hold_ps   time from a sampling edge to the input's next crossing
*   dmx14_STAGE_track_ps  time from the latch's own output's last crossing before a sampling edge to
*                    the edge: how long before it closes the latch had followed its input (setup
*                    less the latch's own data-to-output delay); the latch's slack
*   dmx14_margin_edges    edges that gave a figure (a stage with none prints -999 ps)
.include header.spice
.include cells.spice
.include circuits/demux14.spice

vsup vcc 0 {vcc}
vsupl vccl 0 {vcc}
vsupd vdd 0 {vdd}

* clock, level C
vckcm ckcm 0 {vcc-1.05}
vckp ckp ckcm PULSE(-0.15 0.15 280p 40p 40p 160p 400p)
vckn ckn ckcm PULSE(0.15 -0.15 280p 40p 40p 160p 400p)
* 1.25 GHz clock k2, level C
vk2p k2p ckcm PULSE(-0.15 0.15 970p 60p 60p 340p 800p)
vk2n k2n ckcm PULSE(0.15 -0.15 970p 60p 60p 340p 800p)

* data, level D
vdcm dcm 0 {vcc-0.15}
vdp dp dcm PWL(
@PWLP@
+ )
vdn dn dcm PWL(
@PWLN@
+ )

xdut dp dn ckp ckn k2p k2n q0p q0n q1p q1n q2p q2n q3p q3n vcc 0 demux14

* loads: 20 fF of wire a side and one cml2cmos on each output
xw0p q0p 0 cparasitic c=20f
xw0n q0n 0 cparasitic c=20f
xw1p q1p 0 cparasitic c=20f
xw1n q1n 0 cparasitic c=20f
xw2p q2p 0 cparasitic c=20f
xw2n q2n 0 cparasitic c=20f
xw3p q3p 0 cparasitic c=20f
xw3n q3n 0 cparasitic c=20f
xc0 q0p q0n o0 vccl vdd 0 cml2cmos
xc1 q1p q1n o1 vccl vdd 0 cml2cmos
xc2 q2p q2n o2 vccl vdd 0 cml2cmos
xc3 q3p q3n o3 vccl vdd 0 cml2cmos

.save v(vcc) v(ckp) v(ckn) v(q0p) v(q0n) v(q1p) v(q1n) v(q2p) v(q2n) v(q3p) v(q3n) i(vsup) v(k2p) v(k2n) v(xdut.sap) v(xdut.san) v(xdut.sbp) v(xdut.sbn)
.save v(dp) v(dn) v(xdut.a1p) v(xdut.a1n) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n)
+ v(xdut.e1p) v(xdut.e1n) v(xdut.f1p) v(xdut.f1n) v(xdut.f2p) v(xdut.f2n) v(xdut.g1p) v(xdut.g1n)
+ v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n)
.options reltol=1e-3
.control
tran 1p 13.5n 0 2p
let dq0 = v(q0p) - v(q0n)
let dq1 = v(q1p) - v(q1n)
let dq2 = v(q2p) - v(q2n)
let dq3 = v(q3p) - v(q3n)
let dck = v(ckp) - v(ckn)
compose bits values @BITS@
let errs = 0
let nbits = 0
let eye = 1
let ntr = 0
let sumtq = 0
let maxtq = 0
let skew = 0
let m = 0
while m < 15
  let ts = 2.2e-9 + 800e-12*m
  let tf = 500e-12 + 400e-12*(2*m + 3)
  let tlo = 1
  let thi = 0
  let i = 0
  while i < 4
    let b = bits[4*m + 3 + i]
    let bprev = bits[4*m - 1 + i]
    let s = 0
    if i = 0
      meas tran s find dq0 at=$&ts > /dev/null
    end
    if i = 1
      meas tran s find dq1 at=$&ts > /dev/null
    end
    if i = 2
      meas tran s find dq2 at=$&ts > /dev/null
    end
    if i = 3
      meas tran s find dq3 at=$&ts > /dev/null
    end
    if (b > 0.5) & (s < 0)
      let errs = errs + 1
    end
    if (b < 0.5) & (s > 0)
      let errs = errs + 1
    end
    if abs(s) < eye
      let eye = abs(s)
    end
    let nbits = nbits + 1
    if (m > 0) & (b <> bprev)
      let tx = -1
      if i = 0
        meas tran tx when dq0=0 cross=1 td=$&tf > /dev/null
      end
      if i = 1
        meas tran tx when dq1=0 cross=1 td=$&tf > /dev/null
      end
      if i = 2
        meas tran tx when dq2=0 cross=1 td=$&tf > /dev/null
      end
      if i = 3
        meas tran tx when dq3=0 cross=1 td=$&tf > /dev/null
      end
      let tq = tx - tf
      if (tx < 0) | (tq > 400e-12)
        let errs = errs + 1
      end
      let sumtq = sumtq + tq
      let ntr = ntr + 1
      if tq > maxtq
        let maxtq = tq
      end
      if tq < tlo
        let tlo = tq
      end
      if tq > thi
        let thi = tq
      end
    end
    let i = i + 1
  end
  if (thi > tlo) & (thi - tlo > skew)
    let skew = thi - tlo
  end
  let m = m + 1
end
meas tran qmax max v(q0p) from=2n to=13.4n > /dev/null
meas tran qmin min v(q0p) from=2n to=13.4n > /dev/null
meas tran ivcc avg i(vsup) from=2n to=13.4n > /dev/null
meas tran vvcc avg v(vcc) from=2n to=13.4n > /dev/null
let dmx14_errors = errs
let dmx14_bits = nbits
let dmx14_eye_v = eye
let dmx14_swing_v = qmax - qmin
let dmx14_tq_ps = sumtq / ntr * 1e12
let dmx14_tq_max_ps = maxtq * 1e12
let dmx14_skew_ps = skew * 1e12
let dmx14_vcc_ma = -ivcc * 1e3
let dmx14_power_mw = -ivcc * vvcc * 1e3
print dmx14_errors dmx14_bits dmx14_eye_v dmx14_swing_v dmx14_tq_ps dmx14_tq_max_ps dmx14_skew_ps dmx14_vcc_ma dmx14_power_mw
* ---- margin block begin: every latch stage's timing margin, on a 1 ps grid (sample k at k ps).
* For each latch: the zero crossings of its differential input (from 1.9 ns to 13.1 ns), and for each
* of its sampling edges (the bench clock's crossings in the direction that closes it, 2.2 ns to 12.7 ns)
* the time from the input's last crossing before the edge (setup) and from the edge to its next crossing
* (hold), and the time from its own output's last crossing before the edge (track); each stage's figure
* is the smallest over its latches and edges. The crossings are looked for in steps of 10 ps, then to
* the ps: two crossings within one 10 ps step (a glitch through zero and back) are not counted.
linearize v(dp) v(dn) v(xdut.a1p) v(xdut.a1n) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n) v(xdut.sap) v(xdut.san) v(xdut.sbp) v(xdut.sbn) v(xdut.e1p) v(xdut.e1n) v(xdut.f1p) v(xdut.f1n) v(xdut.f2p) v(xdut.f2n) v(xdut.g1p) v(xdut.g1n) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n) v(q0p) v(q0n) v(q1p) v(q1n) v(q2p) v(q2n) v(q3p) v(q3n)
let msu = vector(4) * 0 + 1e6
let mho = vector(4) * 0 + 1e6
let nsu = vector(4) * 0
let nho = vector(4) * 0
let mtr = vector(4) * 0 + 1e6
let ntr = vector(4) * 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $k = 1
    set op = xdut.a1p
    set on = xdut.a1n
    set vp = dp
    set vn = dn
    let t0 = 300
    let per = 400
    let st = 0
  end
  if $k = 2
    set op = xdut.b1p
    set on = xdut.b1n
    set vp = dp
    set vn = dn
    let t0 = 500
    let per = 400
    let st = 0
  end
  if $k = 3
    set op = xdut.sap
    set on = xdut.san
    set vp = xdut.a1p
    set vn = xdut.a1n
    let t0 = 500
    let per = 400
    let st = 1
  end
  if $k = 4
    set op = xdut.b2p
    set on = xdut.b2n
    set vp = xdut.b1p
    set vn = xdut.b1n
    let t0 = 300
    let per = 400
    let st = 1
  end
  if $k = 5
    set op = xdut.sbp
    set on = xdut.sbn
    set vp = xdut.b2p
    set vn = xdut.b2n
    let t0 = 500
    let per = 400
    let st = 1
  end
  if $k = 6
    set op = xdut.e1p
    set on = xdut.e1n
    set vp = xdut.sbp
    set vn = xdut.sbn
    let t0 = 1000
    let per = 800
    let st = 2
  end
  if $k = 7
    set op = xdut.f1p
    set on = xdut.f1n
    set vp = xdut.sbp
    set vn = xdut.sbn
    let t0 = 1400
    let per = 800
    let st = 2
  end
  if $k = 8
    set op = xdut.g1p
    set on = xdut.g1n
    set vp = xdut.sap
    set vn = xdut.san
    let t0 = 1000
    let per = 800
    let st = 2
  end
  if $k = 9
    set op = xdut.h1p
    set on = xdut.h1n
    set vp = xdut.sap
    set vn = xdut.san
    let t0 = 1400
    let per = 800
    let st = 2
  end
  if $k = 10
    set op = q2p
    set on = q2n
    set vp = xdut.e1p
    set vn = xdut.e1n
    let t0 = 1400
    let per = 800
    let st = 3
  end
  if $k = 11
    set op = xdut.f2p
    set on = xdut.f2n
    set vp = xdut.f1p
    set vn = xdut.f1n
    let t0 = 1000
    let per = 800
    let st = 3
  end
  if $k = 12
    set op = q0p
    set on = q0n
    set vp = xdut.f2p
    set vn = xdut.f2n
    let t0 = 1400
    let per = 800
    let st = 3
  end
  if $k = 13
    set op = q3p
    set on = q3n
    set vp = xdut.g1p
    set vn = xdut.g1n
    let t0 = 1400
    let per = 800
    let st = 3
  end
  if $k = 14
    set op = xdut.h2p
    set on = xdut.h2n
    set vp = xdut.h1p
    set vn = xdut.h1n
    let t0 = 1000
    let per = 800
    let st = 3
  end
  if $k = 15
    set op = q1p
    set on = q1n
    set vp = xdut.h2p
    set vn = xdut.h2n
    let t0 = 1400
    let per = 800
    let st = 3
  end
  let dd = v($vp) - v($vn)
  let nc = 0
  let cr = vector(200)
  let i = 1900
  while i < 13100
    if (dd[i] < 0) <> (dd[i+10] < 0)
      let m = i
      while (dd[m] < 0) = (dd[m+1] < 0)
        let m = m + 1
      end
      let cr[nc] = m + dd[m] / (dd[m] - dd[m+1])
      let nc = nc + 1
    end
    let i = i + 10
  end
  let te = t0
  while te < 2200
    let te = te + per
  end
  let j = 0
  while te < 12700
    while (j < nc) & (cr[j] <= te)
      let j = j + 1
    end
    if j > 0
      let su = te - cr[j-1]
      let nsu[st] = nsu[st] + 1
      if su < msu[st]
        let msu[st] = su
      end
    end
    if j < nc
      let ho = cr[j] - te
      let nho[st] = nho[st] + 1
      if ho < mho[st]
        let mho[st] = ho
      end
    end
    let te = te + per
  end
* the latch's own output: its last crossing before each sampling edge (the slack it tracked with)
  let dd = v($op) - v($on)
  let nc = 0
  let cr = vector(200)
  let i = 1900
  while i < 13100
    if (dd[i] < 0) <> (dd[i+10] < 0)
      let m = i
      while (dd[m] < 0) = (dd[m+1] < 0)
        let m = m + 1
      end
      let cr[nc] = m + dd[m] / (dd[m] - dd[m+1])
      let nc = nc + 1
    end
    let i = i + 10
  end
  let te = t0
  while te < 2200
    let te = te + per
  end
  let j = 0
  while te < 12700
    while (j < nc) & (cr[j] <= te)
      let j = j + 1
    end
    if j > 0
      let tr = te - cr[j-1]
      let ntr[st] = ntr[st] + 1
      if tr < mtr[st]
        let mtr[st] = tr
      end
    end
    let te = te + per
  end
end
* a stage with no edge measured gets -999 ps (a failed figure), never the starting 1e6
let k = 0
while k < 4
  if nsu[k] < 1
    let msu[k] = -999
  end
  if nho[k] < 1
    let mho[k] = -999
  end
  if ntr[k] < 1
    let mtr[k] = -999
  end
  let k = k + 1
end
let s1m_su = msu[0]
let s1m_ho = mho[0]
let s1s_su = msu[1]
let s1s_ho = mho[1]
let s2m_su = msu[2]
let s2m_ho = mho[2]
let s2s_su = msu[3]
let s2s_ho = mho[3]
let s1m_tr = mtr[0]
let s1s_tr = mtr[1]
let s2m_tr = mtr[2]
let s2s_tr = mtr[3]
let nedges = nsu[0] + nsu[1] + nsu[2] + nsu[3] + nho[0] + nho[1] + nho[2] + nho[3] + ntr[0] + ntr[1] + ntr[2] + ntr[3]
echo "dmx14_s1m_setup_ps = $&s1m_su"
echo "dmx14_s1m_hold_ps = $&s1m_ho"
echo "dmx14_s1s_setup_ps = $&s1s_su"
echo "dmx14_s1s_hold_ps = $&s1s_ho"
echo "dmx14_s2m_setup_ps = $&s2m_su"
echo "dmx14_s2m_hold_ps = $&s2m_ho"
echo "dmx14_s2s_setup_ps = $&s2s_su"
echo "dmx14_s2s_hold_ps = $&s2s_ho"
echo "dmx14_s1m_track_ps = $&s1m_tr"
echo "dmx14_s1s_track_ps = $&s1s_tr"
echo "dmx14_s2m_track_ps = $&s2m_tr"
echo "dmx14_s2s_track_ps = $&s2s_tr"
echo "dmx14_margin_edges = $&nedges"
* ---- margin block end
.endc
.end
