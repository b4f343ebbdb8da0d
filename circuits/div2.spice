* div2: CML divide-by-2, two cml_latch instances in a ring, with emitter-follower outputs and a reset.
*
* Topology: xl1 (transparent while ckp is low: its clock ports take ckn/ckp crossed) takes xl2's
* output inverted; xl2 (transparent while ckp is high) takes xl1's output. At each rising edge
* of ckp, xl2 opens and passes the value xl1 held, the inverse of xl2's previous one, so xl2's
* output toggles once per ckp period and its edges follow ckp's RISING edges by xl2's
* clock-to-output delay. Emitter followers shift xl2's output (level D) to op/on at level C;
* their sinks are npn mirrors from a reference branch of the cell (rppd into a diode-connected
* npn). Latches, followers and reference sit on a local rail vcl fed from vcc through an
* sg13_hv_pmos switch; `half` turns it on through a one-device level shifter (an sg13_hv_nmos
* pulling the switch's gate down against an rhigh pull-up to vcc). The reset: `rst` drives the
* same kind of level shifter (xnr against xrpr), whose node rs is the gate of two sg13_hv_pmos
* pins (xpr1, xpr2), one from vcl to each latch's qp output (l1p, l2p), in parallel with that
* output's rppd load: while rst = 1, rs is near vss and the pins hold l1p and l2p at vcl. No
* ideal source.
*
* Ports: ckp ckn half rst op on vcc vss
*   ckp/ckn  clock in, level C (5 GHz from clkbuf, or 2.5 GHz from another div2).
*   half     CMOS (0 / vdd): 1 = dividing; 0 = off: the switch opens, vcl falls to about 0.4 V
*            (leakage), the latches' tails and references, the followers and their sinks carry
*            no current (about 1 nA in all), and op/on sit static at one common low level (near
*            vss unloaded, about 0.8 V where the next stage's clock pairs hold them). The level
*            shifter draws nothing while off. Only a gate (4 um x 0.45 um) loads `half`.
*   rst      CMOS (0 / vdd, the vdd domain): 1 = reset, 0 = dividing. Only a gate (8 um x
*            0.45 um, about 12 fF) loads it. rst = 0 draws no current (the shifter's NMOS is
*            off, the pull-up carries nothing) and turns the pins off (gate at vcc, 18 mV above
*            their source vcl).
*   op/on    level C, the clock divided by 2; op - on changes sign about 37 ps (tt; 47 ps slow,
*            29 ps fast) after each rising zero crossing of ckp - ckn, alternately up and down,
*            with the lane's 2.5 GHz load (two demux14 first stages, a div2, wire). Single-ended
*            0.39 V peak-to-peak at tt with a 5 GHz clock (the latch's output, with a bump where
*            it goes into hold, followed one Vbe down). With the lane's 1.25 GHz load (k2) the
*            same output crosses about 50 ps (tt; 62 ps slow, 41 ps fast) after its clock edge.
*
* Reset (div2 bench, all three corners): while rst = 1 the ring holds op high: op - on stays
*   above about 0.15 V with the clock running (it dips from 0.37 V to 0.15 V once a clock period)
*   and at about 0.28 V with the clock static; no output crossing. Why it holds: a pinned qp
*   cannot go low, so each latch's output is either +0.3 V (its current in the qn load) or
*   near -I x Ron (about -0.1 V, its current through the pin). In hold, the cross-coupled pair
*   then always regenerates to qp high: with qp pinned, qn starts below qp as soon as any tail
*   current flows in qn's side, and the pin is strong enough (I x Ron well under the 0.3 V
*   swing) that no second stable state with qp low is left. So each latch ends every hold phase
*   with qp high; xl2 holds op high through ckp low, and through ckp high it tracks xl1, which
*   is in hold and regenerating to high, so op - on only dips. xl1 fights its pin while
*   transparent (its input, xl2 inverted, is low). With the clock static the ring sits with
*   xl2 high (ckp low) or both high (ckp high).
*   Release: when rst falls, rs rises through the pull-up (about 15 kohm into the pins' gates,
*   about 0.15 pF: a time constant near 2 ns) and the pins turn off gradually; op - on first
*   crosses (op falling) about 0.93 ns after rst's falling edge (tt; 0.93 ns slow, 0.91 ns
*   fast), at a rising edge of ckp; with the clock static, at a rising edge after the release.
*   Which clock edge comes first is set by when rst falls against the clock (asynchronous: one
*   period of uncertainty in silicon); from then on the ring divides. While the pins are still
*   partly on, the first half periods can come short: in the lane run at tt, ck25's first two
*   after the release lasted 90 and 100 ps, then 190 ps and 200 ps from then on; xd125 and the
*   demultiplexers it clocks start from whatever that gives, which only sets the word phase.
*   Device stress while rst = 1: none beyond dividing's. The pinned node sits at vcl (the
*   output's own high level); the fighting latch's current flows through its pin at about 0.1 V
*   across it; the shifter's hv devices see at most vcc, as hv devices may. The shifter's
*   pull-up carries about 0.16 mA while rst = 1 (0.14 mA slow, 0.21 mA fast), the difference
*   between the bench's i_rst_ma and i_on_ma; nothing while rst = 0 (i_on_ma 2.107 mA at tt,
*   2.106 mA before the reset was added).
*
* State and start: with rst the ring starts from the reset state above. The ring's state nets
*   are l1p/l1n (xl1.qp/qn) and l2p/l2n (xl2.qp/qn) of this cell (in ngspice, v(x<instance>.l1p)
*   and so on; the latch's port names do not exist as node names); op is high while l2p is high.
*
* Levels at tt (vcc 2.5 V): vcl 2.482 V (the switch drops 18 mV); latch levels as in cml_latch,
* referred to vcl. Follower outputs at about 1.49 V common mode, their sinks' collectors there,
* with 0.44 V of rppd degeneration under each sink, so their Vce stays at most 1.21 V at tt and
* 1.29 V at the fast corner (the latch's output overshoots; see the bench), under the kit's
* 1.6 V. The followers' Vce is at most about 1.3 V.
*
* Sizes (currents from the tt operating point; 2.11 mA from vcc in all, 5.3 mW, dividing):
*   switch xsw: sg13_hv_pmos w=800 u l=0.45 u ng=40. The rail carries two latches (0.48 mA
*     each with its reference), two followers (0.51 mA each) and their reference (0.10 mA),
*     2.08 mA; the device gives about 6.6 kohm x um at |Vgs| = vcc, so 800 um gives about 8 ohm
*     and 18 mV of drop, a small fraction of the 0.3 V swing. Gate about 1.7 pF.
*   decoupling xcdec: cap_cmim 25 u x 25 u (about 0.95 pF) on vcl, so the followers' charging
*     current at 5 GHz does not ripple the latches' rail through the switch.
*   level shifter (half): xrpu rhigh w=0.5 u l=37 u (about 120 kohm): 21 uA while dividing;
*     xnh sg13_hv_nmos w=4 u l=0.45 u: at vgs = vdd it sinks several times that, so the switch
*     gate sits at about 10 mV (9 mV tt, 11 mV slow, operating point); off (half = 0), the
*     pull-up takes the gate to vcc with a time constant of about 0.2 us (120 kohm x 1.7 pF), and the rail
*     collapses to the latches' leakage level (about 0.37 V, no current).
*   reset pins xpr1/xpr2: sg13_hv_pmos w=24 u l=0.45 u ng=2 (about 0.25 kohm at |Vgs| = vcc,
*     so a latch's 0.43 mA tail drops about 0.1 V across it). The pin must be strong enough
*     that a latch in hold has no stable state with its qp low: at the slow corner (the weakest
*     PMOS and supply) the div2 bench's held op - on fell from 0.165 V with 30 um to 0.155 V
*     with 24 um, 0.13 V with 20 um and 0.07 V with 16 um (where xl1 no longer regenerated to
*     high within a half period), so 24 um keeps 1.5 times the width where it fails. Each pin
*     puts a drain on its latch output (8.3 fF small-signal at 2.3 V, its junction and overlap;
*     8.7 fF slow, 8.1 fF fast), against about 40 fF already on the node; xpd1/xpd2, the same
*     device with its gate at vcc (always off), sit on l1n and l2n, so both sides of each latch
*     carry the same load and the output's duty cycle stays even (edge_spread_ps 0.3 ps, where
*     30 um pins with no dummies gave 3.9 ps). The cost is speed: the div2 bench's highest
*     dividing input went from 30 to 25 GHz at tt and stayed at 20 GHz at the slow corner (40
*     to 30 GHz fast), against the 5 GHz the lane needs; the clock-to-output delay did not grow
*     (37 ps at tt, 38 ps before, with the bench's load also lighter by the two latches that
*     left demux14).
*   reset level shifter: xrpr rhigh w=0.5 u l=4.6 u (15.2 kohm at tt, 16.0 k slow, 12.2 k
*     fast, operating point): 0.16 mA while rst = 1, none while rst = 0; xnr sg13_hv_nmos
*     w=8 u l=0.45 u (ng=2) holds rs at 0.10 V (0.18 V slow, 0.09 V fast), so the pins see
*     |Vgs| near vcc. The pull-up sets the release: 15 kohm into the pins' gates (about
*     0.15 pF) starts the ring about 0.9 ns after rst falls. The pins' gates hang on rs itself,
*     with no CMOS buffer between: with two hv inverters from rs to the gates (a first version)
*     the lane's operating point did not converge with rst = 1 (docs/failures/
*     lane-divider-reset-operating-point.md), while with the gates on rs, which xnr holds low
*     from the first step of the solver's gmin stepping, it converges at tt in 870 iterations.
*   followers 0.51 mA each (xqf1/2 Nx=1, sinks xqs1/2 Nx=1 over rppd w=1 u l=3.1 u, about
*     870 ohm): op/on carry the clock pairs of the next stage and wire. In the lane xd25 drives
*     the two demux14 first stages (five latches each) and xd125 (two): twelve latch clock
*     pairs (about 6 fF each) and wire, about 120 fF a side; xd125 drives the ten second-stage
*     latches of each demux14, the cml2cmos of ck1g25 and the k2 wire (150 um in the lane and
*     150 um inside each demux14), about 190 fF a side. With that k2 load the follower cuts
*     off for part of each falling edge (the div2 bench's least follower Vbe 0.64 V, 0.62 V
*     slow, 0.63 V fast, against 0.83, 0.77 and 0.85 V mean), and the sink alone then slews the output at about 0.5 mA /
*     190 fF, 2.7 V/ns (0.3 V in about 110 ps), as demux14's own followers did when it had its
*     divider (0.28 mA into 110 fF, 2.5 V/ns). The output still reaches its full swing (0.36 V
*     tt, 0.31 V slow) well inside the 400 ps half period, the crossing comes 12 to 15 ps later
*     than with the 2.5 GHz load, and the demux_chain bench meets set-up and hold through it at
*     the three corners. So the followers are not sized up: twice the sink current would cost
*     1 mA in each of the lane's four div2 (10 mW) for a faster single-ended fall that no
*     latch needs.
*   reference 0.10 mA: xrref rppd w=0.5 u l=23 u (about 12 kohm) from vcl into xqref over
*     xrer rppd w=0.5 u l=9.5 u (about 5 kohm, 0.50 V); the large degeneration is there for the
*     sinks' Vce (above).
*   wire: 3 fF (30 um) on each ring net between the latches, 2 fF (20 um) on each follower
*     base, 10 fF (100 um) on the bias net, 5 fF (50 um) on rs to the pins.
.subckt div2 ckp ckn half rst op on vcc vss
* supply switch and level shifter
xsw vcl ngate vcc vcc sg13_hv_pmos w=800e-6 l=0.45e-6 ng=40
xrpu vcc ngate vss rhigh w=0.5e-6 l=37e-6 b=0
xnh ngate half vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1
xcdec vcl vss cap_cmim w=25e-6 l=25e-6
* reset: level shifter (rst = 1 pulls rs down against the pull-up) and one pin a latch: an hv
* PMOS from vcl to l1p and to l2p, across each latch's qp load, its gate on rs
xrpr vcc rs vss rhigh w=0.5e-6 l=4.6e-6 b=0
xnr rs rst vss vss sg13_hv_nmos w=8e-6 l=0.45e-6 ng=2
xpr1 l1p rs vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
xpr2 l2p rs vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
* matched dummies (gate at vcc: always off) on the other outputs, so both sides carry one drain
xpd1 l1n vcc vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
xpd2 l2n vcc vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
Ccrs rs vss {5e-15*cap_cpara}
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
