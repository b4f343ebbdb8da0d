* hogge_pd: half-rate linear (Hogge) phase detector, after Savoj and Razavi's half-rate linear
* detector, on HBT CML latches (cml_latch) and Gilbert XORs (cml_xor).
*
* Topology (the lane's clock plan, in the developers' guide):
*   L1 (xl1) d -> Y1, transparent while cki_p is high: samples d on cki_p's falling edge.
*   L3 (xl3) d -> Y2, transparent while cki_p is low: samples d on cki_p's rising edge.
*   L2 (xl2) Y1 -> X1, transparent while cki_p is low: X1 = ev, changes after cki_p falls.
*   L4 (xl4) Y2 -> X2, transparent while cki_p is high: X2 changes after cki_p rises.
*   L5 (xl5) X2 -> od, transparent while cki_p is low: od changes after cki_p falls, as ev does.
*   Error = Y1 xor Y2 (xxe) -> up; Reference = X1 xor X2 (xxr) -> dn.
*   Each Error pulse lasts from a data transition to the next cki edge (0.5 UI with the edges on
*   the bit centres, growing with the clock's lag); each Reference pulse lasts one clock half
*   period (1 UI), one per data transition. So near the eye centre mean(up) is about half to
*   two thirds of mean(dn): a charge pump with equal UP and DN currents never balances inside
*   the eye (up - dn comes nearest zero at the eye's late edge, where it is flat). The pump must
*   weight DN by k against UP (hogge_pd bench: pd_k, 0.61 at tt).
*   L1 and L3, the samplers, are hogge_pd_latch (cml_latch at 2.5 times the tail): with cml_latch
*   there, the samplers' set-up time put the sampling eye's centre 0.19 UI (tt) to 0.25 UI
*   (slow) after the phase of edges on bit centres; with twice the tail, 0.06 to 0.12 UI on the
*   schematics, and the drawn XOR and latches they drive moved it 0.04 UI later again, which the
*   2.5 times tail takes back.
*   up and dn leave through four level shifters (hogge_pd_ls) to level L for the charge pump.
*   ckq carries only a dummy load (hogge_pd_ckdummy) matched to what cki carries.
*
* Ports: dp dn cki_p cki_n ckq_p ckq_n upp upn dnp dnn evp evn odp odn vcc vss
*   dp/dn          data, level D, 10 Gb/s (two latch inputs, hogge_pd_latch)
*   cki_p/cki_n    5 GHz I clock, level C: five latches' clock pairs and 15 fF of wire a side
*   ckq_p/ckq_n    5 GHz Q clock, level C: the dummy (15 fF of wire and a cap_cmim a side)
*   upp/upn        Error, level L (upp > upn during an Error pulse)
*   dnp/dnn        Reference, level L (dnp > dnn during a Reference pulse)
*   evp/evn        bits sampled on cki_p's falling edges, level D, 5 Gb/s, changing after cki_p
*                  falls
*   odp/odn        bits sampled on cki_p's rising edges, level D, 5 Gb/s, retimed so that they
*                  change after cki_p's falling edge with ev. In each such period od holds the
*                  bit sent one UI before ev's bit.
*   ev and od each drive one demux14 data input (about 30 fF with wire, added by the lane).
*
* Level L (hogge_pd_ls): emitter follower (vcc - 0.15 - Vbe, near 1.5 V), one diode-connected
* npn (another Vbe) and an rppd drop of about 0.06 V, with a 0.22 mA npn sink below: common mode
* vcc - 0.15 - 2 Vbe - 0.06 V, 0.67 V at tt, 0.69 V at slow (bench: pd_l_cm_v); single-ended
* swing the XOR's, 0.31 V at tt, 0.28 V at slow (pd_l_swing_v). Largest Vce: the follower's,
* about 1.0 V; the diode's is its Vbe; the sink's about 0.7 V with its base near 0.8 V.
*
* Sizes:
*   L2, L4, L5 and the XORs: the cells as they are (0.43 mA tails). L1, L3: hogge_pd_latch.
*   level shifters 0.22 mA a leg (sinks of four Nx=1 units on one shared reference, xqref with rppd w=0.5 u
*     l=62 u, 0.054 mA): the follower's falling edge is slewed by the sink into about 25 fF
*     (the charge pump's two input pairs, 20 fF, and the block's wire), 9 mV/ps, so a 0.3 V
*     edge takes about 35 ps. At 0.11 mA a leg the 50 ps Error pulses lost their shape: the
*     fraction of time up was positive ran 10 % over the XOR output's at 0.125 UI of lag.
*   rls rppd w=1 u l=0.8 u (about 280 ohm): 0.06 V at 0.22 mA, which centres level L's common
*     mode in 0.6 to 0.8 V; 280 ohm x 25 fF = 7 ps, so no speed-up capacitor is needed.
*   ckq dummy: see hogge_pd_ckdummy.
*   wire (cparasitic, 0.1 fF/um): cki_p/cki_n and ckq_p/ckq_n 150 um each (15 fF) across the
*     five latches; dp/dn 40 um; Y1, Y2, X1, X2 60 um each (latch to latch and XOR); up/dn from
*     the XORs to the shifters 20 um; level-shifter outputs 20 um inside the block.
*
* Power at tt (hogge_pd bench): 5.6 mA from vcc, 14.0 mW: samplers 2 x 0.91 mA, three
* cml_latch 3 x 0.49 mA, two cml_xor 2 x 0.71 mA, level shifters 4 x 0.22 + 0.05 mA.
.subckt hogge_pd dp dn cki_p cki_n ckq_p ckq_n upp upn dnp dnn evp evn odp odn vcc vss
xl1 dp dn cki_p cki_n y1p y1n vcc vss hogge_pd_latch
xl3 dp dn cki_n cki_p y2p y2n vcc vss hogge_pd_latch
xl2 y1p y1n cki_n cki_p evp evn vcc vss cml_latch
xl4 y2p y2n cki_p cki_n x2p x2n vcc vss cml_latch
xl5 x2p x2n cki_n cki_p odp odn vcc vss cml_latch
xxe y1p y1n y2p y2n ep en vcc vss cml_xor
xxr evp evn x2p x2n rp rn vcc vss cml_xor
xls vcc ep en rp rn upp upn dnp dnn vss hogge_pd_ls
xckd ckq_p ckq_n vss hogge_pd_ckdummy
* wire
Cwc1 cki_p vss {15e-15*cap_cpara}
Cwc2 cki_n vss {15e-15*cap_cpara}
Cwc3 ckq_p vss {15e-15*cap_cpara}
Cwc4 ckq_n vss {15e-15*cap_cpara}
Cwd1 dp vss {4e-15*cap_cpara}
Cwd2 dn vss {4e-15*cap_cpara}
Cwy1 y1p vss {6e-15*cap_cpara}
Cwy2 y1n vss {6e-15*cap_cpara}
Cwy3 y2p vss {6e-15*cap_cpara}
Cwy4 y2n vss {6e-15*cap_cpara}
Cwx1 evp vss {6e-15*cap_cpara}
Cwx2 evn vss {6e-15*cap_cpara}
Cwx3 x2p vss {6e-15*cap_cpara}
Cwx4 x2n vss {6e-15*cap_cpara}
Cwe1 ep vss {2e-15*cap_cpara}
Cwe2 en vss {2e-15*cap_cpara}
Cwr1 rp vss {2e-15*cap_cpara}
Cwr2 rn vss {2e-15*cap_cpara}
.ends hogge_pd

* hogge_pd_ls: four level shifters, level D to level L: follower, diode-connected npn, rppd
* drop, npn current sink (four Nx=1 units, 0.22 mA); one rppd reference (0.054 mA) into a diode-connected
* npn (Nx=1) sets the four sinks.
.subckt hogge_pd_ls vcc ep en rp rn upp upn dnp dnn vss
xref vcc nbl vss rppd w=0.5e-6 l=62e-6 b=0
xqref nbl nbl vss vss npn13G2 Nx=1
xs1 vcc ep upp nbl vss hogge_pd_leg
xs2 vcc en upn nbl vss hogge_pd_leg
xs3 vcc rp dnp nbl vss hogge_pd_leg
xs4 vcc rn dnn nbl vss hogge_pd_leg
.ends hogge_pd_ls

* hogge_pd_leg: one level-shifter leg (follower, diode, rppd drop, sink).
* The sink is four Nx=1 units in parallel (xqs1 .. xqs4), as a layout draws it, not one Nx=4 instance: the
* kit draws one emitter-area mismatch (sigma 10 %) per npn13G2 instance whatever its Nx, and the sinks'
* currents set the followers' falling slew, so the four legs' sinks were 73 % of the variance of the
* detector's lock point under mismatch (beryl.mismatch.sensitivity at tt on signoff's cells: each sink's area +10 %
* moved it by -0.035 to +0.036 UI, of an RSS of 0.066 UI; run /work/runs/off_sens_det_ext0). Four units
* average their draws: sigma 5 % a sink.
.subckt hogge_pd_leg vcc in out nbl vss
xqf vcc in e1 vss npn13G2 Nx=1
xqd e1 e1 e2 vss npn13G2 Nx=1
xrls e2 out vss rppd w=1e-6 l=0.8e-6 b=0
xqs1 out nbl vss vss npn13G2 Nx=1
xqs2 out nbl vss vss npn13G2 Nx=1
xqs3 out nbl vss vss npn13G2 Nx=1
xqs4 out nbl vss vss npn13G2 Nx=1
Cw1 e1 vss {1e-15*cap_cpara}
Cw2 out vss {2e-15*cap_cpara}
.ends hogge_pd_leg

* hogge_pd_ckdummy: the load ckq_p/ckq_n carry in place of cki's five clock pairs. A clock
* pair's base is mostly capacitance at 5 GHz (junction plus diffusion charge, about 6 fF a base,
* 30 fF for five), so the dummy is a cap_cmim a side (4.4 u x 4.4 u, about 30 fF) next to the same
* 15 fF of wire as cki's; it draws no bias current. Sized from the hogge_pd bench's 5 GHz
* fundamental of the current each clock source delivers: |I(ckq_p)| / |I(cki_p)| =
* pd_ckq_load_ratio, 0.99 at tt and 0.96 at slow (cmim and junction capacitance move apart over
* the corners). Before this the dummy was 4 u x 4 u, ratio 0.91 at tt. The VCO sees the two loads
* through clkbuf's two identical channels.
.subckt hogge_pd_ckdummy ckp ckn vss
xc1 ckp vss cap_cmim w=4.4e-6 l=4.4e-6
xc2 ckn vss cap_cmim w=4.4e-6 l=4.4e-6
.ends hogge_pd_ckdummy

* hogge_pd_latch: the sampling latches L1 and L3, cml_latch's topology at 2.5 times its tail
* (1.08 mA, qtail Nx=10 m=2, 20 emitters on the same 0.054 mA reference; the kit's model takes
* Nx up to 10) and 0.4 times its loads (rppd w=2.5 u l=2.5 u, about 284 ohm), for the same 0.30 V
* swing at 0.4 times the output time constant. The samplers drive the error XOR's inputs and the
* next latches' data pairs as drawn (their terminal and wire capacitance, extracted); at twice the
* tail (Nx=16, 355 ohm) their outputs tracked the data too slowly before each hold and the
* samplers' eye edge moved 0.04 UI late, costing the timing margin at tt and slow
* (docs/failures/model-margin-and-bandwidth-extracted-detector.md, attempt 3).
.subckt hogge_pd_latch dp dn ckp ckn qp qn vcc vss
xrl1 vcc qp vss rppd w=2.5e-6 l=2.5e-6 b=0
xrl2 vcc qn vss rppd w=2.5e-6 l=2.5e-6 b=0
xqt1 qn dp et vss npn13G2 Nx=1
xqt2 qp dn et vss npn13G2 Nx=1
xqx1 qn qp ex vss npn13G2 Nx=1
xqx2 qp qn ex vss npn13G2 Nx=1
xqc1 et ckp tail vss npn13G2 Nx=1
xqc2 ex ckn tail vss npn13G2 Nx=1
xqtail tail nbias vss vss npn13G2 Nx=10 m=2
xqref nbias nbias vss vss npn13G2 Nx=1
xrref vcc nbias vss rppd w=0.5e-6 l=62e-6 b=0
Ccw1 qp vss {2e-15*cap_cpara}
Ccw2 qn vss {2e-15*cap_cpara}
.ends hogge_pd_latch
