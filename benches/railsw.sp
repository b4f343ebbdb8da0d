* railsw bench: the idle rail switch with a resistive load standing for its share of the lane's
* switched rail (about 8 mA at tt).
*
* Copy 1 (on, idle = 0) and copy 2 (off, idle = vdd): operating points. Copy 3: a transient,
* idle high (off) at the start, falling at 100 ns (wake), rising again at 200 ns (idle).
* The load is a bench resistor of 310 ohm (8.0 mA at the rail's tt level) on every copy.
*   sw_drop_mv        vcc - v(vsw), on, copy 1
*   sw_ron_ohm        the drop over the load current, on
*   sw_iload_ma       the load current, on
*   sw_ishift_ua      the current from vcc less the load's, on (the level shifter and buffer: leakage)
*   sw_off_v          v(vsw), off, copy 2 (the rail with the switch open)
*   sw_ioff_ua        the current from vcc, off (switch leakage and shifter), copy 2
*   sw_idd_off_na, sw_idd_on_na  the current from vdd (the input inverter), off and on
*   sw_gate_on_mv     the switch gate, on (the buffer's NMOS pulling it down)
*   sw_gate_off_v     the switch gate, off (the buffer's PMOS pulling it up to vcc)
*   sw_ton_ns         idle's fall to v(vsw) within 2 x the on drop of vcc, copy 3
*   sw_toff_ns        idle's rise to v(vsw) below vcc / 10 (the clamp and the load), copy 3
*   swd_drop_mv, swd_ron_ohm   copy 4 (the switch from vdd), on: vdd - v(vsw), and over the load current
*   swd_ton_ns, swd_toff_ns    copy 4, as copy 3's but to within twice its drop of vdd and below vdd / 10
*   sw_ecross_pj      energy from vcc in copy 3 over both edges beyond the load's (the crowbar while
*                     the switch and the clamp are both partly on, and the gates' charge)
.include header.spice
.include cells.spice

Vcc1 vcc1 0 {vcc}
Vcc2 vcc2 0 {vcc}
Vcc3 vcc3 0 {vcc}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vid1 id1 0 0
Vid2 id2 0 {vdd}
Vid3 id3 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd})
X1 id1 s1 vcc1 vdd1 0 railsw
X2 id2 s2 vcc2 vdd2 0 railsw
X3 id3 s3 vcc3 vdd3 0 railsw
R1 s1 0 310
R2 s2 0 310
R3 s3 0 310
* copy 4: the switch on vdd (its vcc pin at vdd), the lane's rail for the cml2cmos' CMOS stages,
* loaded by 1.5 kohm (0.8 mA); the same transient as copy 3
Vdd4 vdd4 0 {vdd}
X4 id3 s4 vdd4 vdd4 0 railsw
R4 s4 0 1500

.control
set noaskquit
op
let drop = v(vcc1) - v(s1)
let il = v(s1) / 310
let ish = -i(Vcc1) - il
let vof = v(s2)
let iof = -i(Vcc2)
let iddoff = -i(Vdd2)
let iddon = -i(Vdd1)
let vg = v(x1.gsw)
let vgo = v(x2.gsw)
let sw_drop_mv = drop * 1e3
let sw_ron_ohm = drop / il
let sw_iload_ma = il * 1e3
let sw_ishift_ua = ish * 1e6
let sw_off_v = vof
let sw_ioff_ua = iof * 1e6
let sw_idd_off_na = iddoff * 1e9
let sw_idd_on_na = iddon * 1e9
let sw_gate_on_mv = vg * 1e3
let sw_gate_off_v = vgo
echo "sw_drop_mv = $&sw_drop_mv"
echo "sw_ron_ohm = $&sw_ron_ohm"
echo "sw_iload_ma = $&sw_iload_ma"
echo "sw_ishift_ua = $&sw_ishift_ua"
echo "sw_off_v = $&sw_off_v"
echo "sw_ioff_ua = $&sw_ioff_ua"
echo "sw_idd_off_na = $&sw_idd_off_na"
echo "sw_idd_on_na = $&sw_idd_on_na"
echo "sw_gate_on_mv = $&sw_gate_on_mv"
echo "sw_gate_off_v = $&sw_gate_off_v"
let lim_on = v(vcc1) - 2 * drop
let lim_off = v(vcc1) / 10
set lon = $&lim_on
set loff = $&lim_off
tran 0.05n 300n 0 0.05n
meas tran dd4 find v(s4) at=150n
let swd_drop_mv = (v(vdd4)[0] - dd4) * 1e3
let swd_ron_ohm = (v(vdd4)[0] - dd4) / (dd4 / 1500)
echo "swd_drop_mv = $&swd_drop_mv"
echo "swd_ron_ohm = $&swd_ron_ohm"
let lim4on = v(vdd4)[0] - 2 * (v(vdd4)[0] - dd4)
let lim4off = v(vdd4)[0] / 10
set l4on = $&lim4on
set l4off = $&lim4off
meas tran ton4 when v(s4)=$l4on rise=1
meas tran toff4 when v(s4)=$l4off fall=1 from=200n
let swd_ton_ns = (ton4 - 100e-9) * 1e9
let swd_toff_ns = (toff4 - 200e-9) * 1e9
echo "swd_ton_ns = $&swd_ton_ns"
echo "swd_toff_ns = $&swd_toff_ns"

meas tran ton when v(s3)=$lon rise=1
meas tran toff when v(s3)=$loff fall=1 from=200n
let sw_ton_ns = (ton - 100e-9) * 1e9
let sw_toff_ns = (toff - 200e-9) * 1e9
echo "sw_ton_ns = $&sw_ton_ns"
echo "sw_toff_ns = $&sw_toff_ns"
let pin = -i(Vcc3) * v(vcc3)
let pload = v(s3) * v(s3) / 310
let pex = pin - pload
meas tran eon integ pex from=95n to=190n
meas tran eoff integ pex from=195n to=290n
let sw_ecross_pj = (eon + eoff) * 1e12
echo "sw_ecross_pj = $&sw_ecross_pj"
.endc
.end
