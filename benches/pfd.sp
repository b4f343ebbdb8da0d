* pfd bench: up and dn widths against the phase offset at 125 MHz, dead zone, reset pulse
*
* ref and fdiv are 125 MHz bench pulses (0 to vdd, 50 ps edges, 50% duty), ref's first
* rising edge at 2 ns; the offset is t(fdiv) - t(ref) (> 0: ref leads, so up is the wide
* pulse). One run per offset, 14 ns; widths are read at vdd/2 on the second cycle (ref edge
* at 10 ns). up and dn each drive 20 fF (the logic's input and wire).
*   pfd_up_ps_X, pfd_dn_ps_X: widths at offset X = m1000, m100, 0, p100, p1000 ps.
*   pfd_gain_X: (net(+X) - net(-X)) / 2X with net = up - dn, for X = 5, 10, 100, 1000 ps
*     (1 for an ideal detector; a dead zone gives near 0 at the small offsets).
*   pfd_dead_zone_ps: the largest tested |offset| (5, 10, 20 ps) at which |net| is under
*     half the offset; 0 when every tested offset comes through (no dead zone down to 5 ps).
*   pfd_reset_ps: width of the internal reset pulse (x1.rst) at zero offset.
*   pfd_swing_frac: the lower of the peak up and peak dn at zero offset, over vdd.
*   pfd_power_uw: vdd power averaged from 9 to 14 ns at zero offset (one pulse pair).
*   pfd_static_uw: vdd power averaged from 10 to 26 ns (two ref periods) with fdiv static at 0 (div40 off:
*     the lane's reference loop after the handover) and ref running; a last run of 26 ns.
*   pfd_static_up_v, pfd_static_dn_v: up's least and dn's largest value over 10..26 ns in that run (up
*     set by ref's first edge and held, dn low: the flops' reset needs both).
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 2n 50p 50p 3.95n 8n)
Vfd fdiv 0 PULSE(0 {vdd} 2n 50p 50p 3.95n 8n)
X1 ref fdiv up dn vdd 0 pfd
Cu up 0 20f
Cd dn 0 20f
* both flops start cleared (the detector has no reset pin; the logic ignores its first cycle)
.ic v(x1.upi)=0 v(x1.dni)=0

.control
set noaskquit
op
let tmp = v(vdd)
set pl = $curplot
setplot const
let vddv = {$pl}.tmp
destroy $pl
let vh = vddv/2
let offs = vector(11)
let ups = vector(11)
let dns = vector(11)
* offsets in ps, in this order
let offs[0] = 0
let offs[1] = 5
let offs[2] = -5
let offs[3] = 10
let offs[4] = -10
let offs[5] = 20
let offs[6] = -20
let offs[7] = 100
let offs[8] = -100
let offs[9] = 1000
let offs[10] = -1000
let k = 0
while k < 11
  let tdf = 2e-9 + offs[k]*1e-12
  alter @Vfd[pulse] = [ 0 $&vddv $&tdf 50p 50p 3.95n 8n ]
  tran 1p 14n 0 3p
  meas tran wup trig v(up) val=$&vh rise=1 td=8.5n targ v(up) val=$&vh fall=1 td=8.5n
  meas tran wdn trig v(dn) val=$&vh rise=1 td=8.5n targ v(dn) val=$&vh fall=1 td=8.5n
  let tmp = wup
  let tmp2 = wdn
  if k = 0
    meas tran wrst trig v(x1.rst) val=$&vh rise=1 td=8.5n targ v(x1.rst) val=$&vh fall=1 td=8.5n
    meas tran vupmax max v(up) from=8.5n to=16n
    meas tran vdnmax max v(dn) from=8.5n to=16n
    meas tran iavg avg i(Vdd) from=9n to=14n
    let tmp3 = wrst
    let tmp4 = vupmax
    let tmp5 = vdnmax
    let tmp6 = 0 - iavg
  end
  set pl = $curplot
  setplot const
  let ups[k] = {$pl}.tmp
  let dns[k] = {$pl}.tmp2
  if k = 0
    let wreset = {$pl}.tmp3
    let vumax = {$pl}.tmp4
    let vdmax = {$pl}.tmp5
    let idd = {$pl}.tmp6
  end
  destroy $pl
  let a = offs[k]
  let b = ups[k]*1e12
  let cc = dns[k]*1e12
  echo "#  offset $&a ps: up $&b ps, dn $&cc ps"
  let k = k + 1
end
let net = (ups - dns)*1e12
let pfd_up_ps_0 = ups[0]*1e12
let pfd_dn_ps_0 = dns[0]*1e12
let pfd_up_ps_p100 = ups[7]*1e12
let pfd_dn_ps_p100 = dns[7]*1e12
let pfd_up_ps_m100 = ups[8]*1e12
let pfd_dn_ps_m100 = dns[8]*1e12
let pfd_up_ps_p1000 = ups[9]*1e12
let pfd_dn_ps_p1000 = dns[9]*1e12
let pfd_up_ps_m1000 = ups[10]*1e12
let pfd_dn_ps_m1000 = dns[10]*1e12
let pfd_gain_5ps = (net[1] - net[2])/10
let pfd_gain_10ps = (net[3] - net[4])/20
let pfd_gain_100ps = (net[7] - net[8])/200
let pfd_gain_1000ps = (net[9] - net[10])/2000
let dz = 0
let j = 1
while j < 7
  if abs(net[j]) < abs(offs[j])/2
    if abs(offs[j]) > dz
      let dz = abs(offs[j])
    end
  end
  let j = j + 1
end
let pfd_reset_ps = wreset*1e12
let pfd_swing_frac = vumax/vddv
if vdmax < vumax
  let pfd_swing_frac = vdmax/vddv
end
let pfd_power_uw = idd*vddv*1e6
* fdiv static (div40 off), ref running
alter @Vfd[pulse] = [ 0 0 2n 50p 50p 3.95n 8n ]
tran 1p 26n 0 3p
meas tran istat avg i(Vdd) from=10n to=26n
meas tran upst min v(up) from=10n to=26n
meas tran dnst max v(dn) from=10n to=26n
let tmp7 = 0 - istat
let tmp8 = upst
let tmp9 = dnst
set pl = $curplot
setplot const
let pfd_static_uw = {$pl}.tmp7*vddv*1e6
let pfd_static_up_v = {$pl}.tmp8
let pfd_static_dn_v = {$pl}.tmp9
destroy $pl
echo "pfd_up_ps_0 = $&pfd_up_ps_0"
echo "pfd_dn_ps_0 = $&pfd_dn_ps_0"
echo "pfd_up_ps_p100 = $&pfd_up_ps_p100"
echo "pfd_dn_ps_p100 = $&pfd_dn_ps_p100"
echo "pfd_up_ps_m100 = $&pfd_up_ps_m100"
echo "pfd_dn_ps_m100 = $&pfd_dn_ps_m100"
echo "pfd_up_ps_p1000 = $&pfd_up_ps_p1000"
echo "pfd_dn_ps_p1000 = $&pfd_dn_ps_p1000"
echo "pfd_up_ps_m1000 = $&pfd_up_ps_m1000"
echo "pfd_dn_ps_m1000 = $&pfd_dn_ps_m1000"
echo "pfd_gain_5ps = $&pfd_gain_5ps"
echo "pfd_gain_10ps = $&pfd_gain_10ps"
echo "pfd_gain_100ps = $&pfd_gain_100ps"
echo "pfd_gain_1000ps = $&pfd_gain_1000ps"
echo "pfd_dead_zone_ps = $&dz"
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_swing_frac = $&pfd_swing_frac"
echo "pfd_power_uw = $&pfd_power_uw"
echo "pfd_static_uw = $&pfd_static_uw"
echo "pfd_static_up_v = $&pfd_static_up_v"
echo "pfd_static_dn_v = $&pfd_static_dn_v"
.endc
.end
