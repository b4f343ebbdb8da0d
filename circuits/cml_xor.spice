* cml_xor: HBT Gilbert-cell XOR, y = a xor b.
*
* Topology: the b input goes through two emitter followers (qf1, qf2) that shift it down one
* Vbe, onto a lower pair (qb1, qb2); an upper quad (qa1..qa4) driven by a steers each lower
* collector current to one output or the other; rppd loads to vcc. The tail and the two follower
* currents are npn mirrors from one reference branch in the cell: rppd from vcc into a
* diode-connected npn (qref). No bias port, no ideal source.
*
* Ports: ap an bp bn yp yn vcc vss
*   ap/an, bp/bn  inputs, both level D (high = vcc, 0.3 V swing, common mode vcc - 0.15 V)
*   yp/yn         output, level D, from the collectors
*   yp - yn > 0 when exactly one of a, b is high.
*
* Levels at tt (vcc 2.5 V): followed b at vcc - 0.15 - Vbe (about 1.5 V common mode, level C);
* lower-pair collectors at vcc - Vbe (about 1.65 V), so their Vbc is at most about 0; tail at
* about 0.8 V, mirror base about 0.81 V. Largest Vce: followers, about 1.0 V; upper quad, at
* most about 0.85 V; upper quad Vbc at most the swing, 0.3 V. The follower sinks' collectors sit
* below the followed b through an rppd (rfs, about 3 kohm, 0.33 V at 0.11 mA): without it the
* sinks' Vce reached 1.84 V at the fast corner (followed b high near vcc - Vbe = 1.8 V), over the
* kit's 1.6 V; with it, at most about 1.45 V. The resistor is in series with a current source,
* so it does not load the followed node.
*
* Sizes:
*   tail 0.43 mA (qtail Nx=8 on the Nx=1 reference of 0.054 mA): the same current and loads as
*     cml_latch, for the same fanout (about 45 fF on each output) at 5 GHz.
*   followers 0.11 mA each (qfs1, qfs2 Nx=2): each drives one base of the lower pair, about
*     10 fF with wire; 0.1 mA keeps the follower's slew (I/C = 10 mV/ps) well above the input's
*     0.3 V in 25 ps.
*   rload: rppd w=1 u l=2.5 u, about 710 ohm: 0.30 V single-ended swing at 0.43 mA.
*   rref: rppd w=0.5 u l=62 u, about 32 kohm: (vcc - Vbe) / 32 k = 0.054 mA.
*   rfs: rppd w=0.5 u l=5.6 u, about 3 kohm: the sinks' Vce drop (see Levels).
*   devices npn13G2 Nx=1 in the signal path: fT near 300 GHz at 0.4 mA.
*   wire: 2 fF (20 um) on each output and on each followed b net, 3 fF (30 um) on the lower
*     pair's collectors, which run across the quad.
*
* Figures (cml_xor bench, schematic; tt / slow / fast), both inputs toggling at 5 GHz, b 50 ps
* after a, into the latch's fanout: a to y 11 / 9 / 12 ps, b to y 22 / 30 / 18 ps, static swing
* 0.31 / 0.28 / 0.33 V, 50 ps output pulses reach 0.14 / 0.11 / 0.19 V; 0.71 mA and 1.77 mW at tt.
*
* Changes (ports and levels unchanged since the first cut): mirror Nx=4 on 0.10 mA became Nx=8
* on 0.054 mA; loads l=2.6 u to 2.5 u; the follower sinks got their collector rppd (Vce limit).
.subckt cml_xor ap an bp bn yp yn vcc vss
* loads
xrl1 vcc yp vss rppd w=1e-6 l=2.5e-6 b=0
xrl2 vcc yn vss rppd w=1e-6 l=2.5e-6 b=0
* b shifted down one Vbe
xqf1 vcc bp bsp vss npn13G2 Nx=1
xqf2 vcc bn bsn vss npn13G2 Nx=1
xrfs1 bsp fs1 vss rppd w=0.5e-6 l=5.6e-6 b=0
xrfs2 bsn fs2 vss rppd w=0.5e-6 l=5.6e-6 b=0
xqfs1 fs1 nbias vss vss npn13G2 Nx=2
xqfs2 fs2 nbias vss vss npn13G2 Nx=2
* lower pair on b
xqb1 m1 bsp tail vss npn13G2 Nx=1
xqb2 m2 bsn tail vss npn13G2 Nx=1
* upper quad on a: b high gives y = not a, b low gives y = a
xqa1 yp ap m1 vss npn13G2 Nx=1
xqa2 yn an m1 vss npn13G2 Nx=1
xqa3 yn ap m2 vss npn13G2 Nx=1
xqa4 yp an m2 vss npn13G2 Nx=1
* tail mirror and its reference
xqtail tail nbias vss vss npn13G2 Nx=8
xqref nbias nbias vss vss npn13G2 Nx=1
xrref vcc nbias vss rppd w=0.5e-6 l=62e-6 b=0
* wire
Ccw1 yp vss {2e-15*cap_cpara}
Ccw2 yn vss {2e-15*cap_cpara}
Ccw3 bsp vss {2e-15*cap_cpara}
Ccw4 bsn vss {2e-15*cap_cpara}
Ccw5 m1 vss {3e-15*cap_cpara}
Ccw6 m2 vss {3e-15*cap_cpara}
.ends cml_xor
