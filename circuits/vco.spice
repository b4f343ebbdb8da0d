* vco: two-stage HBT CML ring oscillator at 5 GHz with quadrature outputs, its delay steered by the
* tuning and centring currents.
*
* Topology: two identical stages in a ring (vco_stage); stage A drives ip/in from qn/qp (the ring's
* inversion), stage B drives qp/qn from ip/in, so Q lags I by a quarter period (88.7 to 89.2 deg over
* the corners in the vco bench). Each stage is an npn13G2 input pair and a cross-coupled npn13G2
* pair (negative resistance) sharing rppd loads to vcc; each pair has its own tail. The tails are
* LV NMOS mirrors under npn13G2 cascodes whose bases sit at vdd (emitters near 0.36 to 0.44 V), so no
* LV MOS sees more than about 0.5 V while the pairs' emitters sit near 1.45 to 1.55 V.
* Tuning is current steering between the two tails of each stage: the more current in the
* cross-coupled pair (and the less in the input pair), the longer each stage regenerates and the
* lower the frequency. Steering was chosen over tail-current tuning with load compensation because
* the total current per stage, hence the swing at level D and the supply current, stays put while
* the frequency moves (the swing moves only with the ratio, by about 1 % over the analog range).
*   latch tail  = 4 x I(x) + (ifine + icoarse) / 4
*   input tail  = 4 x I(y) + icentre / 2
*   and the sinks at x and y take icentre / 8 and (ifine + icoarse) / 16 back, so each stage's
*   total, 4 x (I(rx) + I(ry)), does not depend on the pin currents.
* ifine and icoarse come from tune, falling as vctl rises (its output is the vref-side device of
* each pair, the one whose headroom is safe), so they slow the ring: the frequency rises with vctl.
* icentre comes from centre_dac and speeds the ring: the frequency rises with the code.
* The fixed part of the bias is two kit-resistor references from vcc into NMOS diodes (x, y):
* (vcc - Vgs) / R, so the tails follow the sheet resistance as the loads do (the swing is then
* R-ratio x (vcc - Vgs)), and vary with vcc by about 1.2 x its own 5 %.
*
* Ports: ifine icoarse icentre ip in qp qn vcc vdd vss
*   ifine, icoarse, icentre  currents sourced into the VCO (by tune's and centre_dac's PMOS); each
*                  pin is an NMOS diode to vss, held at 0.3 to 0.55 V over its current range.
*   ip/in, qp/qn   level D: high near vcc (vcc - 0.04 to 0.07 V at the peak), single-ended swing
*                  0.25 to 0.40 V over the corners at 5 GHz (vco bench), I from stage A, Q from B.
*                  Load assumed: clkbuf's npn pair bases and 20 fF (200 um) of wire on each output.
*   vcc 2.5 V (ring, references), vdd 1.2 V (cascode bases only; no vdd current), vss.
*
* Sizes and reasons (currents at tt, lock):
*   pairs: npn13G2 Nx=1, about 0.44 mA (input) and 0.46 mA (latch) per stage at lock: the smallest device,
*     whose junctions add least to the stage's own load; its fT is far above what a 5 GHz ring needs.
*   loads: rppd w=2 u l=3.68 u (about 490 ohm with the heads), with about 0.9 mA a stage: 0.32 V
*     single-ended swing at tt (0.25 V slow, 0.40 V fast: the window's two ends). The stage's RC with clkbuf's bases and 25 fF of wire (5 fF of it inside the cell, see wire:) puts 5 GHz at a
*     steering ratio near 0.5, where the latch still regenerates the swing to within 10 % of I x R.
*     Wider swing would pass Vbc = +0.4 V at the fast corner (the latch pair's Vbc is the swing).
*   cascodes: npn13G2 Nx=1, bases at vdd; Vce 1.0 to 1.2 V, under the kit's 1.6 V.
*   references: rx rppd w=1 u l=67 u (about 17.5 kohm) and ry l=72 u (about 18.8 kohm) from vcc,
*     about 117 and 108 uA, into diodes of m=6 and m=5 units (w=2 u, l=1 u); tails m=24 and m=20
*     (ratio 4): latch 0.47 mA and input 0.43 mA fixed per stage before the pins' share.
*   pin families (each a count of one unit device, so ratios hold over corners):
*     ifine: unit w=0.5 u l=2 u; diode m=16, one m=4 output into each latch tail (1/4), sink m=1 at y
*       (1/16). 40 uA at lock (tune's fine DC) puts the pin near 0.45 V.
*     icoarse: unit w=1 u l=2 u; diode m=32, outputs m=8 (1/4), sink m=2 at y (1/16); about 200 uA.
*     icentre: unit w=1 u l=2 u; diode m=16, outputs m=8 into each input tail (1/2), sink m=2 at x
*       (1/8); 44 to 242 uA over the codes (tt).
*   The centring weight is twice the tuning weight so that the DAC's 63 steps of about 3 uA span
*     2.1 to 4.0 GHz over the corners (33 to 63 MHz a step), while the fine path's 41 uA/V
*     (about 10 uA/V in each tail) gives 311 MHz/V at tt (245 slow, 380 fast: ratio 1.55).
*   Supplies at lock (vco bench, VCO alone on vcc; VCO, tune and DAC on vdd): vcc 1.97 mA (4.9 mW)
*     at tt, 1.64 slow, 2.40 fast; vdd 0.62 mA (0.74 mW) at tt.
*   wire: none in this schematic. The drawn cell (layout/vco.tcl, cell vco) gives its own wire
*     capacitance through its extraction (signoff extract signoff/vco.toml vco): about 9 fF on each
*     of ip, in, qp, qn inside the cell (the bus, the cross-coupling and the next stage's bases),
*     where the sizing above assumed 5 fF (50 um) before the cell was drawn; the tails' nodes sit
*     within the cluster of their devices.
.subckt vco ifine icoarse icentre ip in qp qn vcc vdd vss
* ring: stage A gives ip/in from qn/qp (the ring's inversion), stage B gives qp/qn from ip/in
* tails: ti* input pair, tl* latch pair; s** their mirror drains under the cascodes
xsa qn qp ip in tia tla vcc vss vco_stage
xsb ip in qp qn tib tlb vcc vss vco_stage
* npn cascodes over the MOS tails, bases at vdd
xqcia tia vdd sia vss npn13G2 Nx=1
xqcla tla vdd sla vss npn13G2 Nx=1
xqcib tib vdd sib vss npn13G2 Nx=1
xqclb tlb vdd slb vss npn13G2 Nx=1
* fixed references from vcc
xrx vcc x vss rppd w=1u l=67u b=0
xmdx x x vss vss sg13_lv_nmos w=2u l=1u ng=1 m=6
xry vcc y vss rppd w=1u l=72u b=0
xmdy y y vss vss sg13_lv_nmos w=2u l=1u ng=1 m=5
* pin diodes
xmdf ifine ifine vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16
xmdc icoarse icoarse vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
xmde icentre icentre vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16
* latch tails: fixed from x, plus ifine and icoarse (they slow the ring)
xmla sla x vss vss sg13_lv_nmos w=2u l=1u ng=1 m=24
xmlb slb x vss vss sg13_lv_nmos w=2u l=1u ng=1 m=24
xmfa sla ifine vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4
xmfb slb ifine vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4
xmca sla icoarse vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
xmcb slb icoarse vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
* input tails: fixed from y, plus icentre (it speeds the ring)
xmya sia y vss vss sg13_lv_nmos w=2u l=1u ng=1 m=20
xmyb sib y vss vss sg13_lv_nmos w=2u l=1u ng=1 m=20
xmea sia icentre vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
xmeb sib icentre vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
* sinks that keep each stage's total constant
xmfy y ifine vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xmcy y icoarse vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
xmex x icentre vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
.ends vco

* One ring stage: input pair q1/q2, cross-coupled pair q3/q4, rppd loads (wire from the extraction).
.subckt vco_stage inp inn outp outn ti tl vcc vss
xq1 outn inp ti vss npn13G2 Nx=1
xq2 outp inn ti vss npn13G2 Nx=1
xq3 outn outp tl vss npn13G2 Nx=1
xq4 outp outn tl vss npn13G2 Nx=1
xr1 vcc outp vss rppd w=2u l=3.68u b=0
xr2 vcc outn vss rppd w=2u l=3.68u b=0
.ends vco_stage
