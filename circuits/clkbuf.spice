* clkbuf: the VCO's I and Q clocks buffered to the detector, the dividers and the demultiplexers.
*
* Topology: two identical channels, I (ip/in -> cki_p/cki_n) and Q (qp/qn -> ckq_p/ckq_n). Each
* is one npn differential pair with rppd loads to vcc (its collectors are at level D), followed
* by two emitter followers that shift it down one Vbe to level C. The pair's tail and the four
* follower currents are npn mirrors with rppd emitter degeneration, all from one reference
* branch in the cell: rppd from vcc into a diode-connected npn with the same degeneration. No
* bias port, no ideal source.
*
* Ports: ip in qp qn cki_p cki_n ckq_p ckq_n vcc vss
*   ip/in, qp/qn   from the VCO, level D (high = vcc, 0.3 V single-ended swing, common mode
*                  vcc - 0.15 V). The pair's bases are the VCO's only load from this cell.
*   cki_p/cki_n    level C, I clock: cki_p - cki_n has the sign of ip - in (non-inverting).
*   ckq_p/ckq_n    level C, Q clock, the same from qp/qn.
*
* Levels at tt (vcc 2.5 V): pair collectors at vcc / vcc - 0.33 V; pair emitters at about
* vcc - Vbe = 1.66 V with one input high (1.51 V at the balanced point); the tails' collectors
* there, their bases (nb) at 1.15 V. Followers' outputs at about 1.50 V common mode (level C),
* the follower sinks' collectors there. The degeneration drop (0.28 to 0.34 V) keeps every sink's
* Vce at most 1.36 V at tt and 1.43 V at the fast corner (vcc 2.625 V, where the pair emitters sit
* near 1.75 V), under the kit's 1.6 V. The pair's Vbc is at most the input's high level minus the
* collector's low one, i.e. the output swing (0.32 V at tt, 0.35 V at the fast corner), under
* the kit's +0.4 V.
*
* Sizes (currents from the tt operating point; total 4.3 mA from vcc, 10.8 mW):
*   reference 0.20 mA: xrref rppd w=0.5 u l=12.8 u (about 6.7 kohm) from vcc into xqref (Nx=1)
*     over xrer rppd w=0.5 u l=3.1 u (about 1.7 kohm, 0.34 V). Loads, reference and
*     degeneration are all rppd, so the currents follow (vcc - Vbe - 0.34 V) / R and the swing
*     follows (vcc - Vbe - 0.34 V) x rload / rref, free of most of the sheet resistance's spread.
*   tail 0.82 mA (xqt*, Nx=1, degeneration rppd w=2 u l=2.4 u, about 345 ohm, 0.28 V), loads
*     rppd w=2 u l=2.7 u (about 385 ohm): 0.32 V single-ended at tt, set a little above the
*     level's nominal 0.30 V so that the slow corner (vcc 5 % low, 100 C, worst-case sheet)
*     keeps 0.27 V and the fast corner stays at 0.36 V, inside the 0.25 to 0.4 V range. The
*     collector node carries about 25 fF (the pair's junction and substrate capacitance, the
*     follower's base, 10 um of wire): 385 ohm x 25 fF = 10 ps, so the stage passes the 5 GHz
*     clock with a 20-80 % rise of about 24 ps. 0.8 mA keeps the pair's bases light: 14 fF a
*     side (the bench's cin_ff) on the VCO.
*   followers 0.62 mA each (xqf*, sinks xqs* Nx=1 over rppd w=1 u l=1.6 u, about 480 ohm,
*     0.30 V): cki carries hogge_pd's five latch clock pairs and 15 fF of its wire, one div2 (two
*     latches) and about 30 fF of wire between the blocks, near 80 fF a side; ckq the same
*     through hogge_pd's matched dummy and div40's first div2. A 0.3 V clock at 5 GHz slews at
*     most pi x 5 GHz x 0.3 V = 4.7 V/ns, i.e. 0.38 mA into 80 fF, so 0.62 mA keeps each follower
*     conducting through the falling edge. A 1.0 mA follower was run (tt, on ten cml_latch loads
*     and two div2): 1.3 ps less delay and 1.9 ps faster edges for 3.1 mW more.
*   all devices npn13G2 Nx=1: fT near 380 GHz at 1 mA, the smallest base and substrate
*     capacitance.
*   wire: 1 fF (10 um) on each collector-to-follower net, 10 fF (100 um) on the bias net that
*     runs to the six mirrors of both channels.
.subckt clkbuf ip in qp qn cki_p cki_n ckq_p ckq_n vcc vss
* reference
xrref vcc nb vss rppd w=0.5e-6 l=12.8e-6 b=0
xqref nb nb er vss npn13G2 Nx=1
xrer er vss vss rppd w=0.5e-6 l=3.1e-6 b=0
Ccwb nb vss {10e-15*cap_cpara}
* ---- I channel ----
xrli1 vcc ci_n vss rppd w=2e-6 l=2.7e-6 b=0
xrli2 vcc ci_p vss rppd w=2e-6 l=2.7e-6 b=0
* ip high pulls ci_n low, so ci_p (and cki_p) go high with ip
xqpi1 ci_n ip ti vss npn13G2 Nx=1
xqpi2 ci_p in ti vss npn13G2 Nx=1
xqti ti nb eti vss npn13G2 Nx=1
xreti eti vss vss rppd w=2e-6 l=2.4e-6 b=0
xqfi1 vcc ci_p cki_p vss npn13G2 Nx=1
xqfi2 vcc ci_n cki_n vss npn13G2 Nx=1
xqsi1 cki_p nb esi1 vss npn13G2 Nx=1
xqsi2 cki_n nb esi2 vss npn13G2 Nx=1
xresi1 esi1 vss vss rppd w=1e-6 l=1.6e-6 b=0
xresi2 esi2 vss vss rppd w=1e-6 l=1.6e-6 b=0
Ccwi1 ci_p vss {1e-15*cap_cpara}
Ccwi2 ci_n vss {1e-15*cap_cpara}
* ---- Q channel ----
xrlq1 vcc cq_n vss rppd w=2e-6 l=2.7e-6 b=0
xrlq2 vcc cq_p vss rppd w=2e-6 l=2.7e-6 b=0
xqpq1 cq_n qp tq vss npn13G2 Nx=1
xqpq2 cq_p qn tq vss npn13G2 Nx=1
xqtq tq nb etq vss npn13G2 Nx=1
xretq etq vss vss rppd w=2e-6 l=2.4e-6 b=0
xqfq1 vcc cq_p ckq_p vss npn13G2 Nx=1
xqfq2 vcc cq_n ckq_n vss npn13G2 Nx=1
xqsq1 ckq_p nb esq1 vss npn13G2 Nx=1
xqsq2 ckq_n nb esq2 vss npn13G2 Nx=1
xresq1 esq1 vss vss rppd w=1e-6 l=1.6e-6 b=0
xresq2 esq2 vss vss rppd w=1e-6 l=1.6e-6 b=0
Ccwq1 cq_p vss {1e-15*cap_cpara}
Ccwq2 cq_n vss {1e-15*cap_cpara}
.ends clkbuf
