* ckhalf: the half-speed clock path. A quadrature CML divide-by-2 on the buffered 5 GHz clock and
* two CML 2:1 selections that give the detector and xd25 either cki/ckq (full rate, half = 0) or the
* divided I/Q at 2.5 GHz (half = 1).
*
* Topology:
*   divider: two cml_latch in a ring on cki, as div2's: xl1 (transparent while cki_p is low: its
*     clock ports take cki crossed) takes xl2's output inverted; xl2 (transparent while cki_p is
*     high) takes xl1's. xl2's output toggles after each rising edge of cki_p, xl1's after each
*     falling one, so the two latch outputs are a quarter of the 2.5 GHz period (100 ps, one
*     5 GHz half period) apart: I = l2 (l2p - l2n), Q = l1n - l1p, which lags I by a quarter
*     period as the VCO's Q lags its I. Four emitter followers shift l1 and l2 from level D to
*     level C (dvi, dvq). Latches, followers and their reference sit on a local rail vcl fed
*     from vcc through an sg13_hv_pmos switch that `half` turns on through div2's one-device
*     level shifter (an sg13_hv_nmos pulling the switch's gate ngate down against an rhigh
*     pull-up to vcc). The reset is div2's: `rst` drives the same kind of shifter (xnr against
*     xrpr), whose node rs is the gate of two sg13_hv_pmos pins from vcl to l1p and l2p, with
*     matched always-off dummies on l1n and l2n.
*   selections (one for I, one for Q, identical): two npn differential pairs, A on the full-rate
*     clock (cki or ckq) and B on the divided one (dvi or dvq), whose collectors meet in one
*     common-base (cascode) npn pair into rppd loads to vcc; two emitter followers shift the
*     loads' level D to level C at the outputs. Each pair has its own npn tail (a mirror without
*     degeneration, like cml_latch's tail, from a reference of its own). Pair A's reference runs
*     from vcc, and an sg13_hv_nmos (xka) with its gate on the CMOS `half` pulls its base node to
*     vss while half = 1, so pair A's tails carry nothing; pair B's reference hangs on the
*     divider's rail vcl, so at half = 0 (vcl off) pair B's tails carry nothing. While half = 0
*     an sg13_hv_nmos (xncl, gate on ngate, which is then at vcc) holds vcl at vss, so the off
*     divider has a defined state (docs/failures/ckhalf-operating-point-shifter-chain.md: a
*     second shifter chained on ngate had left the block with no operating point).
*     The cascode is there because the inputs are at level C (common mode near 1.45 V, high
*     near 1.6 V) and the loads at level D: a pair with its collectors on the loads would see
*     Vce up to about 1.9 V (over the kit's 1.6 V); with the cascode's bases at vcas = 0.9 vcc
*     the pairs' collectors sit near 1.37 V and every device stays inside the limits (Figures).
*     The followers' sinks are degenerated npn mirrors from a reference of their own (clkbuf's kind),
*     always on. No ideal element.
*
* Ports: cki_p cki_n ckq_p ckq_n half rst oi_p oi_n oq_p oq_n vcc vss
*   cki_p/cki_n, ckq_p/ckq_n  clkbuf's 5 GHz I and Q, level C.
*   half   CMOS (0 / vdd): 0 = full rate (oi/oq = cki/ckq through the selections, the divider off:
*          no current in its rail), 1 = half rate (oi/oq = the divided I/Q at 2.5 GHz). Only two
*          gates load it (the shifter's and xka's, 4 um x 0.45 um hv NMOS each).
*   rst    CMOS (0 / vdd): 1 = the divider held in reset (l2p and l1p pinned high), as div2's rst;
*          the lane drives it from rstdiv. Only a gate (8 um x 0.45 um) loads it.
*   oi_p/oi_n  level C: the detector's clock (hogge_pd's cki) and xd25's clock.
*   oq_p/oq_n  level C: the detector's Q clock (hogge_pd's ckq, its matched dummy load).
*
* Sizes and their reasons:
*   divider: div2's ring, rail switch, level shifter, reset pins and dummies unchanged (their
*     reasons are in div2's header); its followers drive only pair B's bases and a short wire
*     (about 13 fF a side), so their sinks are half of div2's (rppd w=1 u l=6.2 u, about 0.26 mA
*     each) from div2's reference (0.10 mA).
*   The full-rate current is set by the edges into the lane's load on oi, not by the swing: at slow
*     oi_p's swing is 0.31 V, at level C's 0.3 V a side already, so the tails could only go down with
*     the loads scaled up (same swing), and the followers' sinks, which slew oi's load (hogge_pd's
*     five clock pairs, xd25's two, 25 fF of wire a side), not at all without slower edges (a
*     run-folder sweep at tt: sinks 21 % lower gave 10 % slower edges, 2.3 ps, for 0.53 mA). Sized
*     (issue 25, 2026-12-23) for the largest saving that keeps oi's 20-80 % edge time within 2 % of
*     the sizes before (tails Nx=8, loads l=2.7 u, follower reference 0.20 mA) at tt, slow and fast:
*     the tails from 0.87 to 0.55 mA, the loads longer to keep the swing, and the followers'
*     reference halved with its ratio raised so that the sinks carry a little more (Figures).
*   selection tails: xqta*/xqtb* npn Nx=5 on a diode npn Nx=1, the reference rppd w=0.5 u l=30 u
*     (about 15 kohm) from vcc (pair A) or vcl (pair B): 0.11 mA in the reference and 0.55 mA in
*     each tail at tt (0.47 / 0.66 mA slow / fast). Nx=6 (0.66 mA) saved 0.34 mA at tt with oi's
*     edges 1 % slower at slow; Nx=4 left them 7 % slower at tt with the sinks unchanged. Pair B's
*     tails are the same as pair A's, so the shared loads give the half-rate output the same
*     swing. The tails' bases sit near 0.85 V and the pairs' emitters near 0.72 V, so a tail's Vbc
*     is near +0.13 V; with no degeneration the tail keeps its Vce (about 0.7 V) where clkbuf's
*     degenerated one would saturate under level C inputs.
*   xka: sg13_hv_nmos w=4 u l=0.45 u: at half = 1 it takes pair A's reference current (0.1 mA,
*     which the half mode pays) with its drain well under a Vbe. xncl: sg13_hv_nmos w=2 u
*     l=0.45 u, only a clamp on a rail that is already off.
*   loads: rppd w=2 u l=4.25 u (584 ohm at tt, 646 / 528 ohm slow / fast): with 0.55 mA about
*     0.32 V a side, level D; l=4.15 u left oi_p's swing at 0.301 V at slow, 4.25 u gives 0.307 V
*     (0.306 V with the sizes before).
*   cascode bias vcas: rppd divider from vcc (w=0.5 u l=9.6 u, about 5 kohm) over (w=0.5 u l=86 u,
*     about 45 kohm): about 50 uA, vcas = 0.9 vcc (2.25 V at tt), so the pairs' collectors sit near
*     1.37 V and a deselected pair's Vbc stays under 0.4 V while its bases still swing
*     (docs/failures/ckhalf-deselected-pair-vbc.md); the four cascode bases draw a few uA; a cap_cmim
*     of 10 um x 10 um holds it at the clock's frequency.
*   followers: npn Nx=1, sinks npn Nx=1 over rppd w=1 u l=1.6 u (clkbuf's), about 0.69 mA each at
*     tt (0.55 / 0.85 mA slow / fast), from a reference of 0.10 mA (0.09 / 0.12 mA): rppd w=0.5 u
*     l=25.6 u (13.1 kohm) into a diode npn over rppd w=0.5 u l=8 u (4.2 kohm). Before, 0.20 mA
*     (l=12.8 u over l=3.1 u) gave 0.63 mA a sink at tt; the lower reference current saves 0.10 mA,
*     and l=8 u (7 u kept the sinks' current) buys back the edge time the lower tails cost. oi
*     carries what cki carried before ckhalf (hogge_pd's five clock pairs and its wire, xd25's two
*     clock pairs and the lane's wire).
*   wire: 3 fF (30 um) on each ring net, 2 fF (20 um) on each divider follower base, 5 fF (50 um)
*     on each divided output to pair B, 3 fF (30 um) on each cascode emitter node, 2 fF on each
*     load node, 10 fF (100 um) on each bias net, 5 fF on rs and ngate.
*
* Figures (benches/ckhalf.sp, the schematic with junction areas and the estimated wire loads, 5 GHz
* sine clocks at level C, the lane's loads on oi and oq; runs of 2026-12-23 by beryl.bench, `make bench
* B=ckhalf CORNER=c`, on these sizes and, for the column "before", on the sizes of 2026-12-19 (tails
* Nx=8, loads l=2.7 u, follower reference 0.20 mA)), tt / slow / fast:
*   full rate (half = 0): oi at 5.000 GHz; vcc current 4.13 / 3.37 / 5.00 mA (10.3 mW at tt: what the
*     full-rate lane pays for the selections, the divider drawing nothing; before 4.61 / 3.84 /
*     5.54 mA, 11.5 mW); oi's 20-80 % rise 23.2 / 29.2 / 18.7 ps and fall 23.2 / 29.2 / 18.8 ps
*     (before 23.4 / 28.7 / 19.2 and 23.3 / 28.6 / 19.2: -0.5 / +1.8 / -2.3 %), oq's 20.8 / 25.9 /
*     17.0 ps (before 21.1 / 25.4 / 17.7); delay from a rising crossing of cki to oi's 14.4 / 20.2 /
*     10.6 ps (before 12.3 / 17.4 / 8.9: +2.0 / +2.8 / +1.6 ps); I/Q quadrature error (oq's crossing
*     against a quarter period after oi's) -0.55 / -1.31 / -0.11 ps (before -0.21 / -0.96 / +0.27);
*     oi_p single-ended 0.355 / 0.307 / 0.394 V peak-to-peak (before 0.356 / 0.306 / 0.402), mean
*     1.49 / 1.44 / 1.58 V (level C, as before); oq_p 0.365 / 0.322 / 0.400 V, mean 1.49 / 1.44 /
*     1.58 V.
*   half rate (half = 1): oi at 2.500 GHz; delay from cki's rising crossing to oi's crossing 37.8 /
*     50.1 / 29.1 ps (before 35.6 / 47.1 / 27.4); quadrature error -0.51 / -2.41 / +0.07 ps (of
*     100 ps, under 2 degrees); oi_p 0.38 / 0.34 / 0.40 V peak-to-peak (before 0.40 / 0.36 / 0.44),
*     mean 1.49 / 1.43 / 1.58 V; vcc current 6.47 / 5.34 / 7.80 mA (before 6.94 / 5.83 / 8.33).
*   device limits over the clock (I selection's cascodes, pairs selected or not, tails, output
*     followers): largest Vce 1.33 / 1.49 / 1.41 V full rate, 1.23 / 1.15 / 1.29 V half rate (under
*     1.6 V); largest Vbc 0.21 / 0.16 / 0.24 V full rate, 0.30 / 0.30 / 0.31 V half rate (under
*     +0.4 V; docs/failures/ckhalf-deselected-pair-vbc.md).
*   The full-rate delay adds to the loop's clock path, which the loop takes out; xd25 takes the same
*     oi as the detector, so the relation between the detector's retimed bits and ck25 is unchanged.
*   The link model's detector (beryl.charac.detector, and the detector bench on it) drives hogge_pd
*     with bench clocks of its own (PULSE, 40 ps 0-100 %, 24 ps 20-80 %, 0.3 V a side about vcc -
*     1.05 V), not through ckhalf: these edges and this delay do not enter the model's lock point or
*     timing margin; the transistor lane's detector takes oi itself. oq goes only to hogge_pd's ckq,
*     which carries its dummy load alone.
.subckt ckhalf cki_p cki_n ckq_p ckq_n half rst oi_p oi_n oq_p oq_n vcc vss
* ---- divider's rail switch and level shifter (div2's)
xsw vcl ngate vcc vcc sg13_hv_pmos w=800e-6 l=0.45e-6 ng=40
xrpu vcc ngate vss rhigh w=0.5e-6 l=37e-6 b=0
xnh ngate half vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1
xcdec vcl vss cap_cmim w=25e-6 l=25e-6
* off-state clamps: vcl and pair A's reference supply held at vss while off
xncl vcl ngate vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1
Ccng ngate vss {5e-15*cap_cpara}
* ---- divider's reset (div2's)
xrpr vcc rs vss rhigh w=0.5e-6 l=4.6e-6 b=0
xnr rs rst vss vss sg13_hv_nmos w=8e-6 l=0.45e-6 ng=2
xpr1 l1p rs vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
xpr2 l2p rs vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
xpd1 l1n vcc vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
xpd2 l2n vcc vcl vcc sg13_hv_pmos w=24e-6 l=0.45e-6 ng=2
Ccrs rs vss {5e-15*cap_cpara}
* ---- the ring on cki
xl1 l2n l2p cki_n cki_p l1p l1n vcl vss cml_latch
xl2 l1p l1n cki_p cki_n l2p l2n vcl vss cml_latch
Ccw1 l1p vss {3e-15*cap_cpara}
Ccw2 l1n vss {3e-15*cap_cpara}
Ccw3 l2p vss {3e-15*cap_cpara}
Ccw4 l2n vss {3e-15*cap_cpara}
* ---- divider followers: dvi = l2 (I), dvq = l1 inverted (Q, a quarter period behind I)
xqfi1 vcl l2p dvi_p vss npn13G2 Nx=1
xqfi2 vcl l2n dvi_n vss npn13G2 Nx=1
xqfq1 vcl l1n dvq_p vss npn13G2 Nx=1
xqfq2 vcl l1p dvq_n vss npn13G2 Nx=1
xqsi1 dvi_p nbd esd1 vss npn13G2 Nx=1
xqsi2 dvi_n nbd esd2 vss npn13G2 Nx=1
xqsq1 dvq_p nbd esd3 vss npn13G2 Nx=1
xqsq2 dvq_n nbd esd4 vss npn13G2 Nx=1
xresd1 esd1 vss vss rppd w=1e-6 l=6.2e-6 b=0
xresd2 esd2 vss vss rppd w=1e-6 l=6.2e-6 b=0
xresd3 esd3 vss vss rppd w=1e-6 l=6.2e-6 b=0
xresd4 esd4 vss vss rppd w=1e-6 l=6.2e-6 b=0
Ccwf1 l2p vss {2e-15*cap_cpara}
Ccwf2 l2n vss {2e-15*cap_cpara}
Ccwf3 l1p vss {2e-15*cap_cpara}
Ccwf4 l1n vss {2e-15*cap_cpara}
Ccdv1 dvi_p vss {5e-15*cap_cpara}
Ccdv2 dvi_n vss {5e-15*cap_cpara}
Ccdv3 dvq_p vss {5e-15*cap_cpara}
Ccdv4 dvq_n vss {5e-15*cap_cpara}
xrrefd vcl nbd vss rppd w=0.5e-6 l=23e-6 b=0
xqrefd nbd nbd erd vss npn13G2 Nx=1
xrerd erd vss vss rppd w=0.5e-6 l=9.5e-6 b=0
Ccnbd nbd vss {10e-15*cap_cpara}
* ---- cascode bias
xrcas1 vcc vcas vss rppd w=0.5e-6 l=9.6e-6 b=0
xrcas2 vcas vss vss rppd w=0.5e-6 l=86e-6 b=0
xccas vcas vss cap_cmim w=10e-6 l=10e-6
* ---- tail references: pair A's from vcc, its base node pulled to vss by xka while half = 1; pair B's on vcl
xrrefa vcc nba vss rppd w=0.5e-6 l=30e-6 b=0
xka nba half vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1
xqrefa nba nba vss vss npn13G2 Nx=1
xrrefb vcl nbb vss rppd w=0.5e-6 l=30e-6 b=0
xqrefb nbb nbb vss vss npn13G2 Nx=1
Ccnba nba vss {10e-15*cap_cpara}
Ccnbb nbb vss {10e-15*cap_cpara}
* ---- I selection
xrli1 vcc si_n vss rppd w=2e-6 l=4.25e-6 b=0
xrli2 vcc si_p vss rppd w=2e-6 l=4.25e-6 b=0
xqci1 si_n vcas xi1 vss npn13G2 Nx=1
xqci2 si_p vcas xi2 vss npn13G2 Nx=1
xqai1 xi1 cki_p eai vss npn13G2 Nx=1
xqai2 xi2 cki_n eai vss npn13G2 Nx=1
xqtai eai nba vss vss npn13G2 Nx=5
xqbi1 xi1 dvi_p ebi vss npn13G2 Nx=1
xqbi2 xi2 dvi_n ebi vss npn13G2 Nx=1
xqtbi ebi nbb vss vss npn13G2 Nx=5
Ccxi1 xi1 vss {3e-15*cap_cpara}
Ccxi2 xi2 vss {3e-15*cap_cpara}
Ccsi1 si_p vss {2e-15*cap_cpara}
Ccsi2 si_n vss {2e-15*cap_cpara}
* ---- Q selection
xrlq1 vcc sq_n vss rppd w=2e-6 l=4.25e-6 b=0
xrlq2 vcc sq_p vss rppd w=2e-6 l=4.25e-6 b=0
xqcq1 sq_n vcas xq1 vss npn13G2 Nx=1
xqcq2 sq_p vcas xq2 vss npn13G2 Nx=1
xqaq1 xq1 ckq_p eaq vss npn13G2 Nx=1
xqaq2 xq2 ckq_n eaq vss npn13G2 Nx=1
xqtaq eaq nba vss vss npn13G2 Nx=5
xqbq1 xq1 dvq_p ebq vss npn13G2 Nx=1
xqbq2 xq2 dvq_n ebq vss npn13G2 Nx=1
xqtbq ebq nbb vss vss npn13G2 Nx=5
Ccxq1 xq1 vss {3e-15*cap_cpara}
Ccxq2 xq2 vss {3e-15*cap_cpara}
Ccsq1 sq_p vss {2e-15*cap_cpara}
Ccsq2 sq_n vss {2e-15*cap_cpara}
* ---- output followers, level D -> C (clkbuf's)
xqfo1 vcc si_p oi_p vss npn13G2 Nx=1
xqfo2 vcc si_n oi_n vss npn13G2 Nx=1
xqfo3 vcc sq_p oq_p vss npn13G2 Nx=1
xqfo4 vcc sq_n oq_n vss npn13G2 Nx=1
xqso1 oi_p nbo eso1 vss npn13G2 Nx=1
xqso2 oi_n nbo eso2 vss npn13G2 Nx=1
xqso3 oq_p nbo eso3 vss npn13G2 Nx=1
xqso4 oq_n nbo eso4 vss npn13G2 Nx=1
xreso1 eso1 vss vss rppd w=1e-6 l=1.6e-6 b=0
xreso2 eso2 vss vss rppd w=1e-6 l=1.6e-6 b=0
xreso3 eso3 vss vss rppd w=1e-6 l=1.6e-6 b=0
xreso4 eso4 vss vss rppd w=1e-6 l=1.6e-6 b=0
xrrefo vcc nbo vss rppd w=0.5e-6 l=25.6e-6 b=0
xqrefo nbo nbo ero vss npn13G2 Nx=1
xrero ero vss vss rppd w=0.5e-6 l=8e-6 b=0
Ccnbo nbo vss {10e-15*cap_cpara}
.ends ckhalf
