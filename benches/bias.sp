* bias bench: vcm and vref, their ratios to the supplies, the currents, and the output impedances.
*
* x1 is the block as the lane uses it, with no load. x2 is a second copy whose vcm and vref each
* sink 10 uA (bench current sources): the droop over 10 uA is the Thevenin resistance. The AC run
* drives a 1 A AC current into x1's vcm and vref in turn (the sources in the deck are ideal
* bench parts), so |v| is the node's impedance.
*
* Figures (from the schematic):
*   bias_vcm_v, bias_vref_v           the voltages, no load
*   bias_vcm_ratio                    vcm / vcc (0.46 wanted)
*   bias_vref_ratio                   vref / vdd (0.5 wanted)
*   bias_i_vcc_ua, bias_i_vdd_ua      the currents the block draws from each supply
*   bias_power_uw                     vcc and vdd power together
*   bias_vcm_rth_kohm, bias_vref_rth_kohm   droop per 10 uA drawn
*   bias_zvcm_1g_ohm                  |Z| of vcm at 1 GHz (the termination's common-mode return)
*   bias_zvref_8m_ohm                 |Z| of vref at 8 MHz (the loop's bandwidth)
.include header.spice
.include cells.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
x1 vcm vref vcc vdd 0 bias
x2 vcm2 vref2 vcc vdd 0 bias
il1 vcm2 0 10u
il2 vref2 0 10u
iac1 0 vcm dc 0 ac 0
iac2 0 vref dc 0 ac 0

.control
op
let ivcc = -i(vcc) * 1e6 / 2
let ivdd = -i(vdd) * 1e6 / 2
let pw = ivcc * {vcc} + ivdd * {vdd}
let rcm = (v(vcm) - v(vcm2)) / 10e-6 / 1e3
let rrf = (v(vref) - v(vref2)) / 10e-6 / 1e3
let rcmr = v(vcm) / {vcc}
let rrfr = v(vref) / {vdd}
echo bias_vcm_v = "$&v(vcm)"
echo bias_vref_v = "$&v(vref)"
echo bias_vcm_ratio = "$&rcmr"
echo bias_vref_ratio = "$&rrfr"
echo bias_i_vcc_ua = "$&ivcc"
echo bias_i_vdd_ua = "$&ivdd"
echo bias_power_uw = "$&pw"
echo bias_vcm_rth_kohm = "$&rcm"
echo bias_vref_rth_kohm = "$&rrf"
alter iac1 ac = 1
ac lin 1 1e9 1e9
let zc = mag(v(vcm))
echo bias_zvcm_1g_ohm = "$&zc"
alter iac1 ac = 0
alter iac2 ac = 1
ac lin 1 8e6 8e6
let zr = mag(v(vref))
echo bias_zvref_8m_ohm = "$&zr"
.endc
.end
