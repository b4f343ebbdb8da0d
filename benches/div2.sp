* div2 bench: CML divide-by-2 at 5 GHz and at 2.5 GHz in, its highest dividing frequency,
* its least dividing input swing and its off state.
*
* Circuit: xa (the DUT) is clocked by a bench sine at level C (common mode vcc - 1.05 V,
* 0.15 V peak a side, so 0.6 Vppd, through 30 ohm a side, about a follower's output impedance).
* xa carries the lane's 2.5 GHz load: a second div2 (xb, the lane's 1.25 GHz stage), the clock
* pairs of the two demux14 (seven cml_latch each): two of them as cml_latch dummies (one each way
* round), the other twelve as 70 fF a side (a cml_latch clock input measures 7.9 fF a side by
* small signal at its balanced point, less when switching, so about 6 fF each), and 30 fF of wire
* a side (cparasitic). xb drives two dummy latch clock pairs (a cml2cmos input) and 30 fF a
* side. The dummies are cml_latch cells with static data. xa has its own supply source (vsa).
*
* Figures:
*   f_out_5g_ghz       xa's output frequency with 5 GHz in, from its zero crossings in 2..8 ns
*   ratio_5g           input zero crossings / output zero crossings in the same window (2 = dividing)
*   f_out_2g5_ghz      xb's output frequency with xa's 2.5 GHz in, zero crossings in 2..8 ns
*   ratio_2g5          the same count ratio for xb
*   edge_after_rise_ps xa: mean time from the last rising zero crossing of ckp - ckn (at xa's pins)
*                      to each zero crossing of op - on; under half the 200 ps period, so the
*                      output's edges follow ckp's rising edges
*   edge_spread_ps     largest minus smallest of those delays
*   swing_out_v        xa: single-ended op swing (max - min), 2..8 ns
*   cm_out_v           xa: op's mean, 2..8 ns
*   i_on_ma, p_on_mw   xa's vcc current and power, dividing
*   fmax_ghz           highest input frequency of 5 (the run above), 10, 20, 25, 30, 35, 40 GHz up
*                      to which every step divides (0.15 V peak a side); fail_ghz is the first
*                      that does not (0 if none fails)
*   amin_mv            least peak input amplitude a side, of 150 (the run above), 100, 50, 35, 25,
*                      18, 12, 8 mV, down to which every step divides at 5 GHz (4 x amin_mv is
*                      the Vppd)
*   i_off_ua           xa's vcc current with half = 0 and the clock running
*   swing_off_mv       xa: op - on peak-to-peak with half = 0 (static output: near 0)
* "Divides" (sweeps) means the crossing count ratio is 2 within two crossings and the output
* frequency is half the input's within 0.5 %, over the last 16 input periods of a 24-period run
* (steps of 1/50 period).
.include header.spice
.include cells.spice
.include circuits/div2.spice

vsa vcca 0 {vcc}
vsl vcc 0 {vcc}
vhalf half 0 {vdd}
vhon hon 0 {vdd}

* clock source, level C
vckcm ckcm 0 {vcc-1.05}
vckp ckps ckcm SIN(0 0.15 5e9)
vckn ckns ckcm SIN(0 -0.15 5e9)
rsp ckps ckp 30
rsn ckns ckn 30

* DUT and its load
xa ckp ckn half op on vcca 0 div2
xb op on hon o2p o2n vcc 0 div2
xcwap op 0 cparasitic c=30f
xcwan on 0 cparasitic c=30f
cdmp op 0 70f
cdmn on 0 70f
xcwbp o2p 0 cparasitic c=30f
xcwbn o2n 0 cparasitic c=30f
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xda1 dp dn op on da1p da1n vcc 0 cml_latch
xda2 dp dn on op da2p da2n vcc 0 cml_latch
xdb1 dp dn o2p o2n db1p db1n vcc 0 cml_latch
xdb2 dp dn o2n o2p db2p db2n vcc 0 cml_latch

* start state: xb starts from the state div2's header gives for ckp - ckn high (xl1 = xl2);
* xa starts from its balanced operating point (no .ic, which would also hold in the off run) and
* the clock pulls it out within the first period.
.ic v(xb.l1p)={vcc} v(xb.l1n)={vcc-0.3} v(xb.l2p)={vcc} v(xb.l2n)={vcc-0.3}

.options reltol=1e-3
.save v(ckp) v(ckn) v(op) v(on) v(o2p) v(o2n) i(vsa) v(vcca)
.control
* ---- 5 GHz in: both stages ----
tran 1p 8n 0 2p
let fin = 5e9
let vin = v(ckp) - v(ckn)
let vo = v(op) - v(on)
let vo2 = v(o2p) - v(o2n)
let m = time gt 2n
let n = length(m)
let si = vin gt 0
let so = vo gt 0
let so2 = vo2 gt 0
let nci = mean(abs(si[1,n-1] - si[0,n-2]) * m[1,n-1]) * (n-1)
let nco = mean(abs(so[1,n-1] - so[0,n-2]) * m[1,n-1]) * (n-1)
let nco2 = mean(abs(so2[1,n-1] - so2[0,n-2]) * m[1,n-1]) * (n-1)
let f_out_5g_ghz = 0
let f_out_2g5_ghz = 0
let ratio_5g = 0
let ratio_2g5 = 0
let edge_after_rise_ps = 0
let edge_spread_ps = 0
let t1 = -1
let t2 = -1
if nco > 2
  meas tran t1 when vo=0 td=2n cross=1 > /dev/null
  meas tran t2 when vo=0 cross=last > /dev/null
  let f_out_5g_ghz = (nco - 1) / (2 * (t2 - t1)) / 1e9
  let ratio_5g = nci / nco
end
let t1 = -1
let t2 = -1
if nco2 > 2
  meas tran t1 when vo2=0 td=2n cross=1 > /dev/null
  meas tran t2 when vo2=0 cross=last > /dev/null
  let f_out_2g5_ghz = (nco2 - 1) / (2 * (t2 - t1)) / 1e9
  let ratio_2g5 = nco / nco2
end
* output edges against the last rising edge of ckp - ckn before them
let tr0 = -1
meas tran tr0 when vin=0 td=1.9n rise=1 > /dev/null
let per = 1 / fin
let k = 1
let dsum = 0
let dmax = 0
let dmin = 1
while k le nco
  let tk = -1
  meas tran tk when vo=0 td=2n cross=$&k > /dev/null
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
meas tran opmax max v(op) from=2n to=8n > /dev/null
meas tran opmin min v(op) from=2n to=8n > /dev/null
meas tran cm_out_v avg v(op) from=2n to=8n > /dev/null
let swing_out_v = opmax - opmin
meas tran iav avg i(vsa) from=2n to=8n > /dev/null
meas tran vsup avg v(vcca) from=2n to=8n > /dev/null
let i_on_ma = -iav * 1e3
let p_on_mw = -iav * vsup * 1e3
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

* ---- highest dividing input frequency (0.15 V peak a side) ----
set fmax = 0
set fail = 0
set bad5 = 1
if (abs(ratio_5g - 2) lt 0.1) and (abs(f_out_5g_ghz - 2.5) lt 0.0125)
  set fmax = 5
  set bad5 = 0
else
  set fail = 5
end
foreach fg 10 20 25 30 35 40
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

* ---- least dividing input swing at 5 GHz ----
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

* ---- off state: half = 0, clock running ----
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
