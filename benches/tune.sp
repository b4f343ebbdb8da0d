* tune bench: the fine and coarse V-to-I paths and the coarse low-pass
*
* One tune X1 (transistors, schematic). vref from a bench source at vdd/2; a bench source Vd
* holds vctl at vref + dv. The outputs go into bench sources at 0.42 V, the VCO's pin
* voltage at tt (its NMOS diodes), whose currents are the readings (> 0: sourced by tune).
* The fine and coarse currents fall as vctl rises: the VCO takes them into its latch tails,
* where more current means a lower frequency, so the frequency rises with vctl.
* DC (vlp follows vctl, no current flows in the low-pass resistor):
*   tune_ifine_ua, tune_icoarse_ua   the currents at vctl = vref
*   tune_gfine_ua_v, tune_gcoarse_ua_v   d(current)/d(vctl) at vref, from vref -+ 50 mV
*   tune_m                           their ratio, the coarse gain factor M
*   tune_gfine_lo_pct, tune_gfine_hi_pct   the fine slope over vref - 0.3 .. - 0.2 V and
*                                    vref + 0.2 .. + 0.3 V, in % of the slope at vref
*   tune_gcoarse_lo_pct, tune_gcoarse_hi_pct   the same for the coarse path
*   tune_ivdd_ua                     vdd current at vctl = vref (outputs included)
* AC (vctl to vlp, small signal about vref):
*   tune_lp_khz                      the low-pass corner, where |vlp / vctl| is 3 dB down
*   tune_zero_khz                    (M + 1) x the corner, the loop's extra zero
*   tune_cin_ff                      vctl's input capacitance at 8 MHz, fine gate and low-pass
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vd vctl vref dc 0 ac 1
Vf ifine 0 dc 0.42
Vc icoarse 0 dc 0.42
X1 vctl vref ifine icoarse vdd 0 tune

.control
set noaskquit
op
let ivdd = -i(vdd)
dc vd -0.3 0.3 0.05
* points: 0 = -0.3 V ... 6 = 0 ... 12 = +0.3 V
let fi = i(vf)
let ci = i(vc)
let gf = (fi[7] - fi[5]) / 0.1
let gc = (ci[7] - ci[5]) / 0.1
let gflo = 100 * ((fi[2] - fi[0]) / 0.1) / gf
let gfhi = 100 * ((fi[12] - fi[10]) / 0.1) / gf
let gclo = 100 * ((ci[2] - ci[0]) / 0.1) / gc
let gchi = 100 * ((ci[12] - ci[10]) / 0.1) / gc
let ifv = fi[6] * 1e6
let icv = ci[6] * 1e6
let gfu = gf * 1e6
let gcu = gc * 1e6
let mm = gc / gf
echo "tune_ifine_ua = $&ifv"
echo "tune_icoarse_ua = $&icv"
echo "tune_gfine_ua_v = $&gfu"
echo "tune_gcoarse_ua_v = $&gcu"
echo "tune_m = $&mm"
echo "tune_gfine_lo_pct = $&gflo"
echo "tune_gfine_hi_pct = $&gfhi"
echo "tune_gcoarse_lo_pct = $&gclo"
echo "tune_gcoarse_hi_pct = $&gchi"
let iv = op1.ivdd * 1e6
echo "tune_ivdd_ua = $&iv"
ac dec 50 1k 100meg
let h = db(v(x1.vlp)) - db(v(vctl))
* the first point 3 dB down, interpolated in log frequency (a while loop, so that no
* measure line prints a figure of its own)
let k = 1
while h[k] > -3.0103
  let k = k + 1
end
let fa = frequency[k - 1]
let fb = frequency[k]
let ha = h[k - 1]
let hb = h[k]
let fc = real(exp(ln(fa) + (ln(fb) - ln(fa)) * (-3.0103 - ha) / (hb - ha)))
let fck = fc / 1e3
let zk = fck * (1 + dc1.mm)
echo "tune_lp_khz = $&fck"
echo "tune_zero_khz = $&zk"
ac lin 1 8meg 8meg
let cin = abs(imag(i(vd))) / (2 * 3.14159265 * 8e6) * 1e15
echo "tune_cin_ff = $&cin"
.endc
.end
