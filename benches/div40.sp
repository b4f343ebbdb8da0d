* div40 bench: divide-by-40 from a 5 GHz level-C clock to the CMOS 125 MHz fdiv.
*
* Source: a bench sine at level C (common mode vcc - 1.05 V, 0.15 V peak a side, 0.6 Vppd),
* through 30 ohm a side (about a follower's output impedance), as clkbuf's ckq gives it.
* Load on fdiv: 10 fF (a PFD input) and 50 um of wire (5 fF, cparasitic). The DUT's vcc and vdd
* have their own sources. Run: 36 ns, steps of at most 4 ps; the counting window is 6..36 ns (three or four fdiv periods).
*
* Figures:
*   fdiv_mhz         fdiv's frequency from its first and last rising edge (mid-rail) in the window
*   cycles_min, cycles_max  input rising zero crossings between successive rising edges of fdiv
*                    (40 = dividing by 40), least and most over the window's fdiv periods
*   periods          fdiv periods counted
*   duty_pct         fdiv high time over its period, mean, in percent
*   fdiv_high_v, fdiv_low_v  fdiv's largest and least value in the window (rail to rail)
*   ck1_ok           1 if the converter's output swings past 10 % and 90 % of vdd
*   i_vcc_ma, p_vcc_mw, i_vdd_ma, p_vdd_mw  the DUT's supply currents and powers, 6..36 ns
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

xd ckp ckn fdiv vdd vcc 0 div40
cl fdiv 0 10f
xcwf fdiv 0 cparasitic c=5f

.options reltol=1e-3
.save v(ckp) v(ckn) v(fdiv) v(vdd) v(vcc) i(vsc) i(vsd) v(xd.ck1)
.control
tran 4p 36n 0 4p
let vin = v(ckp) - v(ckn)
meas tran vddv avg v(vdd) from=6n to=36n > /dev/null
meas tran vccv avg v(vcc) from=6n to=36n > /dev/null
let half = vddv / 2
* rising edges of fdiv in the window
let fd = v(fdiv) - half
let m = time gt 6n
let n = length(m)
let sf = fd gt 0
let nrise = mean(((sf[1,n-1] - sf[0,n-2]) gt 0.5) * m[1,n-1]) * (n-1)
let periods = nrise - 1
let fdiv_mhz = 0
let cycles_min = 0
let cycles_max = 0
let duty_pct = 0
if periods ge 1
  let ta = -1
  let tb = -1
  meas tran ta when fd=0 td=6n rise=1 > /dev/null
  meas tran tb when fd=0 td=6n rise=$&nrise > /dev/null
  let fdiv_mhz = periods / (tb - ta) / 1e6
  * input cycles between successive rising edges of fdiv
  let si = vin gt 0
  let cycles_min = 1e9
  let cycles_max = 0
  let dsum = 0
  let k = 1
  while k le periods
    let k2 = k + 1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when fd=0 td=6n rise=$&k > /dev/null
    meas tran t2 when fd=0 td=6n rise=$&k2 > /dev/null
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
meas tran fdiv_high_v max v(fdiv) from=6n to=36n > /dev/null
meas tran fdiv_low_v min v(fdiv) from=6n to=36n > /dev/null
meas tran c1x max v(xd.ck1) from=6n to=36n > /dev/null
meas tran c1n min v(xd.ck1) from=6n to=36n > /dev/null
let ck1_ok = (c1x gt 0.9 * vddv) and (c1n lt 0.1 * vddv)
meas tran icc avg i(vsc) from=6n to=36n > /dev/null
meas tran idd avg i(vsd) from=6n to=36n > /dev/null
let i_vcc_ma = -icc * 1e3
let p_vcc_mw = -icc * vccv * 1e3
let i_vdd_ma = -idd * 1e3
let p_vdd_mw = -idd * vddv * 1e3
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
.endc
.end
