* demux_chain bench: the lane's demultiplexer chain whole: one 10 Gb/s PRBS7 stream split as the lane's
* hogge_pd splits it into od and ev (5 Gb/s each, level D) -> two demux14 -> eight cml2cmos -> demux15
* d_0..d_7 (d_2j = odd q_j, d_2j+1 = even q_j, as the lane wires them), with the lane's shared
* 1.25 GHz divider: one div2_lp (xd125) clocked on the 2.5 GHz clock's falling edges, whose k2 drives
* both demux14 and, through a fifth cml2cmos on k2 inverted (k2n to its + input), ck1g25 for demux15.
* Written by benches/stimulus/cml.py from benches/stimulus/demux_chain.template.sp; edit those.
*
* Stimulus: the stream x(0..179) = the first 180 bits of beryl.measure.prbs.prbs7(180) at 10 Gb/s; od carries
*   x(0), x(2), x(4), ... and ev x(1), x(3), ... (od the earlier bit of each pair, as in the lane), each
*   pwl(bits, ui=200e-12, edge=30e-12, high=0.15, low=-0.15, t0=200e-12, idle=-0.15) around
*   vcc - 0.15 V: bit n of each spans 200 ps from 200 ps + n x 200 ps (od and ev change together,
*   as hogge_pd's do). Bench clock ckp - ckn (level C, standing in for the lane's ck25) crossing
*   upwards at 300 ps + k x 400 ps and downwards at 500 ps + k x 400 ps, the middle of the bits.
* Reset: xd125's rst (standing in for the lane's rstdiv) = vdd through the operating point and to
*   0.3 ns, falling by 0.35 ns; xd125 then divides from its reset state (div2_lp's header: in its bench
*   the first edge, op falling, came 0.78 to 0.92 ns after rst fell, not measured here).
*   No .ic anywhere in the chain: the word phase comes from the reset and from demux15's own divider.
* demux15 has its own supply vdd15, which the bench holds at 0 for 0.2 ns and ramps to vdd by
*   0.7 ns: with the whole chain powered at t = 0 ngspice found no operating point (see
*   docs/failures/demux_chain-operating-point.md). Its divider therefore starts in a state of its
*   own (it is self-starting), and the bench finds the word phase: the two words read must be
*   q_i = x(base + i) and x(base + 40 + i) (i = 0..39), and the bench takes the base (0 .. 100)
*   with the fewest errors. The words are read from 10 ns on, so that every bit in them was taken
*   after k2 started: read from 8 ns, the first word held a group that ck1g25's first edge had taken
*   before the demultiplexers' outputs were valid (docs/failures/demux_chain-word-before-divider-start.md). One base with no error means the even and odd bits interleave in order.
* Loads: lane wires: 5 fF a side demux14 -> cml2cmos, 10 fF on each d and on ck1g25, 15 fF a side
*   on k2 (150 um, from xd125 to both demux14 and to xcck), 10 fF on each q and on clk250.
*
* Figures:
*   chain_errors    bits of the two words at the first two clk250 rising crossings after 10 ns
*                   that differ from the stream sent, at the best base
*   chain_bits      bits compared (80)
*   chain_base      the base found (the stream bit in q_0 of the first of the two words)
*   chain_setup_ps  at demux15's pins: smallest time from the last vdd/2 crossing of any d_k to
*                   ck1g25's next rising crossing (12 edges from 4 ns); the demux15 bench gives
*                   what the flops need (its dmx15_setup_req_ps: the data may settle that late
*                   after ck1g25 rises, a negative figure)
*   chain_hold_ps   smallest time from a rising crossing of ck1g25 to the next d_k crossing (the
*                   demux15 bench's dmx15_hold_req_ps is what the flops need)
*   chain_ck_after_k2_ps  mean time from k2's falling crossing (k2p - k2n) to ck1g25's next rising
*                   vdd/2 crossing over the same 12 edges: the converter's delay, since ck1g25 is
*                   made from k2 inverted (k2's rising edges, which the data follow, come half the
*                   800 ps period before)
.include header.spice
.include cells.spice
.include circuits/div2_lp.spice
.include circuits/demux14.spice

vsup vcc 0 {vcc}
vsupd vdd 0 {vdd}
vsup15 vdd15 0 PWL(0 0 0.2n 0 0.7n {vdd})
vrst rst 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)

* clock, level C
vckcm ckcm 0 {vcc-1.05}
vckp ckp ckcm PULSE(-0.15 0.15 280p 40p 40p 160p 400p)
vckn ckn ckcm PULSE(0.15 -0.15 280p 40p 40p 160p 400p)

* data, level D: od (earlier bit of each pair) and ev
vdcm dcm 0 {vcc-0.15}
vodp odp dcm PWL(
@PWLOP@
+ )
vodn odn dcm PWL(
@PWLON@
+ )
vevp evp dcm PWL(
@PWLEP@
+ )
vevn evn dcm PWL(
@PWLEN@
+ )

* the shared 1.25 GHz divider: its edges follow ck's falling edges (its ckp on ckn)
xd125 ckn ckp vdd rst k2p k2n vcc 0 div2_lp
xwk2p k2p 0 cparasitic c=15f
xwk2n k2n 0 cparasitic c=15f
xdmo odp odn ckp ckn k2p k2n qo0p qo0n qo1p qo1n qo2p qo2n qo3p qo3n vcc 0 demux14
xdme evp evn ckp ckn k2p k2n qe0p qe0n qe1p qe1n qe2p qe2n qe3p qe3n vcc 0 demux14
xwo0p qo0p 0 cparasitic c=5f
xwo0n qo0n 0 cparasitic c=5f
xwo1p qo1p 0 cparasitic c=5f
xwo1n qo1n 0 cparasitic c=5f
xwo2p qo2p 0 cparasitic c=5f
xwo2n qo2n 0 cparasitic c=5f
xwo3p qo3p 0 cparasitic c=5f
xwo3n qo3n 0 cparasitic c=5f
xwe0p qe0p 0 cparasitic c=5f
xwe0n qe0n 0 cparasitic c=5f
xwe1p qe1p 0 cparasitic c=5f
xwe1n qe1n 0 cparasitic c=5f
xwe2p qe2p 0 cparasitic c=5f
xwe2n qe2n 0 cparasitic c=5f
xwe3p qe3p 0 cparasitic c=5f
xwe3n qe3n 0 cparasitic c=5f
xc0 qo0p qo0n d_0 vcc vdd 0 cml2cmos
xc1 qe0p qe0n d_1 vcc vdd 0 cml2cmos
xc2 qo1p qo1n d_2 vcc vdd 0 cml2cmos
xc3 qe1p qe1n d_3 vcc vdd 0 cml2cmos
xc4 qo2p qo2n d_4 vcc vdd 0 cml2cmos
xc5 qe2p qe2n d_5 vcc vdd 0 cml2cmos
xc6 qo3p qo3n d_6 vcc vdd 0 cml2cmos
xc7 qe3p qe3n d_7 vcc vdd 0 cml2cmos
* ck1g25 from k2 inverted: it rises at k2's falling edges, half a period after the data change
xcck k2n k2p ck1g25 vcc vdd 0 cml2cmos
xwd0 d_0 0 cparasitic c=10f
xwd1 d_1 0 cparasitic c=10f
xwd2 d_2 0 cparasitic c=10f
xwd3 d_3 0 cparasitic c=10f
xwd4 d_4 0 cparasitic c=10f
xwd5 d_5 0 cparasitic c=10f
xwd6 d_6 0 cparasitic c=10f
xwd7 d_7 0 cparasitic c=10f
xwck ck1g25 0 cparasitic c=10f
xdm15 d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck1g25
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 vdd15 0 demux15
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

.save v(vdd) v(ck1g25) v(clk250) v(k2p) v(k2n) v(d_0) v(d_1) v(d_2) v(d_3) v(d_4) v(d_5) v(d_6) v(d_7)
+ v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5)
+ v(q_6) v(q_7) v(q_8) v(q_9) v(q_10) v(q_11) v(q_12) v(q_13) v(q_14) v(q_15) v(q_16) v(q_17) v(q_18)
+ v(q_19) v(q_20) v(q_21) v(q_22) v(q_23) v(q_24) v(q_25) v(q_26) v(q_27) v(q_28) v(q_29) v(q_30)
+ v(q_31) v(q_32) v(q_33) v(q_34) v(q_35) v(q_36) v(q_37) v(q_38) v(q_39)
.options reltol=1e-3
.control
tran 1p 19n 0 5p
meas tran vddv avg v(vdd) from=2n to=18n > /dev/null
let th = vddv / 2
compose bits values @BITS@
* the two words: all 40 q at the first two clk250 rising crossings after 10 ns
let got = vector(80)
let tw = 10e-9
let w = 0
while w < 2
  let tc = -1
  meas tran tc when v(clk250)=$&th rise=1 td=$&tw > /dev/null
  foreach qn 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let s = -1
    meas tran s find v(q_$qn) at=$&tc > /dev/null
    let gi = 40*w + $qn
    let got[gi] = s
  end
  let tw = tc + 1e-9
  let w = w + 1
end
* the word phase: q_i = x(base + i), x(base + 40 + i)
let best = 1000
let bestbase = -1
let base = 0
while base < 101
  let errs = 0
  let q = 0
  while q < 80
    let e = bits[base + q]
    let s = got[q]
    if (e > 0.5) & (s < th)
      let errs = errs + 1
    end
    if (e < 0.5) & (s > th)
      let errs = errs + 1
    end
    let q = q + 1
  end
  if errs < best
    let best = errs
    let bestbase = base
  end
  let base = base + 1
end
* set-up and hold at demux15's pins, and ck1g25 against k2
let k2d = v(k2p) - v(k2n)
let su = 1
let ho = 1
let sk = 0
let tk = 4e-9
let n = 0
while n < 12
  let tk0 = tk
  meas tran tk when v(ck1g25)=$&th rise=1 td=$&tk0 > /dev/null
  let ta = tk - 800e-12
  let tb = tk + 800e-12
  let tq = ta
  meas tran tq when k2d=0 fall=LAST from=$&ta to=$&tk > /dev/null
  let sk = sk + tk - tq
  foreach dn 0 1 2 3 4 5 6 7
    let mx = 0
    let mn = 0
    meas tran mx max v(d_$dn) from=$&ta to=$&tk > /dev/null
    meas tran mn min v(d_$dn) from=$&ta to=$&tk > /dev/null
    if (mx > th) & (mn < th)
      let x = ta
      meas tran x when v(d_$dn)=$&th cross=LAST from=$&ta to=$&tk > /dev/null
      if tk - x < su
        let su = tk - x
      end
    end
    meas tran mx max v(d_$dn) from=$&tk to=$&tb > /dev/null
    meas tran mn min v(d_$dn) from=$&tk to=$&tb > /dev/null
    if (mx > th) & (mn < th)
      let x = tb
      meas tran x when v(d_$dn)=$&th cross=1 from=$&tk to=$&tb > /dev/null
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
let chain_ck_after_k2_ps = sk / 12 * 1e12
print chain_errors chain_bits chain_base chain_setup_ps chain_hold_ps chain_ck_after_k2_ps
.endc
.end
