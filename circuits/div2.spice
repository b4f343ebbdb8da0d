* div2: CML divide-by-2, two cml_latch instances in a ring, with emitter-follower outputs.
*
* Topology: xl1 (transparent while ckp is low: its clock ports take ckn/ckp crossed) takes xl2's
* output inverted; xl2 (transparent while ckp is high) takes xl1's output. At each rising edge
* of ckp, xl2 opens and passes the value xl1 held, the inverse of xl2's previous one, so xl2's
* output toggles once per ckp period and its edges follow ckp's RISING edges by xl2's
* clock-to-output delay. Emitter followers shift xl2's output (level D) to op/on at level C;
* their sinks are npn mirrors from a reference branch of the cell (rppd into a diode-connected
* npn). Latches, followers and reference sit on a local rail vcl fed from vcc through an
* sg13_hv_pmos switch; `half` turns it on through a one-device level shifter (an sg13_hv_nmos
* pulling the switch's gate down against an rhigh pull-up to vcc). No ideal source.
*
* Ports: ckp ckn half op on vcc vss
*   ckp/ckn  clock in, level C (5 GHz from clkbuf, or 2.5 GHz from another div2).
*   half     CMOS (0 / vdd): 1 = dividing; 0 = off: the switch opens, vcl falls to about 0.4 V
*            (leakage), the latches' tails and references, the followers and their sinks carry
*            no current (about 1 nA in all), and op/on sit static at one common low level (near
*            vss unloaded, about 0.8 V where the next stage's clock pairs hold them). The level
*            shifter draws nothing while off. Only a gate (4 um x 0.45 um) loads `half`.
*   op/on    level C, the clock divided by 2; op - on changes sign about 38 ps (tt; 49 ps slow,
*            30 ps fast) after each rising zero crossing of ckp - ckn, alternately up and down,
*            with the lane's 2.5 GHz load (two demux14, a div2, wire). Single-ended 0.39 V
*            peak-to-peak at tt with a 5 GHz clock (the latch's output, with a bump where it
*            goes into hold, followed one Vbe down).
*
* State (no reset): the ring holds its state in xl1.qp/qn and xl2.qp/qn, which are the nets
* l1p/l1n and l2p/l2n of this cell (in ngspice, v(x<instance>.l1p) and so on; the latch's port
* names do not exist as node names). Valid start states:
*   ckp high at the start: xl1.qp = xl2.qp (xl2 is transparent and copies xl1), e.g.
*     xl1.qp = xl2.qp = vcc, xl1.qn = xl2.qn = vcc - 0.3 V;
*   ckp low at the start: xl1.qp = xl2.qn (xl1 is transparent and takes xl2 inverted), e.g.
*     xl1.qp = vcc - 0.3 V, xl1.qn = vcc, xl2.qp = vcc, xl2.qn = vcc - 0.3 V.
*   op is high while xl2.qp is high.
*
* Levels at tt (vcc 2.5 V): vcl 2.482 V (the switch drops 18 mV); latch levels as in cml_latch,
* referred to vcl. Follower outputs at about 1.49 V common mode, their sinks' collectors there,
* with 0.44 V of rppd degeneration under each sink, so their Vce stays at most 1.21 V at tt and
* 1.29 V at the fast corner (the latch's output overshoots; see the bench), under the kit's
* 1.6 V. The followers' Vce is at most about 1.3 V.
*
* Sizes (currents from the tt operating point; 2.10 mA from vcc in all, 5.3 mW):
*   switch xsw: sg13_hv_pmos w=800 u l=0.45 u ng=40. The rail carries two latches (0.48 mA
*     each with its reference), two followers (0.51 mA each) and their reference (0.10 mA),
*     2.08 mA; the device gives about 6.6 kohm x um at |Vgs| = vcc, so 800 um gives about 8 ohm
*     and 18 mV of drop, a small fraction of the 0.3 V swing. Gate about 1.7 pF.
*   decoupling xcdec: cap_cmim 25 u x 25 u (about 0.95 pF) on vcl, so the followers' charging
*     current at 5 GHz does not ripple the latches' rail through the switch.
*   level shifter: xrpu rhigh w=0.5 u l=37 u (about 100 kohm): 25 uA while dividing;
*     xnh sg13_hv_nmos w=4 u l=0.45 u: at vgs = vdd it sinks several times 25 uA, so the switch
*     gate sits at 23 mV (37 mV at the slow corner); off (half = 0), the pull-up takes the gate
*     to vcc with a time constant of about 0.17 us (100 kohm x 1.7 pF), and the rail collapses
*     to the latches' leakage level (about 0.37 V, no current).
*   followers 0.51 mA each (xqf1/2 Nx=1, sinks xqs1/2 Nx=1 over rppd w=1 u l=3.1 u, about
*     870 ohm): op/on carry the clock pairs of the next stage (in the lane, two demux14 of seven
*     latches each and a div2: sixteen latch clock pairs, about 6 fF each) and wire, up to
*     about 130 fF a side. The output runs at 2.5 GHz at most, where a 0.3 V clock slews at
*     most 2.4 V/ns, 0.31 mA into 130 fF, so 0.5 mA keeps each follower conducting through the
*     falling edge.
*   reference 0.10 mA: xrref rppd w=0.5 u l=23 u (about 12 kohm) from vcl into xqref over
*     xrer rppd w=0.5 u l=9.5 u (about 5 kohm, 0.50 V); the large degeneration is there for the
*     sinks' Vce (above).
*   wire: 3 fF (30 um) on each ring net between the latches, 2 fF (20 um) on each follower
*     base, 10 fF (100 um) on the bias net.
.subckt div2 ckp ckn half op on vcc vss
* supply switch and level shifter
xsw vcl ngate vcc vcc sg13_hv_pmos w=800e-6 l=0.45e-6 ng=40
xrpu vcc ngate vss rhigh w=0.5e-6 l=37e-6 b=0
xnh ngate half vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1
xcdec vcl vss cap_cmim w=25e-6 l=25e-6
* the ring: xl1 transparent while ckp is low, takes xl2 inverted; xl2 transparent while ckp high
xl1 l2n l2p ckn ckp l1p l1n vcl vss cml_latch
xl2 l1p l1n ckp ckn l2p l2n vcl vss cml_latch
Ccw1 l1p vss {3e-15*cap_cpara}
Ccw2 l1n vss {3e-15*cap_cpara}
Ccw3 l2p vss {3e-15*cap_cpara}
Ccw4 l2n vss {3e-15*cap_cpara}
* output followers, level D -> C
xqf1 vcl l2p op vss npn13G2 Nx=1
xqf2 vcl l2n on vss npn13G2 Nx=1
xqs1 op nb es1 vss npn13G2 Nx=1
xqs2 on nb es2 vss npn13G2 Nx=1
xres1 es1 vss vss rppd w=1e-6 l=3.1e-6 b=0
xres2 es2 vss vss rppd w=1e-6 l=3.1e-6 b=0
Ccwf1 l2p vss {2e-15*cap_cpara}
Ccwf2 l2n vss {2e-15*cap_cpara}
* follower reference
xrref vcl nb vss rppd w=0.5e-6 l=23e-6 b=0
xqref nb nb er vss npn13G2 Nx=1
xrer er vss vss rppd w=0.5e-6 l=9.5e-6 b=0
Ccwb nb vss {10e-15*cap_cpara}
.ends div2
