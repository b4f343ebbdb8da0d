* demux_chain bench: the lane's demultiplexer chain for one of its two streams: a 5 Gb/s PRBS7
* stream at level D -> demux14 -> four cml2cmos -> demux15 lanes d_0, d_2, d_4, d_6 (d_2j = q_j,
* as the lane wires the even stream), with div2 making the 1.25 GHz clock from the same 2.5 GHz
* clock and a fifth cml2cmos turning it into ck1g25, as in the lane. The odd lanes d_1, d_3, d_5,
* d_7 are held at 0 by bench sources (the other demux14 is left out to keep the run short).
* Written by benches/stimulus/cml.py from benches/stimulus/demux_chain.template.sp; edit those.
*
* Stimulus: as the demux14 bench, longer: bits b(0..79) = the first 80 bits of prbs7(127),
*   pwl(bits, ui=200e-12, edge=30e-12, high=0.15, low=-0.15, t0=200e-12, idle=-0.15) around
*   vcc - 0.15 V; bench clock ckp - ckn (level C) crossing upwards at 300 ps + k x 400 ps and
*   downwards at 500 ps + k x 400 ps.
* Start states (.ic): demux14 as in its bench (k2 rises at the falling edges k = 1, 3, 5, ...;
*   after the one at k = 2m + 3, q0..q3 = b(4m+3 .. 4m+6)); div2 with ckp low: xl1 high, xl2 low
*   (l1p = vcc, l2p = vcc - 0.3 V), so ck125 rises at the rising edges k = 0, 2, 4, ..., 200 ps
*   after each rise of k2: the phase the lane's xd125 must take (ck1g25 then rises near the
*   middle of the d bits). d_2j carries b(4m + 3 + j), m = 0, 1, ...
* demux15 has its own supply vdd15, which the bench holds at 0 for 0.2 ns and ramps to vdd by
*   0.7 ns: with the whole chain powered at t = 0 ngspice found no operating point (see
*   docs/failures/demux_chain-operating-point.md). Its divider therefore starts in a state of its
*   own, and the bench finds the word phase: a word is q_(8J+2j) = b(base + 4J + j),
*   q_(8J+2j+1) = 0 (J = 0..4, j = 0..3), and the bench takes the base = 4 m0 + 3 (m0 = 0 .. 9)
*   with the fewest errors over the two words, the next word's base 20 more.
* Loads: lane wires: 5 fF a side demux14 -> cml2cmos, 10 fF on each d and on ck1g25, 10 fF a
*   side on ck125, 10 fF on each q and on clk250.
*
* Figures:
*   chain_errors    bits of the two words at the first two clk250 rising crossings after 8 ns
*                   that differ from the stream sent (even q) or from 0 (odd q), at the best base
*   chain_bits      bits compared (80, 40 of them from the stream)
*   chain_base      the base found (the stream bit in q_0 of the first of the two words)
*   chain_setup_ps  at demux15's pins: smallest time from the last vdd/2 crossing of d_0, d_2,
*                   d_4, d_6 to ck1g25's next rising crossing (12 edges from 4 ns); the demux15
*                   bench gives what the flops need
*   chain_hold_ps   smallest time from a rising crossing of ck1g25 to the next d crossing
.include header.spice
.include cells.spice
.include circuits/div2.spice
.include circuits/demux14.spice

vsup vcc 0 {vcc}
vsupd vdd 0 {vdd}
vsup15 vdd15 0 PWL(0 0 0.2n 0 0.7n {vdd})

* clock, level C
vckcm ckcm 0 {vcc-1.05}
vckp ckp ckcm PULSE(-0.15 0.15 280p 40p 40p 160p 400p)
vckn ckn ckcm PULSE(0.15 -0.15 280p 40p 40p 160p 400p)

* data, level D
vdcm dcm 0 {vcc-0.15}
vdp dp dcm PWL(
+ 0.000000e+00 -0.15
+ 1.850000e-10 -0.15
+ 2.150000e-10 0.15
+ 1.585000e-09 0.15
+ 1.615000e-09 -0.15
+ 2.785000e-09 -0.15
+ 2.815000e-09 0.15
+ 2.985000e-09 0.15
+ 3.015000e-09 -0.15
+ 3.985000e-09 -0.15
+ 4.015000e-09 0.15
+ 4.385000e-09 0.15
+ 4.415000e-09 -0.15
+ 5.185000e-09 -0.15
+ 5.215000e-09 0.15
+ 5.385000e-09 0.15
+ 5.415000e-09 -0.15
+ 5.585000e-09 -0.15
+ 5.615000e-09 0.15
+ 5.785000e-09 0.15
+ 5.815000e-09 -0.15
+ 6.385000e-09 -0.15
+ 6.415000e-09 0.15
+ 7.185000e-09 0.15
+ 7.215000e-09 -0.15
+ 7.585000e-09 -0.15
+ 7.615000e-09 0.15
+ 7.785000e-09 0.15
+ 7.815000e-09 -0.15
+ 8.385000e-09 -0.15
+ 8.415000e-09 0.15
+ 8.585000e-09 0.15
+ 8.615000e-09 -0.15
+ 8.785000e-09 -0.15
+ 8.815000e-09 0.15
+ 9.185000e-09 0.15
+ 9.215000e-09 -0.15
+ 9.585000e-09 -0.15
+ 9.615000e-09 0.15
+ 1.018500e-08 0.15
+ 1.021500e-08 -0.15
+ 1.038500e-08 -0.15
+ 1.041500e-08 0.15
+ 1.058500e-08 0.15
+ 1.061500e-08 -0.15
+ 1.078500e-08 -0.15
+ 1.081500e-08 0.15
+ 1.098500e-08 0.15
+ 1.101500e-08 -0.15
+ 1.138500e-08 -0.15
+ 1.141500e-08 0.15
+ 1.238500e-08 0.15
+ 1.241500e-08 -0.15
+ 1.258500e-08 -0.15
+ 1.261500e-08 0.15
+ 1.278500e-08 0.15
+ 1.281500e-08 -0.15
+ 1.358500e-08 -0.15
+ 1.361500e-08 0.15
+ 1.418500e-08 0.15
+ 1.421500e-08 -0.15
+ 1.478500e-08 -0.15
+ 1.481500e-08 0.15
+ 1.498500e-08 0.15
+ 1.501500e-08 -0.15
+ 1.538500e-08 -0.15
+ 1.541500e-08 0.15
+ 1.558500e-08 0.15
+ 1.561500e-08 -0.15
+ 1.598500e-08 -0.15
+ 1.601500e-08 0.15
+ 1.620000e-08 0.15
+ )
vdn dn dcm PWL(
+ 0.000000e+00 0.15
+ 1.850000e-10 0.15
+ 2.150000e-10 -0.15
+ 1.585000e-09 -0.15
+ 1.615000e-09 0.15
+ 2.785000e-09 0.15
+ 2.815000e-09 -0.15
+ 2.985000e-09 -0.15
+ 3.015000e-09 0.15
+ 3.985000e-09 0.15
+ 4.015000e-09 -0.15
+ 4.385000e-09 -0.15
+ 4.415000e-09 0.15
+ 5.185000e-09 0.15
+ 5.215000e-09 -0.15
+ 5.385000e-09 -0.15
+ 5.415000e-09 0.15
+ 5.585000e-09 0.15
+ 5.615000e-09 -0.15
+ 5.785000e-09 -0.15
+ 5.815000e-09 0.15
+ 6.385000e-09 0.15
+ 6.415000e-09 -0.15
+ 7.185000e-09 -0.15
+ 7.215000e-09 0.15
+ 7.585000e-09 0.15
+ 7.615000e-09 -0.15
+ 7.785000e-09 -0.15
+ 7.815000e-09 0.15
+ 8.385000e-09 0.15
+ 8.415000e-09 -0.15
+ 8.585000e-09 -0.15
+ 8.615000e-09 0.15
+ 8.785000e-09 0.15
+ 8.815000e-09 -0.15
+ 9.185000e-09 -0.15
+ 9.215000e-09 0.15
+ 9.585000e-09 0.15
+ 9.615000e-09 -0.15
+ 1.018500e-08 -0.15
+ 1.021500e-08 0.15
+ 1.038500e-08 0.15
+ 1.041500e-08 -0.15
+ 1.058500e-08 -0.15
+ 1.061500e-08 0.15
+ 1.078500e-08 0.15
+ 1.081500e-08 -0.15
+ 1.098500e-08 -0.15
+ 1.101500e-08 0.15
+ 1.138500e-08 0.15
+ 1.141500e-08 -0.15
+ 1.238500e-08 -0.15
+ 1.241500e-08 0.15
+ 1.258500e-08 0.15
+ 1.261500e-08 -0.15
+ 1.278500e-08 -0.15
+ 1.281500e-08 0.15
+ 1.358500e-08 0.15
+ 1.361500e-08 -0.15
+ 1.418500e-08 -0.15
+ 1.421500e-08 0.15
+ 1.478500e-08 0.15
+ 1.481500e-08 -0.15
+ 1.498500e-08 -0.15
+ 1.501500e-08 0.15
+ 1.538500e-08 0.15
+ 1.541500e-08 -0.15
+ 1.558500e-08 -0.15
+ 1.561500e-08 0.15
+ 1.598500e-08 0.15
+ 1.601500e-08 -0.15
+ 1.620000e-08 -0.15
+ )

xdm14 dp dn ckp ckn q0p q0n q1p q1n q2p q2n q3p q3n vcc 0 demux14
xd125 ckp ckn vdd c125p c125n vcc 0 div2
xw125p c125p 0 cparasitic c=10f
xw125n c125n 0 cparasitic c=10f
xwq0p q0p 0 cparasitic c=5f
xwq0n q0n 0 cparasitic c=5f
xwq1p q1p 0 cparasitic c=5f
xwq1n q1n 0 cparasitic c=5f
xwq2p q2p 0 cparasitic c=5f
xwq2n q2n 0 cparasitic c=5f
xwq3p q3p 0 cparasitic c=5f
xwq3n q3n 0 cparasitic c=5f
xc0 q0p q0n d_0 vcc vdd 0 cml2cmos
xc2 q1p q1n d_2 vcc vdd 0 cml2cmos
xc4 q2p q2n d_4 vcc vdd 0 cml2cmos
xc6 q3p q3n d_6 vcc vdd 0 cml2cmos
xcck c125p c125n ck1g25 vcc vdd 0 cml2cmos
vd1 d_1 0 0
vd3 d_3 0 0
vd5 d_5 0 0
vd7 d_7 0 0
xwd0 d_0 0 cparasitic c=10f
xwd2 d_2 0 cparasitic c=10f
xwd4 d_4 0 cparasitic c=10f
xwd6 d_6 0 cparasitic c=10f
xwck ck1g25 0 cparasitic c=10f
xdm15 d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck1g25
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 vdd15 0 demux15
.ic v(xdm14.div_ap)=2.5 v(xdm14.div_bp)=2.5 v(xdm14.div_an)=2.2 v(xdm14.div_bn)=2.2
+ v(xd125.l1p)=2.5 v(xd125.l1n)=2.2 v(xd125.l2p)=2.2 v(xd125.l2n)=2.5
xwq0 q_0 0 cparasitic c=10f
xwq1 q_1 0 cparasitic c=10f
xwq2 q_2 0 cparasitic c=10f
xwq3 q_3 0 cparasitic c=10f
xwq4 q_4 0 cparasitic c=10f
xwq5 q_5 0 cparasitic c=10f
xwq6 q_6 0 cparasitic c=10f
xwq7 q_7 0 cparasitic c=10f
xwq8 q_8 0 cparasitic c=10f
xwq9 q_9 0 cparasitic c=10f
xwq10 q_10 0 cparasitic c=10f
xwq11 q_11 0 cparasitic c=10f
xwq12 q_12 0 cparasitic c=10f
xwq13 q_13 0 cparasitic c=10f
xwq14 q_14 0 cparasitic c=10f
xwq15 q_15 0 cparasitic c=10f
xwq16 q_16 0 cparasitic c=10f
xwq17 q_17 0 cparasitic c=10f
xwq18 q_18 0 cparasitic c=10f
xwq19 q_19 0 cparasitic c=10f
xwq20 q_20 0 cparasitic c=10f
xwq21 q_21 0 cparasitic c=10f
xwq22 q_22 0 cparasitic c=10f
xwq23 q_23 0 cparasitic c=10f
xwq24 q_24 0 cparasitic c=10f
xwq25 q_25 0 cparasitic c=10f
xwq26 q_26 0 cparasitic c=10f
xwq27 q_27 0 cparasitic c=10f
xwq28 q_28 0 cparasitic c=10f
xwq29 q_29 0 cparasitic c=10f
xwq30 q_30 0 cparasitic c=10f
xwq31 q_31 0 cparasitic c=10f
xwq32 q_32 0 cparasitic c=10f
xwq33 q_33 0 cparasitic c=10f
xwq34 q_34 0 cparasitic c=10f
xwq35 q_35 0 cparasitic c=10f
xwq36 q_36 0 cparasitic c=10f
xwq37 q_37 0 cparasitic c=10f
xwq38 q_38 0 cparasitic c=10f
xwq39 q_39 0 cparasitic c=10f
xwclk clk250 0 cparasitic c=10f

.save v(vdd) v(ck1g25) v(clk250) v(d_0) v(d_2) v(d_4) v(d_6) v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5)
+ v(q_6) v(q_7) v(q_8) v(q_9) v(q_10) v(q_11) v(q_12) v(q_13) v(q_14) v(q_15) v(q_16) v(q_17) v(q_18)
+ v(q_19) v(q_20) v(q_21) v(q_22) v(q_23) v(q_24) v(q_25) v(q_26) v(q_27) v(q_28) v(q_29) v(q_30)
+ v(q_31) v(q_32) v(q_33) v(q_34) v(q_35) v(q_36) v(q_37) v(q_38) v(q_39)
.options reltol=1e-3
.control
tran 1p 17n 0 5p
meas tran vddv avg v(vdd) from=2n to=15n
let th = vddv / 2
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
* the two words: all 40 q at the first two clk250 rising crossings after 8 ns
let got = vector(80)
let tw = 8e-9
let w = 0
while w < 2
  let tc = -1
  meas tran tc when v(clk250)=$&th rise=1 td=$&tw
  foreach qn 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let s = -1
    meas tran s find v(q_$qn) at=$&tc
    let gi = 40*w + $qn
    let got[gi] = s
  end
  let tw = tc + 1e-9
  let w = w + 1
end
let best = 1000
let bestbase = -1
let m0 = 0
while m0 < 10
  let base = 4*m0 + 3
  let errs = 0
  let w = 0
  while w < 2
    let q = 0
    while q < 40
      let jj = floor(q / 8)
      let k = q - 8*jj
      let e = 0
      if floor(k / 2) * 2 = k
        let e = bits[base + 20*w + 4*jj + k/2]
      end
      let s = got[40*w + q]
      if (e > 0.5) & (s < th)
        let errs = errs + 1
      end
      if (e < 0.5) & (s > th)
        let errs = errs + 1
      end
      let q = q + 1
    end
    let w = w + 1
  end
  if errs < best
    let best = errs
    let bestbase = base
  end
  let m0 = m0 + 1
end
let su = 1
let ho = 1
let tk = 4e-9
let n = 0
while n < 12
  let tk0 = tk
  meas tran tk when v(ck1g25)=$&th rise=1 td=$&tk0
  let ta = tk - 800e-12
  let tb = tk + 800e-12
  foreach dn 0 2 4 6
    let mx = 0
    let mn = 0
    meas tran mx max v(d_$dn) from=$&ta to=$&tk
    meas tran mn min v(d_$dn) from=$&ta to=$&tk
    if (mx > th) & (mn < th)
      let x = ta
      meas tran x when v(d_$dn)=$&th cross=LAST from=$&ta to=$&tk
      if tk - x < su
        let su = tk - x
      end
    end
    meas tran mx max v(d_$dn) from=$&tk to=$&tb
    meas tran mn min v(d_$dn) from=$&tk to=$&tb
    if (mx > th) & (mn < th)
      let x = tb
      meas tran x when v(d_$dn)=$&th cross=1 from=$&tk to=$&tb
      if x - tk < ho
        let ho = x - tk
      end
    end
  end
  let tk = tk + 100e-12
  let n = n + 1
end
let chain_errors = best
let chain_bits = 80
let chain_base = bestbase
let chain_setup_ps = su * 1e12
let chain_hold_ps = ho * 1e12
print chain_errors chain_bits chain_base chain_setup_ps chain_hold_ps
.endc
.end
