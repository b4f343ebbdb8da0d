* refsel bench: the two-lane slice's reference-loop selection with div40 as its load: each lane's clock
* through it when selected, what a deselected lane's clock puts on the output, and how much each lane's
* clock input changes between selected and deselected.
*
* Circuit: xa (the DUT) takes lane 0's ckq on ap/an and lane 1's on bp/bn, each a bench sine at level C
* (common mode vcc - 1.05 V, 0.15 V peak a side, 0.6 Vppd) through 30 ohm a side (about a follower's
* output impedance, as the ckhalf and div2 benches), 5 GHz; a lane whose clock is held is the same
* source at DC, one side 0.15 V up and the other down (a clock stopped in one state). yp/yn carry
* div40 (dividing, rst low from 0.3 ns) and 15 fF of the slice's route a side. xa has its own vcc
* source (vsa); sel is a bench source (0 or vdd).
*
* Four runs of 6 ns (steps of at most 2 ps), figures from 3 ns on:
*   run 1  sel = 0, lane 0 running, lane 1 held: swing_a_v, dly_a_ps, cm_a_v, i_a_sel (ap's current)
*   run 2  sel = 0, lane 0 held, lane 1 running: feed_b (yp - yn peak to peak), i_b_desel
*   run 3  sel = 1, lane 1 running, lane 0 held: swing_b_v, dly_b_ps, cm_b_v, i_b_sel
*   run 4  sel = 1, lane 1 held, lane 0 running: feed_a, i_a_desel
* Figures:
*   refsel_swing_a_v, refsel_swing_b_v  yp's single-ended peak to peak with that lane selected
*   refsel_cm_v                         yp's mean, run 1 (level C)
*   refsel_dly_a_ps, refsel_dly_b_ps    from a rising crossing of the lane's input (ap - an or
*                                       bp - bn) to the next rising crossing of yp - yn
*   refsel_feed_a_db, refsel_feed_b_db  20 log10 (feed / swing) for lane 0 deselected (run 4's yp - yn
*                                       peak to peak over run 1's, lane 0 selected) and lane 1 (run 2's
*                                       over run 3's)
*   refsel_feed_db                      the worse of the two
*   refsel_load_a, refsel_load_b        the input current's peak to peak (through its 30 ohm) with
*                                       the lane deselected over that with it selected: how much the
*                                       lane's clkbuf sees the selection (1 = no change)
*   refsel_i_ma, refsel_power_mw        xa's vcc current and power, run 1
*   refsel_vce_max_v, refsel_vbc_max_v  the largest Vce and Vbc over the window of every npn in the
*                                       signal path, either pair selected or not, over all four runs
*                                       (the kit's 1.6 V and the project's +0.4 V)
.include header.spice
.include cells.spice
.include circuits/div2.spice
.include circuits/div40.spice

.param aa=0.15 ad=0 ba=0 bd=0.15 sv=0
vsa vcca 0 {vcc}
vsl vcc 0 {vcc}
vsd vdd 0 {vdd}
vsel sel 0 {sv}
vrst rst 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)

vckcm ckcm 0 {vcc-1.05}
vap aps ckcm SIN({ad} {aa} 5e9)
van ans ckcm SIN({-ad} {-aa} 5e9)
vbp bps ckcm SIN({bd} {ba} 5e9)
vbn bns ckcm SIN({-bd} {-ba} 5e9)
rap aps ap 30
ran ans an 30
rbp bps bp 30
rbn bns bn 30

xa ap an bp bn sel yp yn vcca vdd 0 refsel
xdiv yp yn rst fdiv vdd vcc 0 div40
xcwp yp 0 cparasitic c=15f
xcwn yn 0 cparasitic c=15f

.save v(ap) v(an) v(bp) v(bn) v(aps) v(bps) v(yp) v(yn) i(vsa) v(vcca) v(vdd)
+ v(xa.sn) v(xa.sp) v(xa.ka1) v(xa.ka2) v(xa.kb1) v(xa.kb2) v(xa.ea) v(xa.eb) v(xa.vga) v(xa.vgb)
+ v(xa.nba) v(xa.nbb) v(xa.nbo) v(xa.es1)
.control
* figures cross the runs as variables (set): each run's vectors stay in its own plot
set vddv = 0
foreach run 1 2 3 4
  if $run eq 1
    alterparam aa = 0.15
    alterparam ad = 0
    alterparam ba = 0
    alterparam bd = 0.15
    alterparam sv = 0
  end
  if $run eq 2
    alterparam aa = 0
    alterparam ad = 0.15
    alterparam ba = 0.15
    alterparam bd = 0
    alterparam sv = 0
  end
  if $run eq 3
    alterparam aa = 0
    alterparam ad = 0.15
    alterparam ba = 0.15
    alterparam bd = 0
    alterparam sv = $vddv
  end
  if $run eq 4
    alterparam aa = 0.15
    alterparam ad = 0
    alterparam ba = 0
    alterparam bd = 0.15
    alterparam sv = $vddv
  end
  reset
  tran 1p 6n 0 2p
  meas tran vddm avg v(vdd) from=0 to=1n > /dev/null
  set vddv = "$&vddm"
  let vy = v(yp) - v(yn)
  let va = v(ap) - v(an)
  let vb = v(bp) - v(bn)
  let ia = (v(aps) - v(ap)) / 30
  let ib = (v(bps) - v(bp)) / 30
  meas tran ymax max vy from=3n to=6n > /dev/null
  meas tran ymin min vy from=3n to=6n > /dev/null
  let ypp = ymax - ymin
  meas tran iamax max ia from=3n to=6n > /dev/null
  meas tran iamin min ia from=3n to=6n > /dev/null
  meas tran ibmax max ib from=3n to=6n > /dev/null
  meas tran ibmin min ib from=3n to=6n > /dev/null
  let iapp = iamax - iamin
  let ibpp = ibmax - ibmin
  if $run eq 1
    set ysel_a = "$&ypp"
    set ia_sel = "$&iapp"
    meas tran smax max v(yp) from=3n to=6n > /dev/null
    meas tran smin min v(yp) from=3n to=6n > /dev/null
    meas tran cm avg v(yp) from=3n to=6n > /dev/null
    meas tran isup avg i(vsa) from=3n to=6n > /dev/null
    let swing = smax - smin
    let ima = -isup * 1e3
    let pmw = ima * v(vcca)[0]
    set swing_a = "$&swing"
    set cm_a = "$&cm"
    set i_ma = "$&ima"
    set p_mw = "$&pmw"
    let t1 = -1
    meas tran t1 when vy=0 rise=1 td=3n > /dev/null
    let tw = t1 - 200p
    let tc = -1
    meas tran tc when va=0 rise=1 td=$&tw > /dev/null
    let dly = (t1 - tc) * 1e12
    set dly_a = "$&dly"
  end
  if $run eq 2
    set feed_b = "$&ypp"
    set ib_desel = "$&ibpp"
  end
  if $run eq 3
    set ysel_b = "$&ypp"
    set ib_sel = "$&ibpp"
    meas tran smax max v(yp) from=3n to=6n > /dev/null
    meas tran smin min v(yp) from=3n to=6n > /dev/null
    let swing = smax - smin
    set swing_b = "$&swing"
    let t1 = -1
    meas tran t1 when vy=0 rise=1 td=3n > /dev/null
    let tw = t1 - 200p
    let tc = -1
    meas tran tc when vb=0 rise=1 td=$&tw > /dev/null
    let dly = (t1 - tc) * 1e12
    set dly_b = "$&dly"
  end
  if $run eq 4
    set feed_a = "$&ypp"
    set ia_desel = "$&iapp"
  end
  * device limits: pairs, pass and dump cascodes, tails, followers, sinks (one side of each: the other
  * side is the same circuit on the other half of the clock)
  let vce1 = v(xa.ka1) - v(xa.ea)
  let vce2 = v(xa.kb1) - v(xa.eb)
  let vce3 = v(xa.sn) - v(xa.ka1)
  let vce4 = v(xa.sn) - v(xa.kb1)
  let vce5 = v(vcca) - v(xa.ka1)
  let vce6 = v(vcca) - v(xa.kb1)
  let vce7 = v(xa.ea)
  let vce8 = v(xa.eb)
  let vce9 = v(vcca) - v(yp)
  let vce10 = v(yp) - v(xa.es1)
  let vbc1 = v(ap) - v(xa.ka1)
  let vbc2 = v(bp) - v(xa.kb1)
  let vbc3 = v(xa.vga) - v(xa.sn)
  let vbc4 = v(xa.vgb) - v(xa.sn)
  let vbc5 = v(xa.vgb) - v(vcca)
  let vbc6 = v(xa.vga) - v(vcca)
  let vbc7 = v(xa.nba) - v(xa.ea)
  let vbc8 = v(xa.nbb) - v(xa.eb)
  let vbc9 = v(xa.sp) - v(vcca)
  let vbc10 = v(xa.nbo) - v(yp)
  let vcemax = 0
  let vbcmax = -10
  foreach k 1 2 3 4 5 6 7 8 9 10
    meas tran mx max vce$k from=3n to=6n > /dev/null
    if mx > vcemax
      let vcemax = mx
    end
    meas tran mb max vbc$k from=3n to=6n > /dev/null
    if mb > vbcmax
      let vbcmax = mb
    end
  end
  set vce_$run = "$&vcemax"
  set vbc_$run = "$&vbcmax"
end
let vces = vector(4)
let vbcs = vector(4)
let vces[0] = $vce_1
let vces[1] = $vce_2
let vces[2] = $vce_3
let vces[3] = $vce_4
let vbcs[0] = $vbc_1
let vbcs[1] = $vbc_2
let vbcs[2] = $vbc_3
let vbcs[3] = $vbc_4
let vcemax = vecmax(vces)
let vbcmax = vecmax(vbcs)
let fa = 20 * log10($feed_a / $ysel_a)
let fb = 20 * log10($feed_b / $ysel_b)
let feed_db = fa
if fb > fa
  let feed_db = fb
end
let load_a = $ia_desel / $ia_sel
let load_b = $ib_desel / $ib_sel
echo "refsel_swing_a_v = $swing_a"
echo "refsel_swing_b_v = $swing_b"
echo "refsel_cm_v = $cm_a"
echo "refsel_dly_a_ps = $dly_a"
echo "refsel_dly_b_ps = $dly_b"
echo "refsel_feed_a_db = $&fa"
echo "refsel_feed_b_db = $&fb"
echo "refsel_feed_db = $&feed_db"
echo "refsel_load_a = $&load_a"
echo "refsel_load_b = $&load_b"
echo "refsel_i_ma = $i_ma"
echo "refsel_power_mw = $p_mw"
echo "refsel_vce_max_v = $&vcemax"
echo "refsel_vbc_max_v = $&vbcmax"
.endc
.end
