* tune bench: the fine and coarse V-to-I paths and the coarse low-pass behind the coarse V-to-I
*
* One tune X1 (transistors, schematic). vref from a bench source at vdd/2; a bench source Vd
* holds vctl at vref + dv. The outputs go into bench sources at the VCO's pin voltages at tt (its
* NMOS diode pins: 0.58 V at 40 uA on ifine, 0.54 V at 244 uA on icoarse), whose currents are the
* readings (> 0: sourced by tune). The fine and coarse currents fall as vctl rises: the VCO takes
* them into its latch tails, where more current means a lower frequency, so the frequency rises
* with vctl.
* DC (the coarse node vcg follows the coarse diode, no current flows in the low-pass resistor):
*   tune_ifine_ua, tune_icoarse_ua   the currents at vctl = vref
*   tune_icoarse_lo_ua, tune_icoarse_hi_ua   the coarse current at vctl = vref + 0.3 V and - 0.3 V
*                                    (its swing's ends)
*   tune_vcg_v                       the coarse node vcg at vctl = vref (the output mirror's gate)
*   tune_gfine_ua_v, tune_gcoarse_ua_v   d(current)/d(vctl) at vref, from vref -+ 50 mV
*   tune_m                           their ratio, tune's own coarse over fine current gain
*   tune_gfine_lo_pct, tune_gfine_hi_pct   the fine slope over vref - 0.3 .. - 0.2 V and
*                                    vref + 0.2 .. + 0.3 V, in % of the slope at vref
*   tune_gcoarse_lo_pct, tune_gcoarse_hi_pct   the same for the coarse path
*   tune_ivdd_ua                     vdd current at vctl = vref (outputs included)
* AC (small signal about vref, from vctl):
*   tune_lp_khz                      the coarse low-pass corner, where |i(icoarse) / vctl| is 3 dB
*                                    under its low-frequency value
*   tune_zero_khz                    (tune_m + 1) x the corner (the loop's extra zero with tune's own
*                                    ratio; the model's M is the VCO's coarse over fine Kvco)
*   tune_fine_ph_deg                 the fine current's phase against its low-frequency value at
*                                    30 MHz (the fine path carries the loop's signal)
*   tune_cin_ff                      vctl's input capacitance at 8 MHz (both cores' input gates)
*   tune_bias_khz                    the reference filter's corner: a bench AC current into the
*                                    reference node nb, where |v(nbf) / v(nb)| is 3 dB down (rb and
*                                    the sinks' gates)
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vd vctl vref dc 0 ac 1
Vf ifine 0 dc 0.58
Vc icoarse 0 dc 0.54
X1 vctl vref ifine icoarse vdd 0 tune
* bench probe: an AC current into the reference node (0 except in the bias filter's AC run)
Ibt 0 x1.nb dc 0 ac 0

.control
set noaskquit
op
let ivdd = -i(vdd)
let vcg = v(x1.vcg)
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
let iclo = ci[12] * 1e6
let ichi = ci[0] * 1e6
let gfu = gf * 1e6
let gcu = gc * 1e6
let mm = gc / gf
echo "tune_ifine_ua = $&ifv"
echo "tune_icoarse_ua = $&icv"
echo "tune_icoarse_lo_ua = $&iclo"
echo "tune_icoarse_hi_ua = $&ichi"
let vcgv = op1.vcg
echo "tune_vcg_v = $&vcgv"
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
let h = db(abs(i(vc))) - db(abs(i(vc)[0]))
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
ac lin 3 1k 30meg
let hf = i(vf) / i(vf)[0]
let phf = 180 / 3.14159265 * cph(hf[2])
echo "tune_fine_ph_deg = $&phf"
ac lin 1 8meg 8meg
let cin = abs(imag(i(vd))) / (2 * 3.14159265 * 8e6) * 1e15
echo "tune_cin_ff = $&cin"
alter vd ac = 0
alter ibt ac = 1
ac dec 50 100 10meg
let hb = db(abs(v(x1.nbf))) - db(abs(v(x1.nb)))
let k = 1
while hb[k] > -3.0103
  let k = k + 1
end
let fa = frequency[k - 1]
let fb = frequency[k]
let ha = hb[k - 1]
let hc = hb[k]
let fbias = real(exp(ln(fa) + (ln(fb) - ln(fa)) * (-3.0103 - ha) / (hc - ha))) / 1e3
echo "tune_bias_khz = $&fbias"
.endc
.end
