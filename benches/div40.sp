* div40 bench: divide-by-40 from a 5 GHz level-C clock to the CMOS 125 MHz fdiv.
*
* Source: a bench sine at level C (common mode vcc - 1.05 V, 0.15 V peak a side, 0.6 Vppd),
* through 30 ohm a side (about a follower's output impedance), as clkbuf's ckq gives it.
* Load on fdiv: 10 fF (a PFD input) and 50 um of wire (5 fF, cparasitic). The DUT's vcc and vdd
* have their own sources. Reset: rst = vdd through the operating point and to 1.0 ns, falling to 0 by
* 1.05 ns (a CMOS edge); the clock runs from t = 0. Run: 48.1 ns, steps of at most 4 ps; the counting
* window is 18..48 ns (three or four fdiv periods). The window starts 17 ns after the release because
* the converter needs that long to settle (rst_settle_ns below): while rst = 1 xd2's output sits static
* at op - on = +0.3 V (div2's reset state); when it starts toggling, its mean steps down by half its
* swing, and the converter's coupling capacitor carries that step onto the self-biased inverter gate,
* whose bias recovers with a time constant near 10 ns; until then ck1 misses or shortens pulses.
*
* Figures:
*   fdiv_mhz         fdiv's frequency from its first and last rising edge (mid-rail) in the window
*   cycles_min, cycles_max  input rising zero crossings between successive rising edges of fdiv
*                    (40 = dividing by 40), least and most over the window's fdiv periods
*   periods          fdiv periods counted
*   duty_pct         fdiv high time over its period, mean, in percent
*   fdiv_high_v, fdiv_low_v  fdiv's largest and least value in the window (rail to rail)
*   ck1_ok           1 if the converter's output swings past 10 % and 90 % of vdd
*   i_vcc_ma, p_vcc_mw, i_vdd_ma, p_vdd_mw  the DUT's supply currents and powers, 18..48 ns
*   rst_hold_min_v   least of xd1's and xd2's op - on (xd.a1p - xd.a1n, xd.a2p - xd.a2n) over
*                    0.2 .. 1.0 ns, rst = 1: above 0 = both held in div2's reset state
*   rst_release_ns   from rst's falling vdd/2 crossing to fdiv's first rising vdd/2 crossing
*   rst_settle_ns    from rst's falling crossing to the fdiv rising edge from which every fdiv
*                    period to the end of the run holds 40 input cycles (rst_release_ns if all do)
*   rst_bad_periods  fdiv periods after the release that do not hold 40 input cycles
.include header.spice
.include cells.spice
.include circuits/div2.spice
.include circuits/div40.spice

vsc vcc 0 {vcc}
vsd vdd 0 {vdd}

vckcm ckcm 0 {vcc-1.05}
vckp ckps ckcm SIN(0 0.15 5e9)
vckn ckns ckcm SIN(0 -0.15 5e9)
rsp ckps ckp 30
rsn ckns ckn 30

vrst rst 0 PWL(0 {vdd} 1.0n {vdd} 1.05n 0)
xd ckp ckn rst fdiv vdd vcc 0 div40
cl fdiv 0 10f
xcwf fdiv 0 cparasitic c=5f

.options reltol=1e-3
.save v(ckp) v(ckn) v(fdiv) v(vdd) v(vcc) i(vsc) i(vsd) v(xd.ck1) v(rst) v(xd.a1p) v(xd.a1n) v(xd.a2p) v(xd.a2n)
.control
tran 4p 48.102n 0 4p
let vin = v(ckp) - v(ckn)
meas tran vddv avg v(vdd) from=18n to=48n > /dev/null
meas tran vccv avg v(vcc) from=18n to=48n > /dev/null
let half = vddv / 2
* rising edges of fdiv in the window
let fd = v(fdiv) - half
let m = time gt 18n
let n = length(m)
let sf = fd gt 0
let si = vin gt 0
let nrise = mean(((sf[1,n-1] - sf[0,n-2]) gt 0.5) * m[1,n-1]) * (n-1)
let periods = nrise - 1
let fdiv_mhz = 0
let cycles_min = 0
let cycles_max = 0
let duty_pct = 0
if periods ge 1
  let ta = -1
  let tb = -1
  meas tran ta when fd=0 td=18n rise=1 > /dev/null
  meas tran tb when fd=0 td=18n rise=$&nrise > /dev/null
  let fdiv_mhz = periods / (tb - ta) / 1e6
  * input cycles between successive rising edges of fdiv
  let cycles_min = 1e9
  let cycles_max = 0
  let dsum = 0
  let k = 1
  while k le periods
    let k2 = k + 1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when fd=0 td=18n rise=$&k > /dev/null
    meas tran t2 when fd=0 td=18n rise=$&k2 > /dev/null
    meas tran t3 when fd=0 td=$&t1 fall=1 > /dev/null
    let w = (time gt t1) * (time le t2)
    let cyc = mean(((si[1,n-1] - si[0,n-2]) gt 0.5) * w[1,n-1]) * (n-1)
    if cyc < cycles_min
      let cycles_min = cyc
    end
    if cyc > cycles_max
      let cycles_max = cyc
    end
    let dsum = dsum + (t3 - t1) / (t2 - t1)
    let k = k + 1
  end
  let duty_pct = dsum / periods * 100
end
meas tran fdiv_high_v max v(fdiv) from=18n to=48n > /dev/null
meas tran fdiv_low_v min v(fdiv) from=18n to=48n > /dev/null
meas tran c1x max v(xd.ck1) from=18n to=48n > /dev/null
meas tran c1n min v(xd.ck1) from=18n to=48n > /dev/null
let ck1_ok = (c1x gt 0.9 * vddv) and (c1n lt 0.1 * vddv)
meas tran icc avg i(vsc) from=18n to=48n > /dev/null
meas tran idd avg i(vsd) from=18n to=48n > /dev/null
let i_vcc_ma = -icc * 1e3
let p_vcc_mw = -icc * vccv * 1e3
let i_vdd_ma = -idd * 1e3
let p_vdd_mw = -idd * vddv * 1e3
* reset state, release and settling
let a1 = v(xd.a1p) - v(xd.a1n)
let a2 = v(xd.a2p) - v(xd.a2n)
meas tran h1 min a1 from=0.2n to=1.0n > /dev/null
meas tran h2 min a2 from=0.2n to=1.0n > /dev/null
let rst_hold_min_v = h1
if h2 < h1
  let rst_hold_min_v = h2
end
let trel = -1
meas tran trel when v(rst)=$&half fall=1 > /dev/null
let ar = time gt trel
let nfr = mean(((sf[1,n-1] - sf[0,n-2]) gt 0.5) * ar[1,n-1]) * (n-1)
let rst_release_ns = 0
let rst_settle_ns = 0
let rst_bad_periods = 0
if nfr > 0
  let tf1 = -1
  meas tran tf1 when fd=0 td=$&trel rise=1 > /dev/null
  let rst_release_ns = (tf1 - trel) / 1e-9
  let rst_settle_ns = rst_release_ns
  let k = 1
  while k lt nfr
    let k2 = k + 1
    let t1 = -1
    let t2 = -1
    meas tran t1 when fd=0 td=$&trel rise=$&k > /dev/null
    meas tran t2 when fd=0 td=$&trel rise=$&k2 > /dev/null
    let w = (time gt t1) * (time le t2)
    let cyc = mean(((si[1,n-1] - si[0,n-2]) gt 0.5) * w[1,n-1]) * (n-1)
    if cyc <> 40
      let rst_bad_periods = rst_bad_periods + 1
      let rst_settle_ns = (t2 - trel) / 1e-9
    end
    let k = k + 1
  end
end
echo "fdiv_mhz = $&fdiv_mhz"
echo "cycles_min = $&cycles_min"
echo "cycles_max = $&cycles_max"
echo "periods = $&periods"
echo "duty_pct = $&duty_pct"
echo "fdiv_high_v = $&fdiv_high_v"
echo "fdiv_low_v = $&fdiv_low_v"
echo "ck1_ok = $&ck1_ok"
echo "i_vcc_ma = $&i_vcc_ma"
echo "p_vcc_mw = $&p_vcc_mw"
echo "i_vdd_ma = $&i_vdd_ma"
echo "p_vdd_mw = $&p_vdd_mw"
echo "rst_hold_min_v = $&rst_hold_min_v"
echo "rst_release_ns = $&rst_release_ns"
echo "rst_settle_ns = $&rst_settle_ns"
echo "rst_bad_periods = $&rst_bad_periods"
.endc
.end
