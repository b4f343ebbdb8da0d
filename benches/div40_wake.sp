* div40_wake bench: the reference loop's power-down and wake. div40's CML stages on their own switched
* rail vsw_f from a railsw (as circuits/lane.spice's xsf and circuits/lanes2.spice's xsf), div40 driven from
* a 5 GHz level-C clock as the div40 bench drives it. The PFD's power with fdiv static is the pfd bench's
* (pfd_static_uw): with the PFD on fdiv here ngspice stopped at refclk's edges ("timestep too small" in
* xd2's latches; docs/failures/div40-wake-time-step.md).
*
* Source: a bench sine at level C (common mode vcc - 1.05 V, 0.15 V peak a side, 0.6 Vppd) through 30 ohm
* a side (about a follower's output impedance), as clkbuf's ckq gives it; it runs throughout, as the VCO
* and clkbuf do in the lane with the loop off. Loads: vsw_f 20 fF of wire (cparasitic, the lane's 200 um),
* fdiv 10 fF (a PFD input) and 5 fF of wire, as the div40 bench. Separate bench sources: vccs for the
* switch (the only vcc of div40's CML), vdds for the switch's input inverter, vddd for div40's converter
* and CMOS part; a 0 V source vfa between the switch's rail and div40's vcc pin carries the current into
* div40's CML (negative: out of div40 into the rail).
*
* Sequence (the logic's, circuits/lane.spice's header): on and dividing from the operating point (rstref
* high to 1.0 ns, as the div40 bench); refoff and rstref rise at T_OFF = 50 ns (the loop off, div40 held;
* refoff's edge 0.1 ns as the railsw bench's, rstref's 50 ps as the div40 bench's); refoff falls at
* T_ON = 150 ns (wake); rstref falls 64 ns later, at 214 ns, as the logic releases it; the run ends at
* 264.1 ns (six fdiv periods after the release). Steps of at most 3 ps (with 4 ps, the div40 bench's,
* ngspice stopped at 50 ns: docs/failures/div40-wake-time-step.md).
*
* Figures (times from the control pin's vdd / 2 crossing):
*   on_vcc_ma, on_vdd_ua     the switch's vcc current and div40's vdd current, on, over 18..50 ns
*   on_drop_mv               vcc - v(vsw_f), on, mean over 18..50 ns
*   on_cycles_min/max        input cycles between fdiv's rising edges over 18..50 ns (40)
*   rail_fall_ns             refoff's rise to v(vsw_f) below vcc / 10
*   off_vcc_ua               the current from vccs while off (switch leakage and shifter), 110..150 ns
*   off_vdd_sw_na            the switch's vdd current (its input inverter) while off
*   off_vdd_ua               div40's vdd current (converter, CMOS part) while off, 110..150 ns;
*   off_vdd_drift_ua         its mean over 130..150 ns less that over 110..130 ns (settled: near 0)
*   off_rail_ua              the current into div40's vcc pin while off (vfa; negative: out of div40 into
*                            the dead rail), off_rail_max_ua its largest magnitude sample over 110..150 ns
*   off_rail_mv              v(vsw_f)'s largest value over 110..150 ns
*   off_ck_ua, on_ck_ua      the mean DC current from the clock source into div40's ckp and ckn, both sides,
*                            off (110..150 ns) and on (18..50 ns): the clock pairs' base currents, and any
*                            conduction from the clock into the dead rail
*   off_power_uw             div40 and its switch off: vcc x off_vcc + vdd x (off_vdd_sw + off_vdd)
*   off_fdiv_edges           fdiv's crossings of vdd / 2 over 110..150 ns (0: static)
*   ga_max_v, ga_min_v       the converter's first-stage gates (xc2c.ga, xc2c.gb), largest and least over
*                            the whole run (their coupling capacitors carry the rail's steps)
*   ga_low_ns                refoff's rise to the later of the two gates' return above -0.1 V
*   rail_rise_ns             refoff's fall to v(vsw_f) within twice on_drop_mv of vcc
*   wake_first_ns            rstref's fall to fdiv's first rising vdd / 2 crossing
*   wake_good_ns             rstref's fall to the fdiv rising edge from which every period to the end of
*                            the run holds 40 input cycles (wake_first_ns if all do)
*   wake_bad_periods         fdiv periods after rstref's fall that do not hold 40 input cycles
*   wake_good_periods        fdiv periods after the good edge (all of 40 cycles), at least 3 for a figure
*   wake_total_ns            refoff's fall to that good edge (64 ns plus wake_good_ns)
.include header.spice
.include cells.spice
.include circuits/div2.spice
.include circuits/div40.spice

vccs vcc 0 {vcc}
vdds vdds 0 {vdd}
vddd vddd 0 {vdd}

vckcm ckcm 0 {vcc-1.05}
vckp ckps ckcm SIN(0 0.15 5e9)
vckn ckns ckcm SIN(0 -0.15 5e9)
rsp ckps ckp 30
rsn ckns ckn 30

vroff refoff 0 PWL(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0)
vrst rst 0 PWL(0 {vdd} 1.0n {vdd} 1.05n 0 50n 0 50.05n {vdd} 214n {vdd} 214.05n 0)

xsf refoff vsw vcc vdds 0 railsw
xcwr vsw 0 cparasitic c=20f
vfa vsw vswd 0
xd ckp ckn rst fdiv vddd vswd 0 div40
xcwf fdiv 0 cparasitic c=5f
cl fdiv 0 10f

.options reltol=1e-3
.save v(ckp) v(ckn) v(fdiv) v(vcc) v(vddd) v(vsw) v(refoff) v(rst) v(xd.xc2c.ga) v(xd.xc2c.gb)
+ i(vccs) i(vdds) i(vddd) i(vfa) i(vckcm)
.control
tran 3p 264.1n 0 3p
let vin = v(ckp) - v(ckn)
meas tran vddv avg v(vddd) from=18n to=48n > /dev/null
meas tran vccv avg v(vcc) from=18n to=48n > /dev/null
let half = vddv / 2
let n = length(time)
let fd = v(fdiv) - half
let sf = fd gt 0
let si = vin gt 0
let fr = ((sf[1,n-1] - sf[0,n-2]) gt 0.5)
let ir = ((si[1,n-1] - si[0,n-2]) gt 0.5)
let tm = time[1,n-1]
* ---- on, 18..50 ns
meas tran icc_on avg i(vccs) from=18n to=50n > /dev/null
meas tran idd_on avg i(vddd) from=18n to=50n > /dev/null
meas tran vsw_on avg v(vsw) from=18n to=50n > /dev/null
meas tran ick_on avg i(vckcm) from=18n to=50n > /dev/null
let on_vcc_ma = -icc_on * 1e3
let on_vdd_ua = -idd_on * 1e6
let drop = vccv - vsw_on
let on_drop_mv = drop * 1e3
let on_ck_ua = -ick_on * 1e6
let won = (tm gt 18n) * (tm lt 50n)
let non = mean(fr * won) * (n - 1)
let on_cycles_min = 1e9
let on_cycles_max = 0
let k = 1
while k lt non
  let k2 = k + 1
  let t1 = -1
  let t2 = -1
  meas tran t1 when fd=0 td=18n rise=$&k > /dev/null
  meas tran t2 when fd=0 td=18n rise=$&k2 > /dev/null
  let cyc = mean(ir * (tm gt t1) * (tm le t2)) * (n - 1)
  if cyc < on_cycles_min
    let on_cycles_min = cyc
  end
  if cyc > on_cycles_max
    let on_cycles_max = cyc
  end
  let k = k + 1
end
* ---- into off: refoff's rise to the rail below vcc / 10
let tro = -1
meas tran tro when v(refoff)=$&half rise=1 > /dev/null
let loff = vccv / 10
let tfa = -1
meas tran tfa when v(vsw)=$&loff fall=1 td=$&tro > /dev/null
let rail_fall_ns = (tfa - tro) / 1e-9
* ---- off, 110..150 ns
meas tran icc_off avg i(vccs) from=110n to=150n > /dev/null
meas tran idds_off avg i(vdds) from=110n to=150n > /dev/null
meas tran idd_off avg i(vddd) from=110n to=150n > /dev/null
meas tran idd_h1 avg i(vddd) from=110n to=130n > /dev/null
meas tran idd_h2 avg i(vddd) from=130n to=150n > /dev/null
meas tran ira_off avg i(vfa) from=110n to=150n > /dev/null
meas tran ira_max max i(vfa) from=110n to=150n > /dev/null
meas tran ira_min min i(vfa) from=110n to=150n > /dev/null
meas tran vsw_off max v(vsw) from=110n to=150n > /dev/null
meas tran ick_off avg i(vckcm) from=110n to=150n > /dev/null
let off_vcc_ua = -icc_off * 1e6
let off_vdd_sw_na = -idds_off * 1e9
let off_vdd_ua = -idd_off * 1e6
let off_vdd_drift_ua = -(idd_h2 - idd_h1) * 1e6
let off_rail_ua = ira_off * 1e6
let off_rail_max_ua = abs(ira_max) * 1e6
if abs(ira_min) > abs(ira_max)
  let off_rail_max_ua = abs(ira_min) * 1e6
end
let off_rail_mv = vsw_off * 1e3
let off_ck_ua = -ick_off * 1e6
let off_power_uw = -(icc_off * vccv + (idds_off + idd_off) * vddv) * 1e6
let wof = (tm gt 110n) * (tm lt 150n)
let off_fdiv_edges = mean(abs(sf[1,n-1] - sf[0,n-2]) * wof) * (n - 1)
meas tran gax max v(xd.xc2c.ga) > /dev/null
meas tran gbx max v(xd.xc2c.gb) > /dev/null
meas tran gan min v(xd.xc2c.ga) > /dev/null
meas tran gbn min v(xd.xc2c.gb) > /dev/null
let ga_max_v = gax
if gbx > gax
  let ga_max_v = gbx
end
let ga_min_v = gan
if gbn < gan
  let ga_min_v = gbn
end
* how long the converter's gates stay below -0.1 V after refoff's rise (the rail's fall coupled onto them)
let tga = -1
let tgb = -1
meas tran tga when v(xd.xc2c.ga)=-0.1 rise=1 td=$&tro > /dev/null
meas tran tgb when v(xd.xc2c.gb)=-0.1 rise=1 td=$&tro > /dev/null
let ga_low_ns = (tga - tro) / 1e-9
if tgb > tga
  let ga_low_ns = (tgb - tro) / 1e-9
end
* ---- wake: refoff's fall to the rail within twice its drop of vcc
let trf = -1
meas tran trf when v(refoff)=$&half fall=1 > /dev/null
let lon = vccv - 2 * drop
let tra = -1
meas tran tra when v(vsw)=$&lon rise=1 td=$&trf > /dev/null
let rail_rise_ns = (tra - trf) / 1e-9
* ---- rstref's fall (64 ns after refoff's) to fdiv's first edge and its first good edge
let trel = -1
meas tran trel when v(rst)=$&half fall=2 > /dev/null
let ar = tm gt trel
let nfr = mean(fr * ar) * (n - 1)
let wake_first_ns = -1
let wake_good_ns = -1
let wake_bad_periods = -1
let wake_good_periods = 0
let wake_total_ns = -1
if nfr > 0
  let tf1 = -1
  meas tran tf1 when fd=0 td=$&trel rise=1 > /dev/null
  let wake_first_ns = (tf1 - trel) / 1e-9
  let wake_good_ns = wake_first_ns
  let wake_bad_periods = 0
  let kgood = 1
  let k = 1
  while k lt nfr
    let k2 = k + 1
    let t1 = -1
    let t2 = -1
    meas tran t1 when fd=0 td=$&trel rise=$&k > /dev/null
    meas tran t2 when fd=0 td=$&trel rise=$&k2 > /dev/null
    let cyc = mean(ir * (tm gt t1) * (tm le t2)) * (n - 1)
    if cyc <> 40
      let wake_bad_periods = wake_bad_periods + 1
      let wake_good_ns = (t2 - trel) / 1e-9
      let kgood = k2
    end
    let k = k + 1
  end
  let wake_good_periods = nfr - kgood
  let wake_total_ns = (trel - trf) / 1e-9 + wake_good_ns
end
echo "on_vcc_ma = $&on_vcc_ma"
echo "on_vdd_ua = $&on_vdd_ua"
echo "on_drop_mv = $&on_drop_mv"
echo "on_cycles_min = $&on_cycles_min"
echo "on_cycles_max = $&on_cycles_max"
echo "on_ck_ua = $&on_ck_ua"
echo "rail_fall_ns = $&rail_fall_ns"
echo "off_vcc_ua = $&off_vcc_ua"
echo "off_vdd_sw_na = $&off_vdd_sw_na"
echo "off_vdd_ua = $&off_vdd_ua"
echo "off_vdd_drift_ua = $&off_vdd_drift_ua"
echo "off_rail_ua = $&off_rail_ua"
echo "off_rail_max_ua = $&off_rail_max_ua"
echo "off_rail_mv = $&off_rail_mv"
echo "off_ck_ua = $&off_ck_ua"
echo "off_power_uw = $&off_power_uw"
echo "off_fdiv_edges = $&off_fdiv_edges"
echo "ga_max_v = $&ga_max_v"
echo "ga_min_v = $&ga_min_v"
echo "ga_low_ns = $&ga_low_ns"
echo "rail_rise_ns = $&rail_rise_ns"
echo "wake_first_ns = $&wake_first_ns"
echo "wake_good_ns = $&wake_good_ns"
echo "wake_bad_periods = $&wake_bad_periods"
echo "wake_good_periods = $&wake_good_periods"
echo "wake_total_ns = $&wake_total_ns"
.endc
.end
