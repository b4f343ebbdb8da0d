* sa_comp bench: input offset, clock-to-output delay and supply current of the StrongARM comparator.
*
* Both DUTs run at 125 MHz, term_cal's rate (8 ns period, clk high for 4 ns, 50 ps edges; clk rises
* at 4, 12, 20 ns ...), with their inputs at a
* common mode of 0.9 V, the level that term_cal gives them, and each output loaded by one inverter
* (nmos 0.5/0.13, pmos 1/0.13), as in term_cal.
*
* DUT1 (x1): the differential input is a triangle, -10 mV to +10 mV over 0..400 ns and back over
* 400..800 ns (0.4 mV per clock). The first rising edge of outp after 20 ns, and the first falling
* edge after 400 ns, give the input at which the decision flips going up and coming down.
* DUT2 (x2): a +-20 mV input that changes sign every clock period (a square wave at 62.5 MHz,
* changing 2 ns before each rising clock edge), so outp toggles on every edge.
*
* Figures:
*   sa_vos_up_mv    input (inp - inn) at the first outp rise on the upward ramp, mV
*   sa_vos_down_mv  the same at the first outp fall on the downward ramp, mV
*   sa_offset_mv    their mean: the input offset of this sample (run with --seed N for mismatch)
*   sa_hyst_mv      up minus down: memory left from one decision to the next (0 for a full reset)
*   sa_tcq_rise_ps, sa_tcq_fall_ps  DUT2: clk rising through vdd/2 to outp through vdd/2 (+-20 mV in:
*                   with the +-5 mV this deck used before, two of 30 mismatch seeds of the drawn cell at tt
*                   never toggled outp and stopped the run; the other 28 gave offsets of -6.4 to +0.4 mV)
*   sa_idd_ua       DUT1's mean supply current over the run at 125 MHz
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vsup1 vdd1 0 {vdd}
vsup2 vdd2 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)

* DUT1: triangle input around 0.9 V
vcm1 cm1 0 0.9
* inp = cm + d/2, inn = cm - d/2, from two sources fed by the same triangle
vp1 inp1 cm1 PWL(0 -5m 400n 5m 800n -5m)
vn1 inn1 cm1 PWL(0 5m 400n -5m 800n 5m)
x1 inp1 inn1 clk outp1 outn1 vdd1 0 sa_comp
xl1p lp1 outp1 0 0 sg13_lv_nmos w=0.5e-6 l=0.13e-6
xl1q lp1 outp1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xl1n ln1 outn1 0 0 sg13_lv_nmos w=0.5e-6 l=0.13e-6
xl1r ln1 outn1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6

* DUT2: +-20 mV square, changing at 2 ns (2 ns before the edge at 4 ns), 16 ns period
vcm2 cm2 0 0.9
vp2 inp2 cm2 PULSE(-10m 10m 2n 10p 10p 7.99n 16n)
vn2 inn2 cm2 PULSE(10m -10m 2n 10p 10p 7.99n 16n)
x2 inp2 inn2 clk outp2 outn2 vdd2 0 sa_comp
xl2p lp2 outp2 0 0 sg13_lv_nmos w=0.5e-6 l=0.13e-6
xl2q lp2 outp2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xl2n ln2 outn2 0 0 sg13_lv_nmos w=0.5e-6 l=0.13e-6
xl2r ln2 outn2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6

.control
tran 5p 800n 0 20p
let th = v(vdd)[0]/2
meas tran t_up when v(outp1)=$&th rise=1 td=20n
meas tran t_dn when v(outp1)=$&th fall=1 td=400n
let vd1 = v(inp1) - v(inn1)
meas tran vup find vd1 at=$&t_up
meas tran vdn find vd1 at=$&t_dn
* DUT2: input positive for the edge at 20 ns (changes at 18 ns), negative for the edge at 28 ns
meas tran tck1 when v(clk)=$&th rise=3
meas tran tq1 when v(outp2)=$&th rise=1 td=19.5n
meas tran tck2 when v(clk)=$&th rise=4
meas tran tq2 when v(outp2)=$&th fall=1 td=27.5n
meas tran ia avg i(vsup1) from=0 to=800n
let sa_vos_up_mv = vup*1000
let sa_vos_down_mv = vdn*1000
let sa_offset_mv = (vup+vdn)*500
let sa_hyst_mv = (vup-vdn)*1000
let sa_tcq_rise_ps = (tq1-tck1)*1e12
let sa_tcq_fall_ps = (tq2-tck2)*1e12
let sa_idd_ua = -ia*1e6
print sa_vos_up_mv sa_vos_down_mv sa_offset_mv sa_hyst_mv sa_tcq_rise_ps sa_tcq_fall_ps sa_idd_ua
.endc
.end
