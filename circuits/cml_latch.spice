* cml_latch: HBT CML D latch, transparent while ckp is high (ckp > ckn).
*
* Topology: a tracking pair (qt1, qt2) and a cross-coupled pair (qx1, qx2) share one tail; a
* clock pair (qc1 on ckp, qc2 on ckn) below them steers the tail into one or the other; rppd
* loads to vcc; the tail is an npn mirror (qtail) from a reference branch inside the cell: an
* rppd from vcc into a diode-connected npn (qref). No bias port, no ideal source.
*
* Ports: dp dn ckp ckn qp qn vcc vss
*   dp/dn  data in, level D (high = vcc, 0.3 V single-ended swing, common mode vcc - 0.15 V)
*   ckp/ckn clock in, level C (level D shifted down one emitter follower, common mode near 1.45 V)
*   qp/qn  data out, level D, taken straight from the collectors (no follower)
*   qp follows dp while ckp is high and holds the last value while ckp is low.
*
* Levels and headroom at tt (vcc 2.5 V): upper pairs' emitters at vcc - Vbe = 1.65 V; clock
* pair collectors there, bases at up to 1.6 V (Vbc <= 0.05 V); tail node at about 0.75 V,
* mirror base about 0.81 V (Vbc about +0.06 V). Largest Vce is the clock pair's, about 0.9 V;
* the upper pairs' Vbc is at most the output swing (0.3 V), under the kit's +0.4 V limit.
*
* Sizes:
*   tail 0.43 mA: the output node carries two latch inputs, one XOR input and 20 fF of wire
*     (about 45 fF with the cell's own collectors); 740 ohm x 45 fF = 33 ps, so the cell
*     tracks a new bit within half a 5 GHz period (cml_latch bench: 29 ps from data to output
*     with 50 ps of set-up at tt, 35 ps at slow). Set by the mirror: qtail Nx=8, qref Nx=1, so
*     the reference carries an eighth of the tail (0.054 mA).
*   rload: rppd w=1 u l=2.5 u, about 710 ohm: 0.43 mA x 710 ohm = 0.30 V single-ended swing.
*   rref: rppd w=0.5 u l=62 u, about 32 kohm: (vcc - Vbe) / 32 k = 0.054 mA. Loads and reference
*     are the same rppd, so the swing follows (vcc - Vbe) x rload / rref and not the sheet
*     resistance.
*   switching devices npn13G2 Nx=1: at 0.4 mA the device's fT is near 300 GHz.
*   wire: 2 fF (20 um) on each cross-coupling net inside the cell.
*
* Figures (cml_latch bench, schematic with wire estimates; tt / slow / fast): clock to output
* 28 / 41 / 22 ps, data to output 26 / 31 / 22 ps with 50 ps of set-up, settled swing 0.32 /
* 0.26 / 0.36 V, every sampled bit right; tail 0.43 / 0.37 / 0.52 mA, cell 0.49 mA and 1.22 mW at
* tt; largest Vce 1.31 V, largest Vbc 0.39 V (fast, transients included).
*
* Changes (ports and levels unchanged since the first cut): the mirror went from Nx=4 on a
* 0.10 mA reference (rref l=31 u) to Nx=8 on a 0.054 mA reference (rref l=62 u): the same
* tail, half the reference current (0.05 mA less a latch, about 1.5 mA over the lane's latches).
* The loads went from l=2.6 u to l=2.5 u (750 to 710 ohm), which keeps the fast corner's
* largest Vbc under 0.4 V.
.subckt cml_latch dp dn ckp ckn qp qn vcc vss
* loads
xrl1 vcc qp vss rppd w=1e-6 l=2.5e-6 b=0
xrl2 vcc qn vss rppd w=1e-6 l=2.5e-6 b=0
* tracking pair: dp high pulls qn low
xqt1 qn dp et vss npn13G2 Nx=1
xqt2 qp dn et vss npn13G2 Nx=1
* cross-coupled pair: holds the state
xqx1 qn qp ex vss npn13G2 Nx=1
xqx2 qp qn ex vss npn13G2 Nx=1
* clock pair
xqc1 et ckp tail vss npn13G2 Nx=1
xqc2 ex ckn tail vss npn13G2 Nx=1
* tail mirror and its reference
xqtail tail nbias vss vss npn13G2 Nx=8
xqref nbias nbias vss vss npn13G2 Nx=1
xrref vcc nbias vss rppd w=0.5e-6 l=62e-6 b=0
* wire on the cross-coupling
Ccw1 qp vss {2e-15*cap_cpara}
Ccw2 qn vss {2e-15*cap_cpara}
.ends cml_latch
