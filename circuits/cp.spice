* cp: charge pump of the lane's phase loop, vdd (1.2 V) domain only.
*
* Ports: upp upn dnp dnn vctl icp_0 icp_1 en vdd vss
*   upp/upn  level L (hogge_pd Error pulses): differential, common mode 0.6 to 0.8 V,
*            single-ended swing at least 0.2 V; upp > upn means pump UP (source into vctl).
*            About 10 fF per input (one real and one replica switch).
*   dnp/dnn  level L (hogge_pd Reference pulses); dnp > dnn means pump DN (sink from vctl).
*   vctl     output current into the resistive loop node (lpf), 0.3 to 0.9 V.
*   icp_1,icp_0  CMOS code: Icp = 25, 50, 75, 100 uA nominal for codes 0..3 (code 1 is
*            the full-rate nominal). UP pumps Icp; DN pumps k Icp with k = 0.625, the
*            weighting that puts the half-rate detector's lock point at its eye centre.
*   en       CMOS: 0 = output off (high impedance, frequency acquisition), 1 = pumping.
*            The bias and both error amplifiers keep running while en = 0.
*
* Topology: all steering is by NMOS differential pairs at level L; no device in the pulse
* path turns a mirror on or off, so no mirror node swings.
*   - Pair A (UP): its vctl-side switch (gate upn) sinks Icp from vctl while UP is idle; an
*     UP pulse steers that Icp to the dummy node dum instead.
*   - Pair B (DN): its dummy-side switch (gate dnn) carries Icp into dum while DN is idle; a
*     DN pulse steers Icp onto the vctl-side switch (gate dnp), sinking it from vctl.
*   - A PMOS source MP0 gives a constant Icp into vctl. The net vctl current is +Icp during
*     UP, -k Icp during DN, 0 idle, (1 - k) Icp with both: the UP and DN steps are the tails
*     of two NMOS pairs whose tail units are ratioed k : 1 (w 2.65u : 4u, same l and
*     degeneration), so the weighting is a matched device ratio.
*   - MP0's gate pg comes from a replica: pairs RU (gates upp/upn) and RD (gates dnp/dnn),
*     both drains on node r, fed by MPR (two MP0 units). One switch of each replica pair is
*     always on at the L high level, so the replica tails sit where the real tails sit
*     whatever the input common mode and code. Error amplifier EA1 (cp_ea) moves pg until
*     v(r) = v(vctl): then MPR has MP0's drain voltage and the replica switches have pair
*     A's, so MP0 = Icp at every vctl from 0.3 to 0.9 V and the idle current stays near 0.
*     Each L input sees one real and one replica switch.
*   - The dump sides of A and B go to dum, which EA2 holds at v(vctl) through the PMOS
*     source MPDR: both switches of a pair then see the same drain voltage, so their
*     off-state leakage and the tail voltage do not depend on which side conducts. A MOS
*     capacitor holds dum during a pulse. A bleed of Icp (replica lines, switch gate enb)
*     flows into dum only while en = 0, so MPDR carries Icp in both states and en steps
*     no current through it.
*   - Both error amplifiers are deliberately slow (tails about 0.4 uA, Miller capacitors
*     0.3 pF, unity gain near 1 MHz): they trim the sources at DC and at the loop's slow
*     drift; a fast EA1 moves pg while vctl is still moving and MPR's Miller current shows
*     up in MP0 (about gm_EA x delta vctl), which was seen as 5 to 7 % too much charge.
*   - Bias: one rppd reference (RREF) from vdd into the diode MNREF (one tail unit, about
*     25 uA), mirrored 1:1 into tail units. Every tail (A, B, RU, RD, bleed) has one unit
*     on nref (always), one on rb1 (icp_0) and two on rb2 (icp_1); a code bit connects its
*     line to nref through an NMOS pass device or grounds it. Icp goes as 1/RREF and the
*     lpf's R is the same rppd kind and width, so Icp*R keeps the resistor corner out;
*     (vdd - Vgs) is left: Icp*R is 0.153 V slow, 0.172 V tt, 0.193 V fast (code 1).
*   - en: each tail unit has its own series NMOS under its source (w=4u l=0.13u, about
*     3 mV at 25 uA, the same on every unit so all see the same degeneration); those of
*     pairs A and B take en as gate, the others vdd. MP0 has a series PMOS (gate enb) and
*     MPR an identical one, always on. So en = 0 opens every current path to vctl without
*     disturbing the gate lines; when en rises the nref line still dips by the tail
*     sources' coupling (vctl moves about 20 mV for about 10 ns into the lpf).
*
* Sizes and reasons:
*   RREF rppd w=1u l=100u b=0 (25.8 kohm at tt): (vdd - Vgs(MNREF)) / RREF near 25 uA.
*   Tail unit and MNREF: sg13_lv_nmos w=4u l=1u: 25 uA at Vgs near 0.45 V, saturated with
*     the tail node at 0.2 to 0.3 V (input common mode 0.6 to 0.8 V); l=1u for output
*     resistance and matching.
*   Switches: w=6u l=0.13u ng=2: overdrive about 0.12 V at 100 uA (code 3), so a
*     differential input of 0.2 V (the minimum L swing) steers nearly all of Icp (about 3 %
*     stays on the off side at code 3, the same in both pairs and in the replicas).
*   MP0: sg13_lv_pmos w=48u l=1u ng=8: |Vgs| near 0.6 V at 100 uA, so pg stays within
*     the error amplifier's output range at every corner and code, and MP0 stays
*     saturated down to 0.24 V of Vds (vctl 0.9 V at the slow corner's 1.14 V). MPR is two
*     of these (m=2); MPDR one (carries 0 to 2 Icp).
*   Series switches: NMOS w=4u l=0.13u per tail unit; PMOS w=16u l=0.13u ng=4 per MP0 unit.
*   cp_ea: see its header below. CC, CC2 cap_cmim 14u x 14u (0.3 pF).
*   dum MOS capacitor: NMOS w=10u l=4u (about 0.6 pF).
*   Logic: inverters w=0.5u/1u l=0.13u, pass and pull-down NMOS w=0.5u l=0.13u (static).
*   Wire loads (cparasitic, 0.1 fF/um): vctl 40 um, dum 30 um, r 30 um, pg 30 um, each
*     output tail 10 um.
*
* Power at tt, code 1, idle: 248 uA from vdd (0.30 mW): reference 25 uA, replicas 100 uA,
*   MP0 50 uA (into pair A), MPDR 50 uA (into pair B), error amplifiers and their
*   biases about 20 uA. The output's own capacitance on vctl is about 0.1 pF.
* Internal nodes for a deck: pg (MP0 gate), r (replica drain), dum, gd (MPDR gate): they
*   start from the operating point; no initial condition is needed.
.subckt cp upp upn dnp dnn vctl icp_0 icp_1 en vdd vss
* --- control logic: enb and the code complements
XIE_P enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XIE_N enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XI0_P i0b icp_0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0_N i0b icp_0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1_P i1b icp_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1_N i1b icp_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* --- reference: rppd into one diode-connected tail unit (always on); every tail unit,
*     this one included, has its own series NMOS under its source (w=4u l=0.13u, about
*     3 mV at 25 uA) so that all units see the same degeneration: gate en for the output
*     pairs A and B (en = 0 opens them), gate vdd for the others
XRREF vdd nref vss rppd w=1u l=100u b=0
XMNREF nref nref sref vss sg13_lv_nmos w=4u l=1u
XKREF sref vdd vss vss sg13_lv_nmos w=4u l=0.13u
* --- code lines: rb1 follows icp_0, rb2 follows icp_1 (the base unit sits on nref)
XPR1 rb1 icp_0 nref vss sg13_lv_nmos w=0.5u l=0.13u
XDR1 rb1 i0b vss vss sg13_lv_nmos w=0.5u l=0.13u
XPR2 rb2 icp_1 nref vss sg13_lv_nmos w=0.5u l=0.13u
XDR2 rb2 i1b vss vss sg13_lv_nmos w=0.5u l=0.13u
* --- pair A (UP): idle sinks Icp from vctl, UP pulse dumps it
XSA1 vctl upn ta vss sg13_lv_nmos w=6u l=0.13u ng=2
XSA2 dum upp ta vss sg13_lv_nmos w=6u l=0.13u ng=2
XTA0 ta nref sa0 vss sg13_lv_nmos w=4u l=1u
XTA1 ta rb1 sa1 vss sg13_lv_nmos w=4u l=1u
XTA2 ta rb2 sa2 vss sg13_lv_nmos w=4u l=1u m=2
XKA0 sa0 en vss vss sg13_lv_nmos w=4u l=0.13u
XKA1 sa1 en vss vss sg13_lv_nmos w=4u l=0.13u
XKA2 sa2 en vss vss sg13_lv_nmos w=4u l=0.13u m=2
* --- pair B (DN): idle dumps k Icp, DN pulse sinks it from vctl. k = 0.625: each tail unit
*     and its series switch are narrower than pair A's (w=2.65u against 4u, same l; the narrow-
*     width effect makes that 0.625 in current, from the bench), because the
*     detector's Reference pulses carry 1/k times the Error pulses' width at the eye centre
*     (hogge_pd's bench: k = 0.61 tt, 0.68 slow, 0.60 fast); with equal currents the loop
*     would have no lock point inside the eye (docs/failures/hogge_pd-equal-pump-currents.md).
XSB1 vctl dnp tb vss sg13_lv_nmos w=6u l=0.13u ng=2
XSB2 dum dnn tb vss sg13_lv_nmos w=6u l=0.13u ng=2
XTB0 tb nref sb0 vss sg13_lv_nmos w=2.65u l=1u
XTB1 tb rb1 sb1 vss sg13_lv_nmos w=2.65u l=1u
XTB2 tb rb2 sb2 vss sg13_lv_nmos w=2.65u l=1u m=2
XKB0 sb0 en vss vss sg13_lv_nmos w=2.65u l=0.13u
XKB1 sb1 en vss vss sg13_lv_nmos w=2.65u l=0.13u
XKB2 sb2 en vss vss sg13_lv_nmos w=2.65u l=0.13u m=2
* --- replica pairs (gates on the live inputs) into node r, fed by MPR (two units)
XSRU1 r upp tru vss sg13_lv_nmos w=6u l=0.13u ng=2
XSRU2 r upn tru vss sg13_lv_nmos w=6u l=0.13u ng=2
XTRU0 tru nref su0 vss sg13_lv_nmos w=4u l=1u
XTRU1 tru rb1 su1 vss sg13_lv_nmos w=4u l=1u
XTRU2 tru rb2 su2 vss sg13_lv_nmos w=4u l=1u m=2
XKU0 su0 vdd vss vss sg13_lv_nmos w=4u l=0.13u
XKU1 su1 vdd vss vss sg13_lv_nmos w=4u l=0.13u
XKU2 su2 vdd vss vss sg13_lv_nmos w=4u l=0.13u m=2
XSRD1 r dnp trd vss sg13_lv_nmos w=6u l=0.13u ng=2
XSRD2 r dnn trd vss sg13_lv_nmos w=6u l=0.13u ng=2
XTRD0 trd nref sd0 vss sg13_lv_nmos w=4u l=1u
XTRD1 trd rb1 sd1 vss sg13_lv_nmos w=4u l=1u
XTRD2 trd rb2 sd2 vss sg13_lv_nmos w=4u l=1u m=2
XKD0 sd0 vdd vss vss sg13_lv_nmos w=4u l=0.13u
XKD1 sd1 vdd vss vss sg13_lv_nmos w=4u l=0.13u
XKD2 sd2 vdd vss vss sg13_lv_nmos w=4u l=0.13u m=2
XMPR r pg spr vdd sg13_lv_pmos w=48u l=1u ng=8 m=2
XKPR spr vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=2
* --- error amplifiers (cp_ea below): EA1 moves pg until v(r) = v(vctl), Miller
*     capacitor CC from pg to r; EA2 moves gd until v(dum) = v(vctl), CC2 from gd to dum
XMNPB pb nref spb vss sg13_lv_nmos w=0.3u l=8u
XKPB spb vdd vss vss sg13_lv_nmos w=4u l=0.13u
XMPPB pb pb vdd vdd sg13_lv_pmos w=1u l=4u
XEA1 r vctl pg nref pb vdd vss cp_ea
XCC pg r cap_cmim w=14u l=14u
XEA2 dum vctl gd nref pb vdd vss cp_ea
XCC2 gd dum cap_cmim w=14u l=14u
* --- PMOS source into vctl, gate pg; its series PMOS (gate enb) opens it with en = 0,
*     and MPR has the same series device, always on
XMP0 vctl pg sp0 vdd sg13_lv_pmos w=48u l=1u ng=8
XKP0 sp0 enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* --- dummy node: regulated PMOS source MPDR (gate gd from error amplifier 2), MOS
*     capacitor, and a bleed of Icp (replica lines) that flows only while en = 0, so
*     MPDR carries Icp in both states and en steps no current through it
XMPDR dum gd vdd vdd sg13_lv_pmos w=48u l=1u ng=8
XCDUM vss dum vss vss sg13_lv_nmos w=10u l=4u
XSBL dum enb tbl vss sg13_lv_nmos w=6u l=0.13u ng=2
XTBL0 tbl nref vss vss sg13_lv_nmos w=2.65u l=1u
XTBL1 tbl rb1 vss vss sg13_lv_nmos w=2.65u l=1u
XTBL2 tbl rb2 vss vss sg13_lv_nmos w=2.65u l=1u m=2
* --- estimated wire loads
CWV vctl vss {4f*cap_cpara}
CWD dum vss {3f*cap_cpara}
CWR r vss {3f*cap_cpara}
CWA ta vss {1f*cap_cpara}
CWB tb vss {1f*cap_cpara}
CWG pg vss {3f*cap_cpara}
.ends cp

* cp_ea: error amplifier private to cp. Two symmetrical (three-mirror) OTAs in
* parallel, one with an NMOS input pair (works for inputs above about 0.45 V) and one
* with a PMOS input pair (below about 0.65 V at the slow corner), so the inputs may sit
* anywhere in 0.3 to 0.9 V; every input drain goes into a mirror, so the output swings
* from about 0.15 V to vdd - 0.15 V whatever the input common mode (a plain five-device
* OTA could not reach the pg that the fast corner needs at vctl = 0.3 V).
* out = +gm (inp - inn). Tails w=0.3u l=8u (NMOS, from nref) and w=1u l=4u (PMOS, from
* pb): about 0.4 uA each, weak inversion, gm about 10 uS in the overlap, so with the
* 0.3 pF Miller capacitor the loop's unity gain sits near 5 MHz and the Miller current
* stays small. Input pairs w=1u / 2u l=0.5u: a few fF each on vctl; mirrors l=1u.
.subckt cp_ea inp inn out nb pb vdd vss
* NMOS-input OTA
XNT tn nb vss vss sg13_lv_nmos w=0.3u l=8u
XN1 da1 inp tn vss sg13_lv_nmos w=1u l=0.5u
XN2 da2 inn tn vss sg13_lv_nmos w=1u l=0.5u
XPA1 da1 da1 vdd vdd sg13_lv_pmos w=4u l=1u
XPA1O out da1 vdd vdd sg13_lv_pmos w=4u l=1u
XPA2 da2 da2 vdd vdd sg13_lv_pmos w=4u l=1u
XPA2O dc da2 vdd vdd sg13_lv_pmos w=4u l=1u
XNC dc dc vss vss sg13_lv_nmos w=2u l=1u
XNCO out dc vss vss sg13_lv_nmos w=2u l=1u
* PMOS-input OTA
XPT tp pb vdd vdd sg13_lv_pmos w=1u l=4u
XP1 dd1 inp tp vdd sg13_lv_pmos w=2u l=0.5u
XP2 dd2 inn tp vdd sg13_lv_pmos w=2u l=0.5u
XND1 dd1 dd1 vss vss sg13_lv_nmos w=2u l=1u
XND1O out dd1 vss vss sg13_lv_nmos w=2u l=1u
XND2 dd2 dd2 vss vss sg13_lv_nmos w=2u l=1u
XND2O de dd2 vss vss sg13_lv_nmos w=2u l=1u
XPE de de vdd vdd sg13_lv_pmos w=4u l=1u
XPEO out de vdd vdd sg13_lv_pmos w=4u l=1u
.ends cp_ea
