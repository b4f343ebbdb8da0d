* lpf bench: the loop node's impedance, alone and with the charge pump on it
*
* A bench AC current of 1 A into vctl, vref held at 0.6 V by a bench source: v(vctl) is the
* impedance Z(f) of the node. Copy 1 is the lpf alone; copy 2 has the charge pump (cp,
* code 1, en = 1, inputs idle at level L) on vctl too, so its output resistance and
* capacitance load the node as in the lane; copy 3 has the pump and the tune block's input on it
* (tune's outputs held at 0.45 V, the VCO pins' level, as the model's tune deck has them): the node
* as the loop sees it.
*   lpf_r_ohm         |Z| at 1 kHz, the lpf alone (the resistor).
*   lpf_c_pf          the ripple capacitance, 1 / (2 pi f3db R), the lpf alone.
*   lpf_pole_mhz      -3 dB frequency of Z, the lpf alone.
*   lpf_phase_8mhz_deg  phase of Z at 8 MHz, the lpf alone: the phase the ripple pole
*                     costs at the loop bandwidth.
*   lpf_r_with_cp_ohm, lpf_pole_with_cp_mhz: the same with the pump on the node.
*   lpf_pole_loaded_mhz  -3 dB frequency of Z with the pump and tune on the node (copy 3): the loop
*                     limits' lpf_pole_extracted row.
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vref vref 0 0.6
I1 0 v1 dc 0 ac 1
X1 v1 vref 0 lpf
I2 0 v2 dc 0 ac 1
X2 v2 vref 0 lpf
Vupp upp 0 0.6
Vupn upn 0 0.8
Vdnp dnp 0 0.6
Vdnn dnn 0 0.8
Ven en 0 {vdd}
Vi0 icp0 0 {vdd}
Vi1 icp1 0 0
XP upp upn dnp dnn v2 icp0 icp1 en vdd 0 cp
I3 0 v3 dc 0 ac 1
X3 v3 vref 0 lpf
XP3 upp upn dnp dnn v3 icp0 icp1 en vdd 0 cp
Vf3 if3 0 0.45
Vc3 ic3 0 0.45
XT3 v3 vref if3 ic3 vdd 0 tune

.control
set noaskquit
ac dec 50 1e3 1e10
let z1 = abs(v(v1))
let z2 = abs(v(v2))
let z3 = abs(v(v3))
meas ac r1 find z1 at=1e3
meas ac r2 find z2 at=1e3
meas ac r3 find z3 at=1e3
let lim1 = r1/sqrt(2)
let lim2 = r2/sqrt(2)
let lim3 = r3/sqrt(2)
meas ac f1 when z1=lim1 fall=1
meas ac f2 when z2=lim2 fall=1
meas ac f3 when z3=lim3 fall=1
let ph = 180/pi*cph(v(v1))
meas ac ph8 find ph at=8e6
let tmp = r1
let tmp2 = r2
let tmp3 = f1
let tmp4 = f2
let tmp5 = ph8
let tmp6 = f3
set pl = $curplot
setplot const
let lpf_r_ohm = {$pl}.tmp
let lpf_r_with_cp_ohm = {$pl}.tmp2
let lpf_pole_mhz = {$pl}.tmp3/1e6
let lpf_pole_with_cp_mhz = {$pl}.tmp4/1e6
let lpf_phase_8mhz_deg = {$pl}.tmp5
let lpf_pole_loaded_mhz = {$pl}.tmp6/1e6
let lpf_c_pf = 1e12/(2*pi*lpf_pole_mhz*1e6*lpf_r_ohm)
echo "lpf_r_ohm = $&lpf_r_ohm"
echo "lpf_c_pf = $&lpf_c_pf"
echo "lpf_pole_mhz = $&lpf_pole_mhz"
echo "lpf_phase_8mhz_deg = $&lpf_phase_8mhz_deg"
echo "lpf_r_with_cp_ohm = $&lpf_r_with_cp_ohm"
echo "lpf_pole_with_cp_mhz = $&lpf_pole_with_cp_mhz"
echo "lpf_pole_loaded_mhz = $&lpf_pole_loaded_mhz"
.endc
.end
