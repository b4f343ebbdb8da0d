* div2 bench: CML divide-by-2 at 5 GHz and at 2.5 GHz in, started from its reset, with the lane's
* loads; its reset state, its highest dividing frequency, its least dividing input swing and its
* off state.
*
* Circuit: xa (the DUT, the lane's xd25) is clocked by a bench sine at level C (common mode
* vcc - 1.05 V, 0.15 V peak a side, so 0.6 Vppd, through 30 ohm a side, about a follower's output
* impedance). xa carries the lane's 2.5 GHz load (ck25): a second div2 (xb, the lane's xd125), the
* clock pairs of the two demux14's first stages (five cml_latch each): two of them as cml_latch
* dummies (one each way round), the other eight as 47 fF a side (a cml_latch clock input measures
* 7.9 fF a side by small signal at its balanced point, less when switching, so about 6 fF each),
* and 30 fF of wire a side (cparasitic). xb is clocked as the lane clocks xd125, on xa's falling
* edges (xb's ckp on xa's on), and carries the lane's 1.25 GHz load (k2): the clock pairs of the
* two demux14's second stages (ten cml_latch each): four as cml_latch dummies (two each way round),
* sixteen as 96 fF a side; the cml2cmos that makes ck1g25; and 45 fF of wire a side (the lane's
* 150 um plus 150 um inside each demux14). The dummies are cml_latch cells with static data. xa
* has its own supply source (vsa). Both dividers take the same rst, as in the lane.
*
* Reset run (5 GHz, 10 ns, steps of at most 2 ps): rst = vdd through the operating point and to
* 1.5 ns, falling to 0 by 1.55 ns (a CMOS edge); the clock runs from t = 0.
*   rst_hold_min_v     xa: least op - on over 0.2 .. 1.5 ns (rst = 1, clock running): above 0 =
*                      the reset state holds op high with no crossing
*   rst_hold_max_v     xa: largest op - on over the same window
*   rst_hold_b_v       xb: least op - on over 0.2 .. 1.5 ns (its clock, xa's output, held static)
*   rst_xings          zero crossings of xa's op - on and of xb's in 0.2 .. 1.5 ns (0 = held)
*   rst_release_ps     from rst's falling vdd/2 crossing to xa's first op - on crossing
*   rst_first_falls    1 if that first crossing of xa is op falling (the state the reset holds
*                      is op high), 0 if not
*   rst_release_b_ps   the same for xb
*   rst_first_falls_b  1 if xb's first crossing is op falling
*   i_rst_ma           xa's vcc current over 0.2 .. 1.5 ns (rst = 1)
* Dividing after the release (window 4 .. 10 ns):
*   f_out_5g_ghz       xa's output frequency with 5 GHz in, from its zero crossings
*   ratio_5g           input zero crossings / output zero crossings in the window (2 = dividing)
*   f_out_2g5_ghz      xb's output frequency with xa's 2.5 GHz in
*   ratio_2g5          the same count ratio for xb
*   edge_after_rise_ps xa: mean time from the last rising zero crossing of ckp - ckn (at xa's pins)
*                      to each zero crossing of op - on; under half the 200 ps period, so the
*                      output's edges follow ckp's rising edges
*   edge_spread_ps     largest minus smallest of those delays
*   swing_out_v        xa: single-ended op swing (max - min)
*   cm_out_v           xa: op's mean
*   i_on_ma, p_on_mw   xa's vcc current and power, dividing (rst = 0)
*   k2_edge_ps         xb: mean time from the last rising zero crossing of its clock (xa's on - op)
*                      to each zero crossing of its op - on (in the lane: from ck25's falling edge
*                      to k2's edge)
*   k2_swing_v         xb: single-ended op swing (max - min) with the k2 load
*   k2_vbe_min_v       xb: least base-emitter voltage of its two output followers (l2p - op,
*                      l2n - on): near its mean (about 0.85 V) when the followers keep conducting
*                      through the falling edges; well under it (0.7 V or less) when a follower
*                      cuts off and the sink alone slews the load
*   k2_vbe_mean_v      xb: the followers' mean base-emitter voltage
* Sweeps, rst = 0 from t = 0 (each ring starts from its balanced operating point and the clock
* pulls it into a state within the first periods):
*   fmax_ghz           highest input frequency of 5 (the run above), 10, 15, 20, 25, 30, 35, 40 GHz up
*                      to which every step divides (0.15 V peak a side); fail_ghz is the first
*                      that does not (0 if none fails)
*   amin_mv            least peak input amplitude a side, of 150 (the run above), 100, 50, 35, 25,
*                      18, 12, 8 mV, down to which every step divides at 5 GHz (4 x amin_mv is
*                      the Vppd)
*   i_off_ua           xa's vcc current with half = 0, rst = 0 and the clock running
*   swing_off_mv       xa: op - on peak-to-peak with half = 0 (static output: near 0)
* "Divides" (sweeps) means the crossing count ratio is 2 within two crossings and the output
* frequency is half the input's within 0.5 %, over the last 16 input periods of a 24-period run
* (steps of 1/50 period).
.include header.spice
.include cells.spice
.include circuits/div2.spice

vsa vcca 0 {vcc}
vsl vcc 0 {vcc}
vsd vdd 0 {vdd}
vhalf half 0 {vdd}
vhon hon 0 {vdd}
vrst rst 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0)

* clock source, level C
vckcm ckcm 0 {vcc-1.05}
vckp ckps ckcm SIN(0 0.15 5e9)
vckn ckns ckcm SIN(0 -0.15 5e9)
rsp ckps ckp 30
rsn ckns ckn 30

* DUT (xd25) and its load (ck25)
xa ckp ckn half rst op on vcca 0 div2
xb on op hon rst o2p o2n vcc 0 div2
xcwap op 0 cparasitic c=30f
xcwan on 0 cparasitic c=30f
cdmp op 0 47f
cdmn on 0 47f
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xda1 dp dn op on da1p da1n vcc 0 cml_latch
xda2 dp dn on op da2p da2n vcc 0 cml_latch
* xd125's load (k2)
xcwbp o2p 0 cparasitic c=45f
xcwbn o2n 0 cparasitic c=45f
cdbp o2p 0 96f
cdbn o2n 0 96f
xdb1 dp dn o2p o2n db1p db1n vcc 0 cml_latch
xdb2 dp dn o2n o2p db2p db2n vcc 0 cml_latch
xdb3 dp dn o2p o2n db3p db3n vcc 0 cml_latch
xdb4 dp dn o2n o2p db4p db4n vcc 0 cml_latch
xcck o2p o2n ck1g25 vcc vdd 0 cml2cmos

.options reltol=1e-3
.save v(ckp) v(ckn) v(op) v(on) v(o2p) v(o2n) i(vsa) v(vcca) v(rst) v(vdd) v(xb.l2p) v(xb.l2n)
.control
* ---- reset, release, and 5 GHz in: both stages ----
tran 1p 10n 0 2p
let fin = 5e9
let vin = v(ckp) - v(ckn)
let vo = v(op) - v(on)
let vo2 = v(o2p) - v(o2n)
let vck2 = v(on) - v(op)
* reset state
meas tran rst_hold_min_v min vo from=0.2n to=1.5n > /dev/null
meas tran rst_hold_max_v max vo from=0.2n to=1.5n > /dev/null
meas tran rst_hold_b_v min vo2 from=0.2n to=1.5n > /dev/null
meas tran irst avg i(vsa) from=0.2n to=1.5n > /dev/null
let i_rst_ma = -irst * 1e3
let so = vo gt 0
let so2 = vo2 gt 0
let r = (time gt 0.2n) * (time lt 1.5n)
let n = length(r)
let rst_xings = mean((abs(so[1,n-1] - so[0,n-2]) + abs(so2[1,n-1] - so2[0,n-2])) * r[1,n-1]) * (n-1)
* release: rst's falling edge, then the first crossing of each output
let trel = -1
meas tran vddv avg v(vdd) from=0 to=1n > /dev/null
let hv = vddv / 2
meas tran trel when v(rst)=$&hv fall=1 > /dev/null
let a = time gt trel
let ncr = mean(abs(so[1,n-1] - so[0,n-2]) * a[1,n-1]) * (n-1)
let ncr2 = mean(abs(so2[1,n-1] - so2[0,n-2]) * a[1,n-1]) * (n-1)
let rst_release_ps = 0
let rst_first_falls = 0
let rst_release_b_ps = 0
let rst_first_falls_b = 0
if ncr > 0
  let tx = -1
  meas tran tx when vo=0 td=$&trel cross=1 > /dev/null
  let rst_release_ps = (tx - trel) / 1e-12
  let txa = tx + 10e-12
  let vx = 0
  meas tran vx find vo at=$&txa > /dev/null
  let rst_first_falls = vx lt 0
end
if ncr2 > 0
  let tx = -1
  meas tran tx when vo2=0 td=$&trel cross=1 > /dev/null
  let rst_release_b_ps = (tx - trel) / 1e-12
  let txa = tx + 10e-12
  let vx = 0
  meas tran vx find vo2 at=$&txa > /dev/null
  let rst_first_falls_b = vx lt 0
end
* dividing, 4 .. 10 ns
let m = time gt 4n
let si = vin gt 0
let sk = vck2 gt 0
let nci = mean(abs(si[1,n-1] - si[0,n-2]) * m[1,n-1]) * (n-1)
let nco = mean(abs(so[1,n-1] - so[0,n-2]) * m[1,n-1]) * (n-1)
let nco2 = mean(abs(so2[1,n-1] - so2[0,n-2]) * m[1,n-1]) * (n-1)
let f_out_5g_ghz = 0
let f_out_2g5_ghz = 0
let ratio_5g = 0
let ratio_2g5 = 0
let edge_after_rise_ps = 0
let edge_spread_ps = 0
let k2_edge_ps = 0
let t1 = -1
let t2 = -1
if nco > 2
  meas tran t1 when vo=0 td=4n cross=1 > /dev/null
  meas tran t2 when vo=0 cross=last > /dev/null
  let f_out_5g_ghz = (nco - 1) / (2 * (t2 - t1)) / 1e9
  let ratio_5g = nci / nco
end
let t1 = -1
let t2 = -1
if nco2 > 2
  meas tran t1 when vo2=0 td=4n cross=1 > /dev/null
  meas tran t2 when vo2=0 cross=last > /dev/null
  let f_out_2g5_ghz = (nco2 - 1) / (2 * (t2 - t1)) / 1e9
  let ratio_2g5 = nco / nco2
end
* xa's output edges against the last rising edge of ckp - ckn before them
let tr0 = -1
meas tran tr0 when vin=0 td=3.9n rise=1 > /dev/null
let per = 1 / fin
let k = 1
let dsum = 0
let dmax = 0
let dmin = 1
while k le nco
  let tk = -1
  meas tran tk when vo=0 td=4n cross=$&k > /dev/null
  let x = tk - tr0
  let dl = x - per * floor(x / per)
  let dsum = dsum + dl
  if dl > dmax
    let dmax = dl
  end
  if dl < dmin
    let dmin = dl
  end
  let k = k + 1
end
if nco > 0
  let edge_after_rise_ps = dsum / nco / 1e-12
  let edge_spread_ps = (dmax - dmin) / 1e-12
end
* xb's output edges against the last rising edge of its clock (xa's on - op), period 400 ps
let tr0 = -1
meas tran tr0 when vck2=0 td=3.7n rise=1 > /dev/null
let per = 2 / fin
let k = 1
let dsum = 0
while k le nco2
  let tk = -1
  meas tran tk when vo2=0 td=4n cross=$&k > /dev/null
  let x = tk - tr0
  let dl = x - per * floor(x / per)
  let dsum = dsum + dl
  let k = k + 1
end
if nco2 > 0
  let k2_edge_ps = dsum / nco2 / 1e-12
end
meas tran opmax max v(op) from=4n to=10n > /dev/null
meas tran opmin min v(op) from=4n to=10n > /dev/null
meas tran cm_out_v avg v(op) from=4n to=10n > /dev/null
let swing_out_v = opmax - opmin
meas tran o2max max v(o2p) from=4n to=10n > /dev/null
meas tran o2min min v(o2p) from=4n to=10n > /dev/null
let k2_swing_v = o2max - o2min
let vbep = v(xb.l2p) - v(o2p)
let vben = v(xb.l2n) - v(o2n)
meas tran vbe1 min vbep from=4n to=10n > /dev/null
meas tran vbe2 min vben from=4n to=10n > /dev/null
meas tran vbm1 avg vbep from=4n to=10n > /dev/null
meas tran vbm2 avg vben from=4n to=10n > /dev/null
let k2_vbe_min_v = vbe1
if vbe2 < vbe1
  let k2_vbe_min_v = vbe2
end
let k2_vbe_mean_v = (vbm1 + vbm2) / 2
meas tran iav avg i(vsa) from=4n to=10n > /dev/null
meas tran vsup avg v(vcca) from=4n to=10n > /dev/null
let i_on_ma = -iav * 1e3
let p_on_mw = -iav * vsup * 1e3
echo "rst_hold_min_v = $&rst_hold_min_v"
echo "rst_hold_max_v = $&rst_hold_max_v"
echo "rst_hold_b_v = $&rst_hold_b_v"
echo "rst_xings = $&rst_xings"
echo "rst_release_ps = $&rst_release_ps"
echo "rst_first_falls = $&rst_first_falls"
echo "rst_release_b_ps = $&rst_release_b_ps"
echo "rst_first_falls_b = $&rst_first_falls_b"
echo "i_rst_ma = $&i_rst_ma"
echo "f_out_5g_ghz = $&f_out_5g_ghz"
echo "ratio_5g = $&ratio_5g"
echo "f_out_2g5_ghz = $&f_out_2g5_ghz"
echo "ratio_2g5 = $&ratio_2g5"
echo "edge_after_rise_ps = $&edge_after_rise_ps"
echo "edge_spread_ps = $&edge_spread_ps"
echo "swing_out_v = $&swing_out_v"
echo "cm_out_v = $&cm_out_v"
echo "i_on_ma = $&i_on_ma"
echo "p_on_mw = $&p_on_mw"
echo "k2_edge_ps = $&k2_edge_ps"
echo "k2_swing_v = $&k2_swing_v"
echo "k2_vbe_min_v = $&k2_vbe_min_v"
echo "k2_vbe_mean_v = $&k2_vbe_mean_v"

* ---- highest dividing input frequency (0.15 V peak a side), rst = 0 ----
alter @vrst[pwl] = [ 0 0 1 0 ]
set fmax = 0
set fail = 0
set bad5 = 1
if (abs(ratio_5g - 2) lt 0.1) and (abs(f_out_5g_ghz - 2.5) lt 0.0125)
  set fmax = 5
  set bad5 = 0
else
  set fail = 5
end
foreach fg 10 15 20 25 30 35 40
  if $fail eq 0
    let fhz = $fg * 1e9
    let tst = 24 / fhz
    let stp = 0.02 / fhz
    alter @vckp[sin] = [ 0 0.15 $&fhz ]
    alter @vckn[sin] = [ 0 -0.15 $&fhz ]
    tran $&stp $&tst 0 $&stp
    let fin = $fg * 1e9
    let tw = 8 / fin
    let vin = v(ckp) - v(ckn)
    let vo = v(op) - v(on)
    let m = time gt tw
    let n = length(m)
    let si = vin gt 0
    let so = vo gt 0
    let nci = mean(abs(si[1,n-1] - si[0,n-2]) * m[1,n-1]) * (n-1)
    let nco = mean(abs(so[1,n-1] - so[0,n-2]) * m[1,n-1]) * (n-1)
    let t1 = -1
    let t2 = -1
    let fo = 0
    if nco > 2
      meas tran t1 when vo=0 td=$&tw cross=1 > /dev/null
      meas tran t2 when vo=0 cross=last > /dev/null
      let fo = (nco - 1) / (2 * (t2 - t1))
    end
    let ok = (abs(nco * 2 - nci) le 2) and (abs(fo / fin * 2 - 1) lt 0.005) and (t1 gt 0)
    echo "div2 sweep: fin = $fg GHz, crossings in $&nci, out $&nco, fout = $&fo, ok = $&ok"
    if ok
      set fmax = $fg
    else
      set fail = $fg
    end
  end
end
echo "fmax_ghz = $fmax"
echo "fail_ghz = $fail"

* ---- least dividing input swing at 5 GHz, rst = 0 ----
set amin = 0
set done = $bad5
if $bad5 eq 0
  set amin = 150
end
foreach amv 100 50 35 25 18 12 8
  if $done eq 0
    let amp = $amv * 1e-3
    let ampn = -amp
    alter @vckp[sin] = [ 0 $&amp 5e9 ]
    alter @vckn[sin] = [ 0 $&ampn 5e9 ]
    tran 4p 4.8n 0 4p
    let fin = 5e9
    let tw = 8 / fin
    let vin = v(ckp) - v(ckn)
    let vo = v(op) - v(on)
    let m = time gt tw
    let n = length(m)
    let si = vin gt 0
    let so = vo gt 0
    let nci = mean(abs(si[1,n-1] - si[0,n-2]) * m[1,n-1]) * (n-1)
    let nco = mean(abs(so[1,n-1] - so[0,n-2]) * m[1,n-1]) * (n-1)
    let t1 = -1
    let t2 = -1
    let fo = 0
    if nco > 2
      meas tran t1 when vo=0 td=$&tw cross=1 > /dev/null
      meas tran t2 when vo=0 cross=last > /dev/null
      let fo = (nco - 1) / (2 * (t2 - t1))
    end
    let ok = (abs(nco * 2 - nci) le 2) and (abs(fo / fin * 2 - 1) lt 0.005) and (t1 gt 0)
    echo "div2 sweep: amplitude = $amv mV, crossings in $&nci, out $&nco, fout = $&fo, ok = $&ok"
    if ok
      set amin = $amv
    else
      set done = 1
    end
  end
end
echo "amin_mv = $amin"

* ---- off state: half = 0, rst = 0, clock running ----
alter vhalf dc = 0
tran 1p 2n 0 2p
meas tran ioff avg i(vsa) from=1n to=2n > /dev/null
let vo = v(op) - v(on)
meas tran offmax max vo from=1n to=2n > /dev/null
meas tran offmin min vo from=1n to=2n > /dev/null
let i_off_ua = -ioff * 1e6
let swing_off_mv = (offmax - offmin) * 1e3
echo "i_off_ua = $&i_off_ua"
echo "swing_off_mv = $&swing_off_mv"

.endc
.end
