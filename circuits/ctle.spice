* ctle: one-stage continuous-time linear equaliser, npn13G2 differential pair with split tails and
* source (emitter) degeneration, cascoded, rppd loads to vcc.
*
* Topology: pair xq1 (base inp) and xq2 (base inn), each emitter on its own tail (xmt1, xmt2);
* between the emitters the degeneration, rppd Rs (xrs) in parallel with cap_cmim Cs (xcs): Rs sets
* the DC gain, Cs shorts it above the zero 1/(2 pi Rs Cs) and gives the peaking. Common-base
* cascodes (xqc1, xqc2) on the collectors, their bases on a divider of vcc (xrb1, xrb2, bypassed by
* xcb); rppd loads (xrl1, xrl2) to vcc. The tails are lv NMOS mirrored (10:1) from a reference
* branch inside the block: rppd xrr from vcc into the diode-connected xmr. outp is on xq2's side,
* so outp - outn follows inp - inn (no inversion). No bias port, no ideal source.
*
* Ports: inp inn outp outn vcc vss
*   inp/inn   the pad nodes, common mode vcm (0.46 vcc: 1.09 V slow, 1.15 V tt, 1.21 V fast, from
*             bias through the termination's legs), up to +-0.2 V a side of signal
*   outp/outn level D: high = vcc, common mode vcc - 0.25 V at tt (vcc - 0.23 slow, vcc - 0.28
*             fast), swing up to +-0.25 V a side (the tail steered fully); into hogge_pd's data
*             input (two cml_latch data pairs) and the lane's 10 fF of wire
*   vcc 2.5 V, vss ground
*
* Headroom (tt, at balance; the ctle bench prints the worst of balance and a +-0.4 V DC input):
*   emitters at vcm - Vbe = 0.33 V (0.34 slow, 0.37 fast): the tails' Vds, above their 0.15 V
*     saturation voltage with the emitters' +-0.1 V of low-frequency signal.
*   cascode bases at 0.79 vcc = 1.98 V, so the pair's collectors sit at 1.16 V: pair Vce 0.83 V,
*     pair Vbc = vcm + 0.2 - 1.16 = +0.19 V at most (kit limit +0.4 V).
*   cascode Vce = out - 1.16 V: 1.09 V at balance, 1.34 V with its side off (output at vcc),
*     1.38 V at the fast corner, under the kit's 1.6 V. Without the cascode the pair's Vce would
*     be vcc - 0.25 - 0.33 = 1.9 V at tt.
*
* Sizes and reasons (tt):
*   tails 0.97 mA each (1.95 mA in all): the reference is (vcc - Vgs)/Rref = 0.10 mA, and the tail
*     devices are ten of the reference device (xmt w = 50 um, ng = 10 against xmr w = 5 um; l = 0.3 um
*     for output resistance); the tails' Vds is 0.33 V against the reference's 0.51 V, so the
*     ratio is a little under 10. With RL from the same rppd as Rref, the load drop I RL follows
*     (vcc - Vgs) RL / (10 Rref) and not the sheet resistance.
*   xrr rppd w = 0.5 um, l = 36.5 um, about 19 kohm: (2.5 - 0.51) V / 19 kohm = 0.10 mA.
*   xcng cap_cmim 10 x 10 um (150 fF) on the mirror gate: with Rref a 55 MHz low-pass for vcc's
*     noise into the tails.
*   loads RL rppd w = 5 um, l = 4.67 um, about 250 ohm: 0.97 mA x 250 ohm = 0.24 V of common-mode
*     drop, so the output sits at vcc - 0.25 V and its swing, fully steered (0 to 1.95 mA), spans
*     vcc to vcc - 0.48 V: level D, +-0.24 V a side. With the load (hogge_pd's two latch inputs,
*     about 13 fF tracking and 4.5 fF holding, and 14 fF of wire) and the cascode's collector
*     (about 8 fF), RL x C puts the output pole near 15 GHz.
*   pair and cascodes npn13G2 Nx = 4: re = 7 ohm; at 0.97 mA fT is near 200 GHz. The high-frequency
*     gain is RL / (1/gm + re) = 250 / 34 = 7.4 in theory (the bench gives about 4.5 with rb and
*     the output pole).
*   Rs rppd w = 3 um, l = 4.87 um, about 433 ohm: the half-circuit degeneration Rs/2 = 216 ohm
*     against 1/gm + re = 34 ohm sets the DC gain near 1 (0 to 1 dB) and the ideal boost
*     1 + (Rs/2)/(1/gm + re) = 7.4 (17 dB) of which about 11 dB is reached at 5 GHz. The pair stays
*     linear (gain within 5 %) to +-0.4 V of differential input at low frequency, the pad's
*     long-run level (0.8 Vppd sent, less the channel's 0.9 dB of DC loss). w = 3 um keeps Rs's
*     signal current (up to 0.97 mA) under 0.35 mA/um.
*   Cs cap_cmim 16 x 16 um, 386 fF: zero at 1/(2 pi 433 ohm 386 fF) = 0.95 GHz, degeneration pole
*     about 7.4 times higher (7 GHz); boost 10.8 to 11.3 dB from DC to 5 GHz over the corners,
*     against the channel's 14 dB (15 dB at 5 GHz, 0.9 dB at DC). The cmim's bottom plate to
*     substrate is not in the kit's model (its extraction adds it).
*   cascode bias: xrb1 rppd w = 0.5 um l = 7.5 um (4.0 kohm) from vcc, xrb2 l = 30 um (15.6 kohm)
*     to vss: 0.13 mA, vcb = 0.796 vcc less the cascodes' base currents (a few mV); xcb cap_cmim
*     20 x 20 um (600 fF) holds it at high frequency against the cascodes' common-mode currents.
*   wire (cparasitic, 0.1 fF/um): emitters 20 um (2 fF) each across Rs, Cs and the tail; pair to
*     cascode 10 um (1 fF); outputs 20 um (2 fF) inside the block (the lane adds 10 fF to the
*     detector); vcb and the mirror gate 50 um (5 fF), each running to both sides.
*
* At tt the block draws about 2.2 mA from vcc (5.5 mW): tails 1.9 mA, reference 0.10 mA, cascode
* divider 0.13 mA. Input capacitance (differential mode, each side, 5 GHz): about 20 fF tt, 28 fF
* slow, 15 fF fast (the ctle bench prints it).
.subckt ctle inp inn outp outn vcc vss
* loads
xrl1 vcc outn vss rppd w=5e-6 l=4.67e-6 b=0
xrl2 vcc outp vss rppd w=5e-6 l=4.67e-6 b=0
* cascodes
xqc1 outn vcb c1 vss npn13G2 Nx=4
xqc2 outp vcb c2 vss npn13G2 Nx=4
* pair: inp up pulls outn down
xq1 c1 inp e1 vss npn13G2 Nx=4
xq2 c2 inn e2 vss npn13G2 Nx=4
* degeneration between the emitters
xrs e1 e2 vss rppd w=3e-6 l=4.87e-6 b=0
xcs e1 e2 cap_cmim w=16e-6 l=16e-6
* split tails, mirrored from the reference
xmt1 e1 ng vss vss sg13_lv_nmos w=50e-6 l=0.3e-6 ng=10
xmt2 e2 ng vss vss sg13_lv_nmos w=50e-6 l=0.3e-6 ng=10
xmr ng ng vss vss sg13_lv_nmos w=5e-6 l=0.3e-6 ng=1
xrr vcc ng vss rppd w=0.5e-6 l=36.5e-6 b=0
xcng ng vss cap_cmim w=10e-6 l=10e-6
* cascode bias
xrb1 vcc vcb vss rppd w=0.5e-6 l=7.5e-6 b=0
xrb2 vcb vss vss rppd w=0.5e-6 l=30e-6 b=0
xcb vcb vss cap_cmim w=20e-6 l=20e-6
* wire
Cwe1 e1 vss {2e-15*cap_cpara}
Cwe2 e2 vss {2e-15*cap_cpara}
Cwc1 c1 vss {1e-15*cap_cpara}
Cwc2 c2 vss {1e-15*cap_cpara}
Cwo1 outp vss {2e-15*cap_cpara}
Cwo2 outn vss {2e-15*cap_cpara}
Cwb vcb vss {5e-15*cap_cpara}
Cwg ng vss {5e-15*cap_cpara}
.ends ctle
