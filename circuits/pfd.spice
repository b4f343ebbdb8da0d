* pfd: tri-state phase-frequency detector for frequency acquisition, CMOS (vdd 1.2 V).
*
* Ports: ref fdiv up dn vdd vss
*   ref   CMOS, the 125 MHz bench reference (rising edges count).
*   fdiv  CMOS, the VCO divided by 40 (div40), 125 MHz at lock.
*   up    CMOS out to the logic: high from a ref rising edge until reset (ref leads).
*   dn    CMOS out to the logic: high from an fdiv rising edge until reset (fdiv leads).
*
* Topology: two resettable positive-edge D flip-flops of this file (pfd_dff), D tied
* high, clocked by ref and fdiv; once both outputs are high, a NAND and four inverters
* (the reset delay) raise rst and drop rstb, which clear both flops. The delay keeps
* the two outputs high for a minimum time (about 130 ps at tt) while both are set, so
* an offset of a few ps still gives two full-swing pulses whose widths differ by the
* offset: no dead zone. up and dn leave through two-stage buffers.
*
* pfd_dff (ck rst rstb q): static transmission-gate master-slave flop, D = vdd.
*   Master (transparent while ck = 0): TG from vdd into node a; b = NAND(a, rstb);
*   feedback INV(b) through a TG that conducts while ck = 1. Slave (transparent while
*   ck = 1): TG from b into node c; q = NOR(c, rst); feedback INV(q) through a TG that
*   conducts while ck = 0. rst forces b = 1 and q = 0, so the flop holds 0 until the
*   next rising edge of ck whatever the phase of ck when rst falls. Static: no node
*   decays while an input stops (a divider that stalls during acquisition).
*
* Sizes and reasons: all l = 0.13u. Inverters n 0.5u / p 1u (the PMOS about half as
* strong per width); NAND2 n 1u (stacked) / p 1u; NOR2 n 0.5u / p 2u (stacked);
* transmission gates n 0.5u / p 1u; output buffers end in n 1u / p 2u to drive about
* 20 fF (the logic's input and 100 um of wire). The reset delay is the NAND and four
* minimum inverters, each loaded by a cparasitic of 1 fF (10 um): enough for q to reach
* the rails before it is cleared, short enough for offsets near 1 ns at 125 MHz.
* Wire loads (cparasitic, 0.1 fF/um): ref and fdiv 20 um, rst and rstb 20 um each,
* the internal up/dn nets 10 um.
.subckt pfd ref fdiv up dn vdd vss
XFR ref rst rstb upi vdd vss pfd_dff
XFD fdiv rst rstb dni vdd vss pfd_dff
* reset: NAND(upi, dni) and an inverter give rst = upi.dni; one more inverter gives rstb
XNAP n0 upi vdd vdd sg13_lv_pmos w=1u l=0.13u
XNBP n0 dni vdd vdd sg13_lv_pmos w=1u l=0.13u
XNAN n0 upi nm vss sg13_lv_nmos w=1u l=0.13u
XNBN nm dni vss vss sg13_lv_nmos w=1u l=0.13u
XD1P rst n0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XD1N rst n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XD2P rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
XD2N rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
* output buffers
XBU1P ub upi vdd vdd sg13_lv_pmos w=1u l=0.13u
XBU1N ub upi vss vss sg13_lv_nmos w=0.5u l=0.13u
XBU2P up ub vdd vdd sg13_lv_pmos w=2u l=0.13u
XBU2N up ub vss vss sg13_lv_nmos w=1u l=0.13u
XBD1P db dni vdd vdd sg13_lv_pmos w=1u l=0.13u
XBD1N db dni vss vss sg13_lv_nmos w=0.5u l=0.13u
XBD2P dn db vdd vdd sg13_lv_pmos w=2u l=0.13u
XBD2N dn db vss vss sg13_lv_nmos w=1u l=0.13u
* estimated wire loads
CWR ref vss {2f*cap_cpara}
CWF fdiv vss {2f*cap_cpara}
CWS rst vss {2f*cap_cpara}
CWSB rstb vss {2f*cap_cpara}
CWU upi vss {1f*cap_cpara}
CWD dni vss {1f*cap_cpara}
CW0 n0 vss {1f*cap_cpara}
.ends pfd

* pfd_dff: resettable positive-edge flop with D = vdd (see the pfd header)
.subckt pfd_dff ck rst rstb q vdd vss
XC1P ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XC1N ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2P ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
XC2N ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
* master: TG vdd -> a while ck = 0
XTAN a ckb vdd vss sg13_lv_nmos w=0.5u l=0.13u
XTAP a ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
* b = NAND(a, rstb)
XMAP b a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMBP b rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMAN b a bm vss sg13_lv_nmos w=1u l=0.13u
XMBN bm rstb vss vss sg13_lv_nmos w=1u l=0.13u
* master feedback INV(b) -> a while ck = 1
XFBP bi b vdd vdd sg13_lv_pmos w=1u l=0.13u
XFBN bi b vss vss sg13_lv_nmos w=0.5u l=0.13u
XTBN a ckd bi vss sg13_lv_nmos w=0.5u l=0.13u
XTBP a ckb bi vdd sg13_lv_pmos w=1u l=0.13u
* slave: TG b -> c while ck = 1
XTCN c ckd b vss sg13_lv_nmos w=0.5u l=0.13u
XTCP c ckb b vdd sg13_lv_pmos w=1u l=0.13u
* q = NOR(c, rst)
XSAP qm c vdd vdd sg13_lv_pmos w=2u l=0.13u
XSBP q rst qm vdd sg13_lv_pmos w=2u l=0.13u
XSAN q c vss vss sg13_lv_nmos w=0.5u l=0.13u
XSBN q rst vss vss sg13_lv_nmos w=0.5u l=0.13u
* slave feedback INV(q) -> c while ck = 0
XFQP qi q vdd vdd sg13_lv_pmos w=1u l=0.13u
XFQN qi q vss vss sg13_lv_nmos w=0.5u l=0.13u
XTDN c ckb qi vss sg13_lv_nmos w=0.5u l=0.13u
XTDP c ckd qi vdd sg13_lv_pmos w=1u l=0.13u
.ends pfd_dff
