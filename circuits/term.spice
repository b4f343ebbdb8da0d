* term: trimmed differential input termination, 100 ohm, two 50 ohm legs to the common mode.
*
* Topology: each leg (inp to vcm, inn to vcm) is a fixed rppd (rm) in parallel with five
* binary-weighted branches, each a resistor (rb0..rb4) in series with an lv PMOS switch on the
* vcm side. Five inverters in the block turn the trim inputs into the switch gates, shared by
* both legs. Each leg is drawn as eight identical slices of 400 ohm in parallel (every resistor
* m = 8 of one geometry, every switch 8 times the slice's width and fingers), so that term_cal's
* replica, one slice, tracks the leg in sheet resistance, head resistance and switch resistance.
*
* Ports: inp inn vcm trim_0 trim_1 trim_2 trim_3 trim_4 vdd vss
*   inp, inn   the pad nodes (through pad_esd), at vcm with up to +-0.2 V of signal.
*   vcm        the common mode, 0.46 vcc (1.09 to 1.21 V over corners), held by bias.
*   trim_k     CMOS (0 / vdd), LSB first. trim_k = 1 switches branch k of both legs in.
*   vdd, vss   1.2 V CMOS supply (inverters, PMOS wells), ground (resistor substrate).
*
* Code: c = sum trim_k 2^k. Each leg's conductance is G(c) = Gm + sum trim_k 2^k Gb, branch k
* being 2^k times the LSB branch at tt, so rdiff = 2 / G(c) falls monotonically as c rises:
* code 0 is the highest resistance, code 31 the lowest. The code sweep (DC, vcm from a source)
* gives rdiff 116.2 ohm at code 0, 99.5 at code 15 and 86.2 at code 31 at tt (128.8 / 110.4 /
* 96.2 slow, 104.7 / 88.6 / 76.5 fast), steps of 0.84 to 1.12% at tt; every step is positive at
* the three corners (at least 0.37%, at fast's 7 -> 8). The calibration lands on code 15 at tt,
* 27 slow and 4 fast (term bench, no mismatch).
*
* Branch resistors: bits 0..2 are rhigh, bits 3..4 rppd. The LSB branches must be tens of kohm,
* and rppd at its minimum width (0.5 um) would need 9 to 37 um2 a slice for them, whose
* capacitance to substrate hangs on the pads: with all branches rppd (and full-width MSB switches)
* the block showed 104 fF a side at 5 GHz at code 15, against 48 fF as drawn here, and the pad
* bench's return loss was 12.8 dB at tt. rhigh at 0.5 um needs a fifth of the area. rhigh's corners differ
* from rppd's (+5% slow at 100 C, -20% fast at 0 C, against rppd's +11.6% and -10.4%): bits 0..2
* together stay below bit 3 (at most 7.84 LSB at fast), so the code stays monotonic, and the
* replica uses the same materials, so the calibration tracks either.
*
* Switches: lv PMOS, l = 0.13 um. Their source and drain sit at vcm, so a gate at vss gives
* |Vgs| = vcm (1.09 to 1.21 V) and a gate at vdd turns them off (Vgs = vdd - vcm, about
* +0.05 V). NMOS gated at vdd would have only vdd - vcm of drive. Wells at vdd: the body sits
* 0.05 V above the source; the off switch's drain follows the pad up to vcm + 0.2 V, at most
* 0.15 V above the well, and the largest terminal difference is the gate's 1.26 V at the fast
* corner, inside the 1.32 V limit of lv devices. The switch on the vcm side keeps its drain and
* gate capacitance behind the branch resistor, away from the pad.
*
* Sizes (one slice; the leg is eight of them; Ron about 2.1 kohm um at tt, +34% slow, -27% fast):
*   rm   rppd w = 4 um, l = 6.9 um, about 460 ohm (57.5 ohm a leg): code 0 stays above 50 ohm a
*        leg at the fast corner (rppd -10%), so the calibration always has codes on both sides.
*   branch k in all (resistor and switch) 41.8 kohm / 2^k, so one code step is 0.19 mS a leg at
*        tt (0.95% of 20 mS); 31 steps cover the 4.4 mS that the leg lacks at the slow corner
*        (rppd +11.6%, switches +34%) with 3.8% to spare, and code 0 is 4.7% above at fast.
*   rb0..rb2 rhigh w = 0.5 um, l = 11.51 / 5.707 / 2.804 um (37.6 / 18.8 / 9.4 kohm, heads
*        included), with switches w = 0.5 / 1 / 2 um (4.2 / 2.1 / 1.05 kohm: a tenth of the branch).
*   rb3, rb4 rppd w = 0.5 um, l = 7.89 / 3.81 um (4.17 / 2.09 kohm), with switches w = 2 / 4 um
*        (1.05 / 0.52 kohm: a fifth of the branch, half the width a tenth would need, to halve
*        the drain capacitance that an off MSB switch hangs behind 260 to 520 ohm on the pad).
*   Switch fingers: 0.5 um for bit 0, 1 um for the others.
*   inverters: nmos 0.5/0.13, pmos 1/0.13; they only hold static gates (about 60 fF of switch
*        gate for bit 4).
*   wire: each switch gate net runs to both legs, 100 um (10 fF); vcm inside the block 50 um
*        (5 fF). inp and inn get no wire here: the lane adds the wire from the pads.
* Capacitance a side (differential mode, AC of the block alone at 5 GHz, tt): 78 fF at code 0,
* 48 fF at code 15, 29 fF at code 31 (42 fF slow at code 26, 70 fF fast at code 4).
.subckt term inp inn vcm trim_0 trim_1 trim_2 trim_3 trim_4 vdd vss
* fixed legs
xrmp inp vcm vss rppd w=4e-6 l=6.9e-6 b=0 m=8
xrmn inn vcm vss rppd w=4e-6 l=6.9e-6 b=0 m=8
* branch resistors, inp side
xrp0 inp np0 vss rhigh w=0.5e-6 l=11.51e-6 b=0 m=8
xrp1 inp np1 vss rhigh w=0.5e-6 l=5.707e-6 b=0 m=8
xrp2 inp np2 vss rhigh w=0.5e-6 l=2.804e-6 b=0 m=8
xrp3 inp np3 vss rppd w=0.5e-6 l=7.89e-6 b=0 m=8
xrp4 inp np4 vss rppd w=0.5e-6 l=3.81e-6 b=0 m=8
* branch resistors, inn side
xrn0 inn nn0 vss rhigh w=0.5e-6 l=11.51e-6 b=0 m=8
xrn1 inn nn1 vss rhigh w=0.5e-6 l=5.707e-6 b=0 m=8
xrn2 inn nn2 vss rhigh w=0.5e-6 l=2.804e-6 b=0 m=8
xrn3 inn nn3 vss rppd w=0.5e-6 l=7.89e-6 b=0 m=8
xrn4 inn nn4 vss rppd w=0.5e-6 l=3.81e-6 b=0 m=8
* switches, inp side (d g s b): on when g_k is at vss
xsp0 np0 g0 vcm vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=8
xsp1 np1 g1 vcm vdd sg13_lv_pmos w=8e-6 l=0.13e-6 ng=8
xsp2 np2 g2 vcm vdd sg13_lv_pmos w=16e-6 l=0.13e-6 ng=16
xsp3 np3 g3 vcm vdd sg13_lv_pmos w=16e-6 l=0.13e-6 ng=16
xsp4 np4 g4 vcm vdd sg13_lv_pmos w=32e-6 l=0.13e-6 ng=32
* switches, inn side
xsn0 nn0 g0 vcm vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=8
xsn1 nn1 g1 vcm vdd sg13_lv_pmos w=8e-6 l=0.13e-6 ng=8
xsn2 nn2 g2 vcm vdd sg13_lv_pmos w=16e-6 l=0.13e-6 ng=16
xsn3 nn3 g3 vcm vdd sg13_lv_pmos w=16e-6 l=0.13e-6 ng=16
xsn4 nn4 g4 vcm vdd sg13_lv_pmos w=32e-6 l=0.13e-6 ng=32
* gate drivers: g_k = not trim_k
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
* wire loads
Ccg0 g0 vss {10e-15*cap_cpara}
Ccg1 g1 vss {10e-15*cap_cpara}
Ccg2 g2 vss {10e-15*cap_cpara}
Ccg3 g3 vss {10e-15*cap_cpara}
Ccg4 g4 vss {10e-15*cap_cpara}
Ccvcm vcm vss {5e-15*cap_cpara}
.ends term
