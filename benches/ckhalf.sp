* ckhalf bench: the half-speed clock path in both modes with the lane's loads: output frequency,
* delay from the 5 GHz clock, I/Q quadrature error, single-ended swing and supply current.
*
* Circuit: xa (the DUT, the lane's xhalf) takes cki and ckq as two bench sines at level C (common
* mode vcc - 1.05 V, 0.15 V peak a side, 0.6 Vppd, through 30 ohm a side, about a follower's
* output impedance, as the div2 bench), 5 GHz, ckq a quarter period behind cki (as the VCO's Q).
* oi carries the lane's load of the detector's I clock: hogge_pd's five clock pairs as cml_latch
* dummies with static data (each way round as in hogge_pd), a div2 (the lane's xd25, dividing)
* and 15 fF of wire a side plus the 10 fF the lane puts between ckhalf and its loads; oq carries
* hogge_pd's Q dummy (hogge_pd_ckdummy) and the same wire. xa has its own supply source (vsa).
* rst = vdd through the operating point, falling at 0.3 ns (the lane's rstdiv).
*
* Each mode is one run of 8 ns with steps of at most 2 ps; the figures are read from 4 ns on:
*   f_full_ghz, f_half_ghz     oi's frequency (oi_p - oi_n, four periods from its rising crossings)
*   dly_full_ps                from a rising crossing of cki_p - cki_n to the next rising crossing
*                              of oi (half = 0: the selections' delay)
*   dly_half_ps                from a rising crossing of cki to the next crossing of oi, either
*                              way (half = 1: divider and selection; oi changes after cki rises)
*   quad_full_ps, quad_half_ps oq's rising crossing minus oi's rising crossing before it, minus a
*                              quarter of oi's period (0 = quadrature; + = Q late)
*   swing_full_v, swing_half_v oi_p's single-ended peak-to-peak
*   cm_full_v, cm_half_v       oi_p's mean
*   i_full_ma, i_half_ma       xa's vcc current
*   tr_full_ps, tf_full_ps     oi's (oi_p - oi_n) 20-80 % rise and fall times at full rate, each the mean
*                              of four edges from 4 ns, 20 and 80 % of oi's own peak-to-peak there
*   tq_full_ps                 the same of oq, rise and fall together
*   swing_q_full_v, cm_q_full_v  oq_p's single-ended peak-to-peak and mean at full rate
*   (edge times at full rate only: the half-rate outputs are read for frequency, delay, swing and
*   quadrature)
*   vce_max_MODE_v             the largest Vce over the window of the I selection's cascodes, pairs
*                              and tails and of the output followers (the kit's limit 1.6 V)
*   vbc_max_MODE_v             the largest Vbc of the same devices, either pair (selected or not)
*                              (the project's limit +0.4 V)
.include header.spice
.include cells.spice
.include circuits/div2.spice
.include circuits/hogge_pd.spice
.include circuits/ckhalf.spice

vsa vcca 0 {vcc}
vsl vcc 0 {vcc}
vsd vdd 0 {vdd}
vhalf half 0 0
vrst rst 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)

* clock sources, level C, Q a quarter period behind I
vckcm ckcm 0 {vcc-1.05}
vcip cips ckcm SIN(0 0.15 5e9 0 0 45)
vcin cins ckcm SIN(0 -0.15 5e9 0 0 45)
vcqp cqps ckcm SIN(0 0.15 5e9 0 0 -45)
vcqn cqns ckcm SIN(0 -0.15 5e9 0 0 -45)
rcip cips cki_p 30
rcin cins cki_n 30
rcqp cqps ckq_p 30
rcqn cqns ckq_n 30

xa cki_p cki_n ckq_p ckq_n half rst oi_p oi_n oq_p oq_n vcca 0 ckhalf

* oi's load: hogge_pd's five clock pairs, xd25, wire
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xh1 dp dn oi_p oi_n h1p h1n vcc 0 cml_latch
xh2 dp dn oi_n oi_p h2p h2n vcc 0 cml_latch
xh3 dp dn oi_n oi_p h3p h3n vcc 0 cml_latch
xh4 dp dn oi_p oi_n h4p h4n vcc 0 cml_latch
xh5 dp dn oi_n oi_p h5p h5n vcc 0 cml_latch
xd25 oi_p oi_n vdd rst c25p c25n vcc 0 div2
xcwip oi_p 0 cparasitic c=25f
xcwin oi_n 0 cparasitic c=25f
* oq's load: hogge_pd's Q dummy and wire
xckd oq_p oq_n 0 hogge_pd_ckdummy
xcwqp oq_p 0 cparasitic c=25f
xcwqn oq_n 0 cparasitic c=25f

.save v(vdd) v(cki_p) v(cki_n) v(oi_p) v(oi_n) v(oq_p) v(oq_n) i(vsa) v(vcca)
+ v(xa.si_p) v(xa.si_n) v(xa.xi1) v(xa.xi2) v(xa.eai) v(xa.ebi) v(xa.vcas) v(xa.nba) v(xa.nbb)
+ v(xa.dvi_p) v(xa.dvi_n)
.control
foreach hm 0 1
  if $hm eq 1
    alter vhalf dc = $&vddv
  end
  tran 1p 8n 0 2p
  let vin = v(cki_p) - v(cki_n)
  let voi = v(oi_p) - v(oi_n)
  let voq = v(oq_p) - v(oq_n)
  let t1 = -1
  let t5 = -1
  meas tran t1 when voi=0 rise=1 td=4n > /dev/null
  meas tran t5 when voi=0 rise=5 td=4n > /dev/null
  let per = (t5 - t1) / 4
  let f_ghz = 1e-9 / per
  * delay: the first rising crossing of cki after t1 - 200 ps comes before t1
  let tc = -1
  let tw = t1 - 200p
  meas tran tc when vin=0 rise=1 td=$&tw > /dev/null
  let dly_ps = (t1 - tc) * 1e12
  if $hm eq 1
    * oi crosses after each other rising edge of cki: take its falling crossing too, the smaller
    let tf = -1
    meas tran tf when voi=0 fall=1 td=$&t1 > /dev/null
    let tw2 = tf - 200p
    let tc2 = -1
    meas tran tc2 when vin=0 rise=1 td=$&tw2 > /dev/null
    let dly_ps = ((t1 - tc) + (tf - tc2)) / 2 * 1e12
  end
  let tq = -1
  meas tran tq when voq=0 rise=1 td=$&t1 > /dev/null
  let quad_ps = (tq - t1 - per / 4) * 1e12
  meas tran smax max v(oi_p) from=4n to=8n > /dev/null
  meas tran smin min v(oi_p) from=4n to=8n > /dev/null
  meas tran cm avg v(oi_p) from=4n to=8n > /dev/null
  meas tran isup avg i(vsa) from=4n to=8n > /dev/null
  meas tran vddv avg v(vdd) from=0 to=1n > /dev/null
  let swing = smax - smin
  * device limits of the I selection (the Q one is the same circuit)
  let vce1 = v(xa.si_n) - v(xa.xi1)
  let vce2 = v(xa.si_p) - v(xa.xi2)
  let vce3 = v(xa.xi1) - v(xa.eai)
  let vce4 = v(xa.xi2) - v(xa.eai)
  let vce5 = v(xa.xi1) - v(xa.ebi)
  let vce6 = v(xa.xi2) - v(xa.ebi)
  let vce7 = v(xa.eai)
  let vce8 = v(xa.ebi)
  let vce9 = v(vcca) - v(oi_p)
  let vbc1 = v(xa.vcas) - v(xa.si_n)
  let vbc2 = v(xa.vcas) - v(xa.si_p)
  let vbc3 = v(cki_p) - v(xa.xi1)
  let vbc4 = v(cki_n) - v(xa.xi2)
  let vbc5 = v(xa.dvi_p) - v(xa.xi1)
  let vbc6 = v(xa.dvi_n) - v(xa.xi2)
  let vbc7 = v(xa.nba) - v(xa.eai)
  let vbc8 = v(xa.nbb) - v(xa.ebi)
  let vbc9 = v(xa.si_p) - v(vcca)
  let vcemax = 0
  let vbcmax = -10
  foreach k 1 2 3 4 5 6 7 8 9
    meas tran mx max vce$k from=4n to=8n > /dev/null
    if mx > vcemax
      let vcemax = mx
    end
    meas tran mb max vbc$k from=4n to=8n > /dev/null
    if mb > vbcmax
      let vbcmax = mb
    end
  end
  let ima = -isup * 1e3
  meas tran qmax max v(oq_p) from=4n to=8n > /dev/null
  meas tran qmin min v(oq_p) from=4n to=8n > /dev/null
  meas tran cmq avg v(oq_p) from=4n to=8n > /dev/null
  let swingq = qmax - qmin
  * begin edges: 20-80 % edge times of voi and voq over 4 to 8 ns (tests/test_ckhalf_edges.py runs this
  * block on known edges); 20 and 80 % of each one's own peak-to-peak, the mean of its first four rising
  * (then falling) edges from 4 ns
  foreach s 1 2
    if $s eq 1
      let vx = voi
    else
      let vx = voq
    end
    meas tran emax max vx from=4n to=8n > /dev/null
    meas tran emin min vx from=4n to=8n > /dev/null
    let e20 = emin + 0.2 * (emax - emin)
    let e80 = emin + 0.8 * (emax - emin)
    let rsum = 0
    let fsum = 0
    foreach k 1 2 3 4
      meas tran ra when vx=$&e20 rise=$k td=4n > /dev/null
      meas tran rb when vx=$&e80 rise=1 td=$&ra > /dev/null
      meas tran fa when vx=$&e80 fall=$k td=4n > /dev/null
      meas tran fb when vx=$&e20 fall=1 td=$&fa > /dev/null
      let rsum = rsum + rb - ra
      let fsum = fsum + fb - fa
    end
    if $s eq 1
      let tr_i = rsum / 4 * 1e12
      let tf_i = fsum / 4 * 1e12
    else
      let t_q = (rsum + fsum) / 8 * 1e12
    end
  end
  * end edges
  if $hm eq 0
    echo "f_full_ghz = $&f_ghz"
    echo "dly_full_ps = $&dly_ps"
    echo "quad_full_ps = $&quad_ps"
    echo "swing_full_v = $&swing"
    echo "cm_full_v = $&cm"
    echo "i_full_ma = $&ima"
    echo "tr_full_ps = $&tr_i"
    echo "tf_full_ps = $&tf_i"
    echo "tq_full_ps = $&t_q"
    echo "swing_q_full_v = $&swingq"
    echo "cm_q_full_v = $&cmq"
    echo "vce_max_full_v = $&vcemax"
    echo "vbc_max_full_v = $&vbcmax"
  end
  if $hm eq 1
    echo "f_half_ghz = $&f_ghz"
    echo "dly_half_ps = $&dly_ps"
    echo "quad_half_ps = $&quad_ps"
    echo "swing_half_v = $&swing"
    echo "cm_half_v = $&cm"
    echo "i_half_ma = $&ima"
    echo "vce_max_half_v = $&vcemax"
    echo "vbc_max_half_v = $&vbcmax"
  end
end
.endc
.end
