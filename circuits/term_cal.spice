* term_cal: termination calibration front end: a replica of one termination slice, a matched
* pair of current sinks, and a StrongARM decision against the bench precision resistor on rext.
*
* Topology: the replica is one slice of one term leg (term draws each leg as eight identical
* slices in parallel), so it is 8 x 50 ohm when the termination is at 50 ohm a leg: rppd rm in
* parallel with the five binary branches, each a resistor rbk (rhigh for bits 0..2, rppd for 3
* and 4) and an lv PMOS switch, the same materials and geometries as one slice of term, with the switch gates driven by the same inverters from trim_0..trim_4. The
* replica's common-mode end (the switches' sources) is vdd, its other end node rep. An NMOS
* mirror sinks equal currents from rep and from rext (the bench resistor runs from rext to vdd);
* its reference is an rppd from vdd into a diode-connected NMOS. sa_comp compares v(rext) with
* v(rep) on each rising edge of clk; two inverters drive cmp.
*
* Ports: rext trim_0 trim_1 trim_2 trim_3 trim_4 clk cmp vdd vss
*   rext     to the bench precision resistor R_ext, whose other end is this block's vdd (Kelvin:
*            any drop between the two vdd ends reads as a resistance error of dV / 0.31 V at tt).
*            R_ext = 397 ohm (8 x 49.6 ohm, E192 0.1%): the search keeps the highest code whose
*            replica is still above R_ext, so the replica ends 0 to 1 step (0.9%) above it,
*            centred near 8 x 49.85 ohm.
*   trim_k   CMOS, the same code as term's (trim_k = 1 switches branch k in).
*   clk      CMOS; the comparator decides on each rising edge (125 MHz or slower).
*   cmp      CMOS; 1 = v(rext) > v(rep) = the replica (so the termination) is above target:
*            raise the code. 0 = at or below target. Valid from 2.5 ns after a rising clock
*            edge (slow corner) until the next one.
*   vdd, vss 1.2 V and ground.
*
* Gate drive of the replica's switches: in term the switches' sources sit at vcm (0.46 vcc,
* 1.09 to 1.21 V) and their gates at vss; here their sources sit at vdd (1.14 to 1.26 V) and their
* gates at vss, so |Vgs| is larger by vdd - vcm = 0.05 V at each corner of the specification
* (4.6 to 5.6% less switch resistance, measured on a 10 um device; under 0.3% of the leg, since
* the switches are a tenth to a fifth of branches that carry at most a quarter of the
* conductance). Their Vds is 25 to 50 mV (the replica carries 0.31 V), which adds back 1.5 to 3%.
* The switch spread over corners (+34% / -27%) is what the replica tracks.
*
* Sizes:
*   replica: rm rppd w = 4 um, l = 6.9 um (about 460 ohm); rb0..rb2 rhigh w = 0.5 um,
*     l = 11.51 / 5.707 / 2.804 um; rb3, rb4 rppd w = 0.5 um, l = 7.89 / 3.81 um; switches lv
*     PMOS l = 0.13 um, w = 0.5 / 1 / 2 / 2 / 4 um in fingers of 0.5 / 1 / 1 / 1 / 1 um: one
*     eighth of term's, the same materials and geometries as one of its slices.
*   current: 0.78 mA in each sink at tt (0.60 slow, 0.98 fast), so 0.31 V across the replica and
*     R_ext at balance (0.24 to 0.39 V): an input offset of 2.5 mV (the comparator's, rms over
*     mismatch samples, from its bench) is 0.8% of resistance at tt, 1% at slow. Both sinks see
*     the same Vds at balance, so their output resistance cancels.
*   sinks mn1 (rep) and mn2 (rext): lv NMOS w = 64 um, l = 2 um (32 fingers), Vgs 0.60 V at tt
*     (Vov about 0.22 V); 128 um2 each, so the kit's 3.9 mV um / sqrt(WL) gives 0.5 mV of Vt
*     difference and about 0.45% of current mismatch (one sigma), 0.45% of resistance.
*   reference: mnr w = 8 um, l = 2 um (an eighth of a sink) carrying about 97 uA from rref, rppd
*     w = 1 um, l = 24.6 um, about 6.4 kohm: (vdd - Vgs) / rref. The current follows vdd and
*     1/rsh; R_ext does not, so the drop at balance moves with the corner (above), and the
*     comparator's common mode, vdd less the drop, stays at 0.87 to 0.91 V.
*   filter: cap_cmim 0.5 pF (w = l = 18 um) from rep and from rext to vdd: with about 400 ohm
*     each they settle in 0.2 ns after a code change and soak up the comparator's kickback;
*     equal on both inputs.
*   inverters (trim and cmp): nmos 0.5/0.13, pmos 1/0.13.
*   wire: 10 fF (100 um) on rep, rext, clk and cmp.
* Supply current at tt (term bench, with the clock at 125 MHz): 1.56 mA in the two sinks, 0.1 mA
* in the reference, some 50 uA of comparator switching: about 1.7 mA, 2.1 mW, all the time (the
* block has no enable; about 1.3 mA slow, 2.2 mA fast).
.subckt term_cal rext trim_0 trim_1 trim_2 trim_3 trim_4 clk cmp vdd vss
* replica slice, common-mode end at vdd
xrm rep vdd vss rppd w=4e-6 l=6.9e-6 b=0
xrb0 rep nb0 vss rhigh w=0.5e-6 l=11.51e-6 b=0
xrb1 rep nb1 vss rhigh w=0.5e-6 l=5.707e-6 b=0
xrb2 rep nb2 vss rhigh w=0.5e-6 l=2.804e-6 b=0
xrb3 rep nb3 vss rppd w=0.5e-6 l=7.89e-6 b=0
xrb4 rep nb4 vss rppd w=0.5e-6 l=3.81e-6 b=0
xs0 nb0 g0 vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1
xs1 nb1 g1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xs2 nb2 g2 vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=2
xs3 nb3 g3 vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=2
xs4 nb4 g4 vdd vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=4
* switch gate drivers, as in term: g_k = not trim_k
xin0 g0 trim_0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xip0 g0 trim_0 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xin1 g1 trim_1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xip1 g1 trim_1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xin2 g2 trim_2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xip2 g2 trim_2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xin3 g3 trim_3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xip3 g3 trim_3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xin4 g4 trim_4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xip4 g4 trim_4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* current reference and matched sinks
xrref vdd nref vss rppd w=1e-6 l=24.6e-6 b=0
xmnr nref nref vss vss sg13_lv_nmos w=8e-6 l=2e-6 ng=4
xmn1 rep nref vss vss sg13_lv_nmos w=64e-6 l=2e-6 ng=32
xmn2 rext nref vss vss sg13_lv_nmos w=64e-6 l=2e-6 ng=32
* input filters, equal on both comparator inputs
xcf1 rep vdd cap_cmim w=18e-6 l=18e-6
xcf2 rext vdd cap_cmim w=18e-6 l=18e-6
* decision: outp = 1 when v(rext) > v(rep)
xcmp rext rep clk cp cn vdd vss sa_comp
xbo1 cb cp vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xbo2 cb cp vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xbo3 cmp cb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xbo4 cmp cb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* equal load on the comparator's other output
xbo5 cbn cn vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xbo6 cbn cn vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* wire loads
Ccw1 rep vss {10e-15*cap_cpara}
Ccw2 rext vss {10e-15*cap_cpara}
Ccw3 clk vss {10e-15*cap_cpara}
Ccw4 cmp vss {10e-15*cap_cpara}
Ccg0 g0 vss {2e-15*cap_cpara}
Ccg1 g1 vss {2e-15*cap_cpara}
Ccg2 g2 vss {2e-15*cap_cpara}
Ccg3 g3 vss {2e-15*cap_cpara}
Ccg4 g4 vss {2e-15*cap_cpara}
.ends term_cal
