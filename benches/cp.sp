* cp bench: DC currents per code, UP/DN mismatch, leakage, charge per pulse into the lpf,
* and the disturbance when en rises
*
* One pump X1; Vm (0 V) between its output and vctl reads its current (> 0: sourced into
* vctl). The lpf X3 (vref from a bench source at 0.6 V) sits on vctl throughout.
* DC: Vc holds vctl through Rc = 1 mohm at 0.3, 0.5, 0.6, 0.7 and 0.9 V; the L inputs sit at common
*   mode 0.7 V with the minimum swing (0.2 V single-ended: high 0.8 V, low 0.6 V). UP on
*   means upp high and upn low with DN off; DN on the reverse.
*   icp_up_ua_cK = current with UP on, icp_dn_ua_cK = minus the current with DN on, at
*   vctl = 0.6 V, code K; cp_mismatch_pct = the worst |k UP - DN| / ((k UP + DN)/2), k = 0.60
*   the pump's designed DN:UP weighting (circuits/cp.spice), over the
*   four codes and vctl = 0.3 to 0.9 V; cp_updn_mismatch_pct = the same over the four codes and
*   vctl within vref +- 100 mV (0.5, 0.6, 0.7 V: the range the loop node holds once locked, the
*   loop limits' cp_ratio_extracted row); cp_idle_ua = the worst |current| with both off,
*   same sweep; cp_mismatch_cm_pct: the same mismatch at input common modes 0.6 and 0.8 V
*   (code 1, vctl 0.6 V). cp_leak_na: the worst |current| with en = 0, code 3, UP or DN
*   on, vctl 0.3 to 0.9 V. cp_idd_ua, cp_power_uw: vdd current and power at code 1, idle,
*   vctl = 0.6 V.
* Transient (Rc opened, the lpf alone loads vctl), code 1, four runs: ten UP pulses, or ten
*   DN pulses, at 5 GHz (200 ps period), 50 or 100 ps wide between the 50 % points of the
*   differential input, 20 ps edges (bench PULSE sources with a pulse count). The window
*   starts 50 ps before the first pulse and ends 8 ns after the last, when vctl has settled
*   back, so no charge is left on the pump's own output capacitance; its charge less the
*   idle current times its length, over ten, is the charge per pulse.
*   cp_charge_ratio_Wps_up/dn = that charge / (Icp x W), Icp being the DC step (UP on less
*   idle, or idle less DN on) at vctl = 0.6 V, code 1.
* en step: inputs idle, code 1, en from 0 to 1 at 2 ns; cp_en_step_mv = the largest
*   |vctl - its value before the step| in the next 40 ns, cp_en_step_fc = the charge into
*   the lpf over those 40 ns.
.include header.spice
.include cells.spice

.param vcm=0.7 vsw=0.1
.param vhi={vcm+vsw} vlo={vcm-vsw}

Vdd vdd 0 {vdd}
Vupp upp 0 PULSE({vlo} {vlo} 1n 20p 20p 30p 200p 10)
Vupn upn 0 PULSE({vhi} {vhi} 1n 20p 20p 30p 200p 10)
Vdnp dnp 0 PULSE({vlo} {vlo} 1n 20p 20p 30p 200p 10)
Vdnn dnn 0 PULSE({vhi} {vhi} 1n 20p 20p 30p 200p 10)
Ven en 0 PULSE({vdd} {vdd} 2n 100p 100p 1 2)
Vi0 icp0 0 {vdd}
Vi1 icp1 0 0
X1 upp upn dnp dnn vcp icp0 icp1 en vdd 0 cp
* Vm reads the pump's output current (> 0: sourced into vctl). For DC, Vc holds vctl
* through Rc = 1 mohm; for the transient Rc is opened and the lpf alone is the load.
Vm vcp vctl 0
Rc vctl vhold 1m
Vc vhold 0 0.6
X3 vctl vref 0 lpf
Vref vref 0 0.6

.control
set noaskquit
* Results live in the const plot (every analysis makes a new plot): each reading is
* copied there by name, e.g. 'let iup[k] = {$pl}.tmp'.
op
let tmp = v(vdd)
let tmp2 = v(upn)
let tmp3 = v(upp)
set pl = $curplot
setplot const
let vddv = {$pl}.tmp
let vh = {$pl}.tmp2
let vl = {$pl}.tmp3
destroy $pl
let iup = vector(20)
let idn = vector(20)
let iid = vector(20)
let k = 0
foreach b1 0 1
  foreach b0 0 1
    let t0 = $b0 * vddv
    let t1 = $b1 * vddv
    alter Vi0 dc = $&t0
    alter Vi1 dc = $&t1
    foreach vc 0.3 0.5 0.6 0.7 0.9
      alter Vc dc = $vc
      * idle
      alter @Vupp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      alter @Vupn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      alter @Vdnp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      alter @Vdnn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      op
      let tmp = i(Vm)
      set pl = $curplot
      setplot const
      let iid[k] = {$pl}.tmp
      destroy $pl
      * UP on
      alter @Vupp[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      alter @Vupn[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      op
      let tmp = i(Vm)
      set pl = $curplot
      setplot const
      let iup[k] = {$pl}.tmp
      destroy $pl
      * DN on
      alter @Vupp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      alter @Vupn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      alter @Vdnp[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      alter @Vdnn[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      op
      let tmp = 0 - i(Vm)
      set pl = $curplot
      setplot const
      let idn[k] = {$pl}.tmp
      destroy $pl
      let k = k + 1
    end
  end
end
alter @Vdnp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
alter @Vdnn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
echo "# DC currents (uA) per code (k = 5 x code + 0..4 for vctl 0.3, 0.5, 0.6, 0.7, 0.9): up, dn, idle"
let j = 0
while j < 20
  let a = iup[j]*1e6
  let b = idn[j]*1e6
  let cc = iid[j]*1e6
  echo "#  k=$&j up $&a dn $&b idle $&cc"
  let j = j + 1
end
let icp_up_ua_c0 = iup[2]*1e6
let icp_up_ua_c1 = iup[7]*1e6
let icp_up_ua_c2 = iup[12]*1e6
let icp_up_ua_c3 = iup[17]*1e6
let icp_dn_ua_c0 = idn[2]*1e6
let icp_dn_ua_c1 = idn[7]*1e6
let icp_dn_ua_c2 = idn[12]*1e6
let icp_dn_ua_c3 = idn[17]*1e6
let mm = 200*abs(0.6*iup - idn)/(0.6*iup + idn)
let cp_mismatch_pct = vecmax(mm)
let cp_idle_ua = vecmax(abs(iid))*1e6
* the same mismatch with vctl within vref +- 100 mV (0.5, 0.6, 0.7 V: k = 5 x code + 1..3), every code
let cp_updn_mismatch_pct = 0
let j = 0
while j < 20
  let r = j - 5*floor(j/5)
  if (r > 0) & (r < 4)
    if mm[j] > cp_updn_mismatch_pct
      let cp_updn_mismatch_pct = mm[j]
    end
  end
  let j = j + 1
end
* incremental steps at 0.6 V, code 1, for the charge ratio
let istep_up = iup[7] - iid[7]
let istep_dn = idn[7] + iid[7]
echo "icp_up_ua_c0 = $&icp_up_ua_c0"
echo "icp_up_ua_c1 = $&icp_up_ua_c1"
echo "icp_up_ua_c2 = $&icp_up_ua_c2"
echo "icp_up_ua_c3 = $&icp_up_ua_c3"
echo "icp_dn_ua_c0 = $&icp_dn_ua_c0"
echo "icp_dn_ua_c1 = $&icp_dn_ua_c1"
echo "icp_dn_ua_c2 = $&icp_dn_ua_c2"
echo "icp_dn_ua_c3 = $&icp_dn_ua_c3"
echo "cp_mismatch_pct = $&cp_mismatch_pct"
echo "cp_idle_ua = $&cp_idle_ua"
echo "cp_updn_mismatch_pct = $&cp_updn_mismatch_pct"

* input common mode 0.6 and 0.8 V, code 1, vctl 0.6 V
alter Vi0 dc = $&vddv
alter Vi1 dc = 0
alter Vc dc = 0.6
let mmcm = 0
foreach cm 0.6 0.8
  let h = $cm + 0.1
  let l = $cm - 0.1
  alter @Vupp[pulse] = [ $&h $&h 1n 20p 20p 30p 200p 10 ]
  alter @Vupn[pulse] = [ $&l $&l 1n 20p 20p 30p 200p 10 ]
  alter @Vdnp[pulse] = [ $&l $&l 1n 20p 20p 30p 200p 10 ]
  alter @Vdnn[pulse] = [ $&h $&h 1n 20p 20p 30p 200p 10 ]
  op
  let tmp = i(Vm)
  set pl = $curplot
  setplot const
  let u = {$pl}.tmp
  destroy $pl
  alter @Vupp[pulse] = [ $&l $&l 1n 20p 20p 30p 200p 10 ]
  alter @Vupn[pulse] = [ $&h $&h 1n 20p 20p 30p 200p 10 ]
  alter @Vdnp[pulse] = [ $&h $&h 1n 20p 20p 30p 200p 10 ]
  alter @Vdnn[pulse] = [ $&l $&l 1n 20p 20p 30p 200p 10 ]
  op
  let tmp = 0 - i(Vm)
  set pl = $curplot
  setplot const
  let d = {$pl}.tmp
  destroy $pl
  let m = 200*abs(0.6*u - d)/(0.6*u + d)
  let ua = u*1e6
  let da = d*1e6
  echo "#  input common mode $cm: up $&ua uA, dn $&da uA"
  if m > mmcm
    let mmcm = m
  end
end
echo "cp_mismatch_cm_pct = $&mmcm"

* en = 0: leakage, code 3, UP on or DN on
alter @Ven[pulse] = [ 0 0 2n 100p 100p 1 2 ]
alter Vi0 dc = $&vddv
alter Vi1 dc = $&vddv
let leak = 0
foreach vc 0.3 0.6 0.9
  alter Vc dc = $vc
  foreach s 1 2
    if $s = 1
      alter @Vupp[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      alter @Vupn[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      alter @Vdnp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      alter @Vdnn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
    else
      alter @Vupp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
      alter @Vupn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      alter @Vdnp[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
      alter @Vdnn[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
    end
    op
    let tmp = abs(i(Vm))
    set pl = $curplot
    setplot const
    let a = {$pl}.tmp
    destroy $pl
    if a > leak
      let leak = a
    end
  end
end
let cp_leak_na = leak*1e9
echo "cp_leak_na = $&cp_leak_na"

* supply at code 1, idle, vctl 0.6
alter @Ven[pulse] = [ $&vddv $&vddv 2n 100p 100p 1 2 ]
alter Vi1 dc = 0
alter Vc dc = 0.6
alter @Vupp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
alter @Vupn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
alter @Vdnp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
alter @Vdnn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
op
let tmp = 0 - i(Vdd)
let tmp2 = v(vctl)
set pl = $curplot
setplot const
let cp_idd_ua = {$pl}.tmp*1e6
destroy $pl
let cp_power_uw = cp_idd_ua*vddv
echo "cp_idd_ua = $&cp_idd_ua"
echo "cp_power_uw = $&cp_power_uw"

* ---- transient: pulse trains, code 1
* Ten pulses at 5 GHz from td = 1 ns, 20 ps edges, flat top = width - 20 ps, so the
* width between the 50% points of the differential input is 50 or 100 ps. The charge
* window runs from 50 ps before the first pulse until vctl has settled back (8 ns after
* the last, six lpf time constants): so the charge that sits on the pump's own output
* capacitance while vctl is raised is counted too, as the loop sees it.
let td = 1e-9
let per = 200e-12
let t_a = td - 50e-12
let t_b = td + 10*per + 8e-9
let ratios = vector(4)
alter Rc = 1e12
let n = 0
foreach w 50 100
  let pw = ($w - 20)*1e-12
  foreach s 1 2
    if $s = 1
      alter @Vupp[pulse] = [ $&vl $&vh $&td 20p 20p $&pw $&per 10 ]
      alter @Vupn[pulse] = [ $&vh $&vl $&td 20p 20p $&pw $&per 10 ]
      alter @Vdnp[pulse] = [ $&vl $&vl $&td 20p 20p $&pw $&per 10 ]
      alter @Vdnn[pulse] = [ $&vh $&vh $&td 20p 20p $&pw $&per 10 ]
    else
      alter @Vupp[pulse] = [ $&vl $&vl $&td 20p 20p $&pw $&per 10 ]
      alter @Vupn[pulse] = [ $&vh $&vh $&td 20p 20p $&pw $&per 10 ]
      alter @Vdnp[pulse] = [ $&vl $&vh $&td 20p 20p $&pw $&per 10 ]
      alter @Vdnn[pulse] = [ $&vh $&vl $&td 20p 20p $&pw $&per 10 ]
    end
    tran 1p 11n 0 2p
    meas tran iidle avg i(Vm) from=0.3n to=0.95n
    meas tran qwin integ i(Vm) from=$&t_a to=$&t_b
    let tmp = (qwin - iidle*(t_b - t_a))/10
    let tmp2 = vecmax(v(vctl))
    let tmp3 = vecmin(v(vctl))
    set pl = $curplot
    setplot const
    let qp = {$pl}.tmp
    let vmax = {$pl}.tmp2
    let vmin = {$pl}.tmp3
    destroy $pl
    if $s = 1
      let ratios[n] = qp/(istep_up*$w*1e-12)
    else
      let ratios[n] = 0 - qp/(istep_dn*$w*1e-12)
    end
    let qfc = qp*1e15
    echo "#  width $w ps, side $s (1 up, 2 dn): charge per pulse $&qfc fC, vctl $&vmin to $&vmax V"
    let n = n + 1
  end
end
let r1 = ratios[0]
let r2 = ratios[1]
let r3 = ratios[2]
let r4 = ratios[3]
echo "cp_charge_ratio_50ps_up = $&r1"
echo "cp_charge_ratio_50ps_dn = $&r2"
echo "cp_charge_ratio_100ps_up = $&r3"
echo "cp_charge_ratio_100ps_dn = $&r4"

* ---- en steps from 0 to 1 at 2 ns, inputs idle, code 1, lpf load: the disturbance of
* vctl while the pump's sources and the error amplifiers settle
alter @Vupp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
alter @Vupn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
alter @Vdnp[pulse] = [ $&vl $&vl 1n 20p 20p 30p 200p 10 ]
alter @Vdnn[pulse] = [ $&vh $&vh 1n 20p 20p 30p 200p 10 ]
alter @Ven[pulse] = [ 0 $&vddv 2n 100p 100p 1 2 ]
tran 10p 42n 0 10p
meas tran v0 find v(vctl) at=1.9n
meas tran vmx max v(vctl) from=2n to=42n
meas tran vmn min v(vctl) from=2n to=42n
meas tran qen integ i(Vm) from=2n to=42n
let tmp = 1e3*max(abs(vmx - v0), abs(vmn - v0))
let tmp2 = qen*1e15
set pl = $curplot
setplot const
let cp_en_step_mv = {$pl}.tmp
let cp_en_step_fc = {$pl}.tmp2
destroy $pl
echo "cp_en_step_mv = $&cp_en_step_mv"
echo "cp_en_step_fc = $&cp_en_step_fc"
.endc
.end
