* div2_lp bench: the low-current divide-by-2 as the lane's xd125, clocked by the lane's ck25 from a
* div2 (the lane's xd25) and loaded as the lane loads k2; its reset (clock static and clock running),
* its release, dividing, k2's delay after ck25's falling edge, k2's levels, its current, and its off
* state.
*
* Circuit: xa, a div2 as the lane's xd25, is clocked by a bench sine at level C (common mode
* vcc - 1.05 V, 0.15 V peak a side, 5 GHz, through 30 ohm a side, about a follower's output
* impedance, as the div2 bench). Its output ck25 carries the lane's 2.5 GHz load: the clock pairs
* of both demux14's first stages (ten cml_latch_lp, six one way round, four the other, as demux14
* wires them), the DUT, and 34 fF of wire a side (the lane's 10 fF, 12 fF inside each demux14).
* xb, the DUT (div2_lp), is clocked as the lane clocks xd125, on ck25's falling edges (its ckp on
* xa's on), and carries the lane's k2 load: the clock pairs of both demux14's second stages (twenty
* cml_latch_lp, twelve one way round, eight the other), ck1g25's cml2cmos (xcck, k2n on its + input,
* 10 fF on its output), and 45 fF of wire a side (the lane's 15 fF, 15 fF inside each demux14). The
* load latches are cells with static data at level D. xb has its own supply source (vsb).
*
* Run (12 ns, steps of at most 2 ps): xa's rst = vdd to 0.3 ns, falling by 0.35 ns (xa divides from
* about 1.2 ns on); xb's rst = vdd to 3.0 ns, falling by 3.05 ns (a CMOS edge). So xb is held in
* reset first with its clock static (0.2 .. 1.0 ns, as in the lane, where rstdiv holds both), then
* with ck25 running (1.6 .. 3.0 ns).
*   rst_hold_static_v  xb: least op - on over 0.2 .. 1.0 ns (clock static): above 0 = op held high
*   rst_hold_min_v     xb: least op - on over 1.6 .. 3.0 ns (ck25 running)
*   rst_hold_max_v     xb: largest op - on over 1.6 .. 3.0 ns
*   rst_xings          xb's op - on zero crossings over 0.2 .. 3.0 ns (0 = held)
*   i_rst_ma           xb's vcc current over 1.6 .. 3.0 ns (rst = 1)
*   rst_release_ps     from xb's rst falling vdd/2 crossing to its first op - on crossing
*   rst_first_falls    1 if that first crossing is op falling (the state the reset holds), 0 if not
* Dividing, window 5 .. 12 ns:
*   f_in_ghz           ck25's frequency (xa's output), from its zero crossings
*   f_out_ghz          k2's frequency (xb's output)
*   ratio              ck25 crossings / k2 crossings (2 = dividing)
*   k2_edge_ps         mean time from the last rising zero crossing of xb's clock (xa's on - op, so
*                      ck25's FALLING edge) to each zero crossing of k2 (op - on)
*   k2_edge_spread_ps  largest minus smallest of those delays (the rising against the falling k2 edge)
*   k2_swing_v         single-ended swing of op (max - min); k2_swing_n_v the same of on
*   k2_cm_v            the mean of op and on
*   k2_low_v           the least of op and on (the lowest clock base level the load latches see)
*   k2_vbe_min_v       least base-emitter voltage of xb's output followers (l2p - op, l2n - on):
*                      well under k2_vbe_mean_v where a follower cuts off and the sink alone slews
*   k2_vbe_mean_v      the followers' mean base-emitter voltage
*   i_on_ma, p_on_mw   xb's vcc current and power, dividing
*   ia_on_ma           xa's (div2's) vcc current with the same run's load, for comparison
* Faster clocks, both rst = 0 from t = 0 (4 ns for the rings to start, then 24 ck25 periods):
*   fmax_in_ghz        highest ck25 frequency of 2.5 (the run above), 3.75, 5 GHz (xa's input 5,
*                      7.5, 10 GHz) up to which xb divides: crossing ratio 2 within two crossings
*                      and k2 at half ck25's frequency within 0.5 %, over the last 16 ck25 periods
*                      (steps of 1/50 ck25 period); fail_in_ghz the first that does not (0 if none)
*                      (xa, a div2, divides to 25 GHz and more: the div2 bench)
* Off state: half = 0 on xb, rst = 0, ck25 running:
*   i_off_ua           xb's vcc current
*   swing_off_mv       xb's op - on peak-to-peak (static: near 0)
.include header.spice
.include cells.spice
.include circuits/div2.spice
.include circuits/div2_lp.spice

vsa vcca 0 {vcc}
vsb vccb 0 {vcc}
vsl vcc 0 {vcc}
vsd vdd 0 {vdd}
vhon hon 0 {vdd}
vhalf half 0 {vdd}
vrsta rsta 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
vrstb rstb 0 PWL(0 {vdd} 3.0n {vdd} 3.05n 0)

* clock source, level C
vckcm ckcm 0 {vcc-1.05}
vckp ckps ckcm SIN(0 0.15 5e9)
vckn ckns ckcm SIN(0 -0.15 5e9)
rsp ckps ckp 30
rsn ckns ckn 30

* xa (the lane's xd25) and its ck25 load: ten demux14 first-stage clock pairs and wire
xa ckp ckn hon rsta c25p c25n vcca 0 div2
xcwap c25p 0 cparasitic c=34f
xcwan c25n 0 cparasitic c=34f
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xla1 dp dn c25p c25n la1p la1n vcc 0 cml_latch_lp
xla2 dp dn c25p c25n la2p la2n vcc 0 cml_latch_lp
xla3 dp dn c25p c25n la3p la3n vcc 0 cml_latch_lp
xla4 dp dn c25p c25n la4p la4n vcc 0 cml_latch_lp
xla5 dp dn c25p c25n la5p la5n vcc 0 cml_latch_lp
xla6 dp dn c25p c25n la6p la6n vcc 0 cml_latch_lp
xla7 dp dn c25n c25p la7p la7n vcc 0 cml_latch_lp
xla8 dp dn c25n c25p la8p la8n vcc 0 cml_latch_lp
xla9 dp dn c25n c25p la9p la9n vcc 0 cml_latch_lp
xla10 dp dn c25n c25p la10p la10n vcc 0 cml_latch_lp

* DUT (xd125) on ck25's falling edges and its k2 load
xb c25n c25p half rstb k2p k2n vccb 0 div2_lp
xcwbp k2p 0 cparasitic c=45f
xcwbn k2n 0 cparasitic c=45f
xlb1 dp dn k2p k2n lb1p lb1n vcc 0 cml_latch_lp
xlb2 dp dn k2p k2n lb2p lb2n vcc 0 cml_latch_lp
xlb3 dp dn k2p k2n lb3p lb3n vcc 0 cml_latch_lp
xlb4 dp dn k2p k2n lb4p lb4n vcc 0 cml_latch_lp
xlb5 dp dn k2p k2n lb5p lb5n vcc 0 cml_latch_lp
xlb6 dp dn k2p k2n lb6p lb6n vcc 0 cml_latch_lp
xlb7 dp dn k2p k2n lb7p lb7n vcc 0 cml_latch_lp
xlb8 dp dn k2p k2n lb8p lb8n vcc 0 cml_latch_lp
xlb9 dp dn k2p k2n lb9p lb9n vcc 0 cml_latch_lp
xlb10 dp dn k2p k2n lb10p lb10n vcc 0 cml_latch_lp
xlb11 dp dn k2p k2n lb11p lb11n vcc 0 cml_latch_lp
xlb12 dp dn k2p k2n lb12p lb12n vcc 0 cml_latch_lp
xlb13 dp dn k2n k2p lb13p lb13n vcc 0 cml_latch_lp
xlb14 dp dn k2n k2p lb14p lb14n vcc 0 cml_latch_lp
xlb15 dp dn k2n k2p lb15p lb15n vcc 0 cml_latch_lp
xlb16 dp dn k2n k2p lb16p lb16n vcc 0 cml_latch_lp
xlb17 dp dn k2n k2p lb17p lb17n vcc 0 cml_latch_lp
xlb18 dp dn k2n k2p lb18p lb18n vcc 0 cml_latch_lp
xlb19 dp dn k2n k2p lb19p lb19n vcc 0 cml_latch_lp
xlb20 dp dn k2n k2p lb20p lb20n vcc 0 cml_latch_lp
xcck k2n k2p ck1g25 vcc vdd 0 cml2cmos
xcwck ck1g25 0 cparasitic c=10f

.options reltol=1e-3
.save v(c25p) v(c25n) v(k2p) v(k2n) i(vsa) i(vsb) v(vccb) v(rstb) v(vdd) v(xb.l2p) v(xb.l2n)
.control
tran 1p 12n 0 2p
let vck = v(c25n) - v(c25p)
let vc25 = v(c25p) - v(c25n)
let vo = v(k2p) - v(k2n)
* reset, clock static then running
meas tran rst_hold_static_v min vo from=0.2n to=1.0n > /dev/null
meas tran rst_hold_min_v min vo from=1.6n to=3.0n > /dev/null
meas tran rst_hold_max_v max vo from=1.6n to=3.0n > /dev/null
meas tran irst avg i(vsb) from=1.6n to=3.0n > /dev/null
let i_rst_ma = -irst * 1e3
let so = vo gt 0
let n = length(so)
let r = (time gt 0.2n) * (time lt 3.0n)
let rst_xings = mean(abs(so[1,n-1] - so[0,n-2]) * r[1,n-1]) * (n-1)
* release
meas tran vddv avg v(vdd) from=0 to=1n > /dev/null
let hv = vddv / 2
let trel = -1
meas tran trel when v(rstb)=$&hv fall=1 > /dev/null
let a = time gt trel
let ncr = mean(abs(so[1,n-1] - so[0,n-2]) * a[1,n-1]) * (n-1)
let rst_release_ps = 0
let rst_first_falls = 0
if ncr > 0
  let tx = -1
  meas tran tx when vo=0 td=$&trel cross=1 > /dev/null
  let rst_release_ps = (tx - trel) / 1e-12
  let txa = tx + 10e-12
  let vx = 0
  meas tran vx find vo at=$&txa > /dev/null
  let rst_first_falls = vx lt 0
end
* dividing, 5 .. 12 ns
let m = time gt 5n
let si = vc25 gt 0
let nci = mean(abs(si[1,n-1] - si[0,n-2]) * m[1,n-1]) * (n-1)
let nco = mean(abs(so[1,n-1] - so[0,n-2]) * m[1,n-1]) * (n-1)
let f_in_ghz = 0
let f_out_ghz = 0
let ratio = 0
let k2_edge_ps = 0
let k2_edge_spread_ps = 0
let t1 = -1
let t2 = -1
if nci > 2
  meas tran t1 when vc25=0 td=5n cross=1 > /dev/null
  meas tran t2 when vc25=0 cross=last > /dev/null
  let f_in_ghz = (nci - 1) / (2 * (t2 - t1)) / 1e9
end
if nco > 2
  meas tran t1 when vo=0 td=5n cross=1 > /dev/null
  meas tran t2 when vo=0 cross=last > /dev/null
  let f_out_ghz = (nco - 1) / (2 * (t2 - t1)) / 1e9
  let ratio = nci / nco
end
* k2's edges against the last rising edge of xb's clock (ck25 falling), period 400 ps
let tr0 = -1
meas tran tr0 when vck=0 td=4.6n rise=1 > /dev/null
let per = 400e-12
let k = 1
let dsum = 0
let dmax = 0
let dmin = 1
while k le nco
  let tk = -1
  meas tran tk when vo=0 td=5n cross=$&k > /dev/null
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
  let k2_edge_ps = dsum / nco / 1e-12
  let k2_edge_spread_ps = (dmax - dmin) / 1e-12
end
meas tran opmax max v(k2p) from=5n to=12n > /dev/null
meas tran opmin min v(k2p) from=5n to=12n > /dev/null
meas tran onmax max v(k2n) from=5n to=12n > /dev/null
meas tran onmin min v(k2n) from=5n to=12n > /dev/null
meas tran opavg avg v(k2p) from=5n to=12n > /dev/null
meas tran onavg avg v(k2n) from=5n to=12n > /dev/null
let k2_swing_v = opmax - opmin
let k2_swing_n_v = onmax - onmin
let k2_cm_v = (opavg + onavg) / 2
let k2_low_v = opmin
if onmin < opmin
  let k2_low_v = onmin
end
let vbep = v(xb.l2p) - v(k2p)
let vben = v(xb.l2n) - v(k2n)
meas tran vbe1 min vbep from=5n to=12n > /dev/null
meas tran vbe2 min vben from=5n to=12n > /dev/null
meas tran vbm1 avg vbep from=5n to=12n > /dev/null
meas tran vbm2 avg vben from=5n to=12n > /dev/null
let k2_vbe_min_v = vbe1
if vbe2 < vbe1
  let k2_vbe_min_v = vbe2
end
let k2_vbe_mean_v = (vbm1 + vbm2) / 2
meas tran iav avg i(vsb) from=5n to=12n > /dev/null
meas tran vsup avg v(vccb) from=5n to=12n > /dev/null
meas tran iava avg i(vsa) from=5n to=12n > /dev/null
let i_on_ma = -iav * 1e3
let p_on_mw = -iav * vsup * 1e3
let ia_on_ma = -iava * 1e3
echo "rst_hold_static_v = $&rst_hold_static_v"
echo "rst_hold_min_v = $&rst_hold_min_v"
echo "rst_hold_max_v = $&rst_hold_max_v"
echo "rst_xings = $&rst_xings"
echo "i_rst_ma = $&i_rst_ma"
echo "rst_release_ps = $&rst_release_ps"
echo "rst_first_falls = $&rst_first_falls"
echo "f_in_ghz = $&f_in_ghz"
echo "f_out_ghz = $&f_out_ghz"
echo "ratio = $&ratio"
echo "k2_edge_ps = $&k2_edge_ps"
echo "k2_edge_spread_ps = $&k2_edge_spread_ps"
echo "k2_swing_v = $&k2_swing_v"
echo "k2_swing_n_v = $&k2_swing_n_v"
echo "k2_cm_v = $&k2_cm_v"
echo "k2_low_v = $&k2_low_v"
echo "k2_vbe_min_v = $&k2_vbe_min_v"
echo "k2_vbe_mean_v = $&k2_vbe_mean_v"
echo "i_on_ma = $&i_on_ma"
echo "p_on_mw = $&p_on_mw"
echo "ia_on_ma = $&ia_on_ma"

* ---- faster ck25: xa's input at 7.5 and 10 GHz, both dividers out of reset from t = 0 ----
alter @vrsta[pwl] = [ 0 0 1 0 ]
alter @vrstb[pwl] = [ 0 0 1 0 ]
set fmax = 0
set fail = 0
if (abs(nco * 2 - nci) le 2) and (abs(f_out_ghz / f_in_ghz - 0.5) lt 0.0025)
  set fmax = 2.5
else
  set fail = 2.5
end
foreach fg 7.5 10
  if $fail eq 0
    let fhz = $fg * 1e9
    let tst = 4e-9 + 48 / fhz
    let stp = 0.01 / fhz
    alter @vckp[sin] = [ 0 0.15 $&fhz ]
    alter @vckn[sin] = [ 0 -0.15 $&fhz ]
    tran $&stp $&tst 0 $&stp
    let fc = $fg * 0.5e9
    let tw = 4e-9 + 8 / fc
    let vc25 = v(c25p) - v(c25n)
    let vo = v(k2p) - v(k2n)
    let m = time gt tw
    let n = length(m)
    let si = vc25 gt 0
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
    let ok = (abs(nco * 2 - nci) le 2) and (abs(fo / fc * 2 - 1) lt 0.005) and (t1 gt 0)
    let fcg = fc / 1e9
    echo "div2_lp sweep: ck25 = $&fcg GHz, crossings in $&nci, out $&nco, fout = $&fo, ok = $&ok"
    if ok
      let fmaxv = fcg
      set fmax = "$&fmaxv"
    else
      let failv = fcg
      set fail = "$&failv"
    end
  end
end
echo "fmax_in_ghz = $fmax"
echo "fail_in_ghz = $fail"

* ---- off state: xb's half = 0, rst = 0, ck25 running ----
alter @vckp[sin] = [ 0 0.15 5e9 ]
alter @vckn[sin] = [ 0 -0.15 5e9 ]
alter vhalf dc = 0
tran 1p 3n 0 2p
meas tran ioff avg i(vsb) from=2n to=3n > /dev/null
let vo = v(k2p) - v(k2n)
meas tran offmax max vo from=2n to=3n > /dev/null
meas tran offmin min vo from=2n to=3n > /dev/null
let i_off_ua = -ioff * 1e6
let swing_off_mv = (offmax - offmin) * 1e3
echo "i_off_ua = $&i_off_ua"
echo "swing_off_mv = $&swing_off_mv"
.endc
.end
