* clkbuf bench: the I and Q clock buffers at 5 GHz with the lane's clock loads.
*
* Source (standing in for the VCO): each of ip, in, qp, qn is a 375 ohm resistor from vcc with a
* sine current sink of 0.4 mA +/- 0.4 mA, the Norton form of a CML stage's output: level D, high
* = vcc, 0.3 V single-ended swing (0.6 Vppd), common mode vcc - 0.15 V. Q lags I by 90 degrees.
* The source's 375 ohm makes the buffer's input capacitance show in the delay as it would on the
* VCO. AC 1 A (I, differential) is on the same sinks for the input-capacitance figure.
*
* Loads: the lane's. cki and ckq both drive one hogge_pd (cki its five latches' clock pairs, ckq
* its matched dummy; its data input held static at level D); cki also drives one div2 (dividing,
* the lane's 2.5 GHz stage), ckq one div2 (div40's first stage); each clock net also carries
* 30 fF of wire a side between the blocks (cparasitic). The DUT has its own supply source (vsb).
*
* Figures (window 1..3 ns, 10 periods):
*   cki_swing_v, ckq_swing_v   single-ended swing of cki_p / ckq_p (max - min)
*   cki_vppd, ckq_vppd         differential peak-to-peak
*   cki_cm_v, ckq_cm_v         common mode, mean of (p + n) / 2
*   delay_i_ps, delay_q_ps     input zero crossing (at the DUT's pins) to the output's, mean over
*                              rising and falling crossings
*   iq_skew_ps                 delay_q_ps - delay_i_ps
*   iq_phase_deg               ckq's crossings after cki's, in degrees of the period (90 ideal)
*   rise_i_ps                  cki differential 20-80 % rise time (of its peak-to-peak), mean
*   cin_ff                     input capacitance a side, differential drive at 5 GHz, at the
*                              balanced point (small signal): imag(Y) / (2 pi f), source removed
*   vce_max_v, vbc_max_v       largest Vce of the I tail and of the cki_p sink, and largest Vbc
*                              of the I pair, over the window
*   i_ma, p_mw                 the DUT's vcc current and power
.include header.spice
.include cells.spice
.include circuits/hogge_pd.spice
.include circuits/div2.spice

vsb vccb 0 {vcc}
vsl vcc 0 {vcc}
vhon hon 0 {vdd}

* VCO stand-in, level D
rip vcc ip 375
rin vcc in 375
rqp vcc qp 375
rqn vcc qn 375
iip ip 0 DC 0.4m AC 1 0 SIN(0.4m -0.4m 5e9 0 0 0)
iin in 0 DC 0.4m AC 1 180 SIN(0.4m 0.4m 5e9 0 0 0)
iqp qp 0 DC 0.4m SIN(0.4m -0.4m 5e9 0 0 -90)
iqn qn 0 DC 0.4m SIN(0.4m 0.4m 5e9 0 0 -90)

xc ip in qp qn cki_p cki_n ckq_p ckq_n vccb 0 clkbuf

* loads
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xpd dp dn cki_p cki_n ckq_p ckq_n upp upn dnp dnn evp evn odp odn vcc 0 hogge_pd
xdi cki_p cki_n hon 0 hip hin vcc 0 div2
xdq ckq_p ckq_n hon 0 hqp hqn vcc 0 div2
xcwi1 cki_p 0 cparasitic c=30f
xcwi2 cki_n 0 cparasitic c=30f
xcwq1 ckq_p 0 cparasitic c=30f
xcwq2 ckq_n 0 cparasitic c=30f
xcwo1 hip 0 cparasitic c=30f
xcwo2 hin 0 cparasitic c=30f
xcwo3 hqp 0 cparasitic c=30f
xcwo4 hqn 0 cparasitic c=30f

* rshunt: 1 Tohm from every node to ground, for the operating point at slow on the drawn clkbuf (merged
* units) with hogge_pd's level-shifter sinks as four units each: without it ngspice's gmin stepping found
* none there (CI's run at e437c2b: "Transient op failed" at xc.xqti); with it, with the cells unmerged,
* with the sinks merged back into one instance of m = 4, or with the earlier Nx=4 sinks, the same cki
* swing to six digits, 0.535408 V (scratch runs of that deck, docs/failures/clkbuf-slow-operating-point.md)
.options reltol=1e-3 rshunt=1e12
.control
* ---- input capacitance: small signal at the balanced operating point ----
ac lin 1 5e9 5e9
let yin = -1 / v(ip) - 1 / 375
let cin = imag(yin) / (2 * pi * 5e9)
let cin_ff = real(cin) * 1e15
echo "cin_ff = $&cin_ff"

* ---- 5 GHz transient ----
tran 1p 3n 0 2p
let per = 200e-12
let hp = 100e-12
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let oi = v(cki_p) - v(cki_n)
let oq = v(ckq_p) - v(ckq_n)
meas tran a1 max v(cki_p) from=1n to=3n > /dev/null
meas tran a2 min v(cki_p) from=1n to=3n > /dev/null
let cki_swing_v = a1 - a2
meas tran a1 max v(ckq_p) from=1n to=3n > /dev/null
meas tran a2 min v(ckq_p) from=1n to=3n > /dev/null
let ckq_swing_v = a1 - a2
meas tran a1 max oi from=1n to=3n > /dev/null
meas tran a2 min oi from=1n to=3n > /dev/null
let cki_vppd = a1 - a2
let oimax = a1
let oimin = a2
meas tran a1 max oq from=1n to=3n > /dev/null
meas tran a2 min oq from=1n to=3n > /dev/null
let ckq_vppd = a1 - a2
let cmi = (v(cki_p) + v(cki_n)) / 2
let cmq = (v(ckq_p) + v(ckq_n)) / 2
meas tran cki_cm_v avg cmi from=1n to=3n > /dev/null
meas tran ckq_cm_v avg cmq from=1n to=3n > /dev/null
* delays: each output crossing against the input's crossings, modulo half a period
let ti0 = -1
let tq0 = -1
meas tran ti0 when vi=0 td=0.95n cross=1 > /dev/null
meas tran tq0 when vq=0 td=0.95n cross=1 > /dev/null
let k = 1
let si = 0
let sq = 0
let sph = 0
while k le 20
  let tk = -1
  let tj = -1
  meas tran tk when oi=0 td=1n cross=$&k > /dev/null
  meas tran tj when oq=0 td=1n cross=$&k > /dev/null
  let x = tk - ti0
  let si = si + x - hp * floor(x / hp)
  let x = tj - tq0
  let sq = sq + x - hp * floor(x / hp)
  let x = tj - tk
  let sph = sph + x - hp * floor(x / hp)
  let k = k + 1
end
let delay_i_ps = si / 20 / 1e-12
let delay_q_ps = sq / 20 / 1e-12
let iq_skew_ps = delay_q_ps - delay_i_ps
let iq_phase_deg = sph / 20 / per * 360
* rise time of cki, 20 to 80 % of its peak-to-peak
let lo = oimin + 0.2 * (oimax - oimin)
let hi = oimin + 0.8 * (oimax - oimin)
let k = 1
let sr = 0
while k le 8
  let ta = -1
  let tb = -1
  meas tran ta when oi=$&lo td=1n rise=$&k > /dev/null
  meas tran tb when oi=$&hi td=1n rise=$&k > /dev/null
  let x = tb - ta
  let sr = sr + x - per * floor(x / per)
  let k = k + 1
end
let rise_i_ps = sr / 8 / 1e-12
* device limits
let vce1 = v(xc.ti) - v(xc.eti)
let vce2 = v(cki_p) - v(xc.esi1)
let vbc1 = v(ip) - v(xc.ci_n)
meas tran a1 max vce1 from=1n to=3n > /dev/null
meas tran a2 max vce2 from=1n to=3n > /dev/null
let vce_max_v = a1
if a2 > a1
  let vce_max_v = a2
end
meas tran vbc_max_v max vbc1 from=1n to=3n > /dev/null
meas tran iav avg i(vsb) from=1n to=3n > /dev/null
meas tran vsup avg v(vccb) from=1n to=3n > /dev/null
let i_ma = -iav * 1e3
let p_mw = -iav * vsup * 1e3
echo "cki_swing_v = $&cki_swing_v"
echo "ckq_swing_v = $&ckq_swing_v"
echo "cki_vppd = $&cki_vppd"
echo "ckq_vppd = $&ckq_vppd"
echo "cki_cm_v = $&cki_cm_v"
echo "ckq_cm_v = $&ckq_cm_v"
echo "delay_i_ps = $&delay_i_ps"
echo "delay_q_ps = $&delay_q_ps"
echo "iq_skew_ps = $&iq_skew_ps"
echo "iq_phase_deg = $&iq_phase_deg"
echo "rise_i_ps = $&rise_i_ps"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "i_ma = $&i_ma"
echo "p_mw = $&p_mw"
.endc
.end
