* demux14: CML 1:4 demultiplexer, one 5 Gb/s stream into four 1.25 Gb/s streams (parent block).
*
* Topology: fifteen cml_latch instances in two parts; the 1.25 GHz clock k2 comes in at a port
* (in the lane one div2, xd125, makes it for both demux14 and for demux15's clock).
*  1. First 1:2 on both edges of the 2.5 GHz clock ck (ckp - ckn). Path A is a master-slave
*     pair that samples on ck's rising edge (xa1 transparent while ck is low, xa2 while ck is
*     high); path B is master-slave-slave and samples on ck's falling edge (xb1 high, xb2 low),
*     then xb3 (transparent while ck is high) moves it to change after the rising edge too. After
*     each rising edge of ck, sb (path B) holds the bit sampled at the falling edge before it and
*     sa (path A) the bit sampled at that rising edge: two 2.5 Gb/s streams, sb the earlier bit,
*     both changing just after ck rises.
*  2. Second 1:2 of each stream on both edges of k2, the same master-slave / master-slave-slave
*     pair as in part 1: sb -> xe1,xe2 (MS, q2) and xf1,xf2,xf3 (MSS, q0); sa -> xg1,xg2 (MS, q3)
*     and xh1,xh2,xh3 (MSS, q1). Every output latch is transparent while k2 is high, so q0..q3
*     all change just after k2 rises. k2 toggles just after ck's falling edges, in the middle of
*     the sa/sb bits, so both its edges sample settled bits. After a rising edge of k2 the MS
*     latches hold the pair (sb, sa) sampled at that edge and the MSS latches the pair sampled
*     at the falling edge 400 ps before, so in time order the four bits are q0, q1, q2, q3 (q0
*     the earliest).
*  (Before k2 became a port, each demux14 had its own divide-by-2 of ck for k2, with no reset: two
*  demux14 could start in opposite phases and interleave the even and odd bits wrongly. With k2
*  shared, one divider serves both streams and demux15, and no relative phase can go wrong.)
*
* Ports: dp dn ckp ckn k2p k2n q0p q0n q1p q1n q2p q2n q3p q3n vcc vss
*   dp/dn    5 Gb/s data, level D (high = vcc, 0.3 V single-ended swing), changing once per
*            200 ps bit (in the lane: just after cki_p falls, hogge_pd's ev or od).
*   ckp/ckn  2.5 GHz clock, level C (common mode near 1.45 V, 0.3 V swing a side), with its
*            edges in the middle of the data bits (in the lane: div2 xd25 on cki, edges after
*            cki_p rises). Its load is the clock pairs of 5 cml_latch_lp (xa*, xb*) and 12 fF of
*            wire a side.
*   k2p/k2n  1.25 GHz clock, level C, toggling just after each FALLING edge of ck (in the lane:
*            div2_lp xd125 clocked on ck's falling edges, about 100 ps after them at tt, 128 ps
*            slow, 81 ps fast: the div2_lp bench's k2_edge_ps; 50 ps when xd125 was a div2). Its load
*            is the clock pairs of the 10 second-stage latches and 15 fF of wire a side.
*   q0p..q3n 1.25 Gb/s data, level D, straight from the output latches' collectors (cml_latch_lp
*            rppd loads): each output carries one cml2cmos input and the lane's wire (the bench:
*            20 fF a side); they change about 167 ps (tt; 188 ps slow, 153 ps fast) after the
*            falling edge of ck that raises k2, with k2 crossing 100 ps after that edge (demux14
*            bench), all four within 0.6 ps of each other (1.8 ps at slow); with k2 at 50 ps
*            (xd125 a div2) 117 / 139 / 103 ps. With cml_latch in every place and k2 at 50 ps they
*            changed at 74 / 80 / 69 ps. ck1g25, made from k2, moves with k2, so demux15's set-up
*            does not lose the later k2 (demux_chain bench with xd125 a div2_lp: set-up at
*            demux15's pins 319 / 308 / 333 ps, hold 462 / 457 / 459 ps; 311 / 289 / 329 ps of
*            set-up with xd125 a div2, 356 / 356 / 364 ps with cml_latch in demux14).
*            The 1:4 takes bits b(n) of the input in groups q0..q3 = b(4m+s) .. b(4m+s+3); the
*            group phase s is set by k2's phase against the data.
*
* Levels at tt (vcc 2.5 V): latch levels as in cml_latch_lp (cml_latch's). The clock inputs take
*   level C, what its clock pair expects.
*
* Sizes:
*   cml_latch_lp in all fifteen places (its sheet gives its sizes: a 0.147 mA tail, a third of
*     cml_latch's, loads and reference three times as long, the same 0.3 V swing; 0.165 mA a cell
*     with its reference, against cml_latch's 0.487 mA). The block takes 2.48 mA at tt (2.13 mA
*     slow, 2.94 mA fast; demux14 bench), 6.2 mW from vcc, against 7.29 / 6.22 / 8.67 mA (18.2 mW)
*     with fifteen cml_latch: 4.81 mA (12.0 mW) less a block, 24.0 mW less for the lane's two.
*     Why the slow cell serves every stage (demux14 bench, the stage figures at tt / slow / fast;
*     setup and hold at each latch's data input, track from its own output's last crossing to its
*     sampling edge, each the smallest over the stage's latches and edges):
*       second stage, k2 at 1.25 GHz, 400 ps a phase, k2 crossing 100 ps after ck falls: the
*         masters' input sa/sb settles 246 / 226 / 259 ps before the edge (hold 149 / 164 / 138 ps)
*         and they have followed it 211 / 180 / 231 ps before it; the slaves' input 611 / 580 / 631
*         ps (hold 40 / 54 / 32 ps, their master's clock to output), followed 332 / 310 / 347 ps
*         before. With k2 where div2_lp puts it at each corner (128 ps slow, 81 ps fast; copies of
*         the bench with that k2, no error): masters' setup 255 / 240 ps, hold 135 / 157 ps; slaves'
*         setup 609 / 612 ps, hold 54 / 32 ps. (With k2 at 50 ps, xd125 a div2: masters' setup
*         195 / 176 / 209 ps, hold 200 / 216 / 189 ps; slaves' 560 / 529 / 581, hold 41 / 55 / 32.)
*       first stage, ck at 2.5 GHz, 5 Gb/s in: the masters' input (the bench's data, 100 ps either
*         side of the edges) is followed 70.5 / 60.7 / 76.8 ps before the edge (with cml_latch: 86.5
*         ps at slow), so the cell takes 29 / 39 / 23 ps of the 100 ps; the slaves' input settles
*         271 / 261 / 277 ps before (hold 40 / 55 / 31 ps), followed 145 / 126 / 159 ps before.
*       With cml_latch everywhere (the same bench, slow): setup s1s 287, s2m 227, s2s 612 ps; hold
*       s1s 18, s2m 173, s2s 20 ps; track s1m 86.5, s1s 177, s2m 212, s2s 370 ps. The slower cell
*       gives up setup and track and gains hold (its clock to output is the next latch's hold).
*     The eye at q0..q3 at the bench's sampling instants (400 ps after k2 rises, k2 at 100 ps):
*     0.271 / 0.260 / 0.278 V (with k2 at 50 ps, 500 ps after it: 0.275 / 0.252 / 0.301 V; 0.337 /
*     0.285 / 0.393 V with cml_latch), the outputs settling more slowly.
*   wire: 12 fF (120 um) a side on ck, which runs to five latches; 2 fF (20 um) on dp/dn;
*     4 fF (40 um) a side on sa and sb, which run to the four second-stage latches of their
*     stream; 15 fF (150 um) a side on k2, to ten latches; 2 fF on each latch-to-latch net.
*     (Estimates, unchanged with the cell: its devices are cml_latch's, in the same places.)
.subckt demux14 dp dn ckp ckn k2p k2n q0p q0n q1p q1n q2p q2n q3p q3n vcc vss
* ---- first 1:2 on both edges of ck
* path A: samples at ck rising
xa1 dp dn ckn ckp a1p a1n vcc vss cml_latch_lp
xa2 a1p a1n ckp ckn sap san vcc vss cml_latch_lp
* path B: samples at ck falling, then one more latch so it changes after ck rises
xb1 dp dn ckp ckn b1p b1n vcc vss cml_latch_lp
xb2 b1p b1n ckn ckp b2p b2n vcc vss cml_latch_lp
xb3 b2p b2n ckp ckn sbp sbn vcc vss cml_latch_lp
* ---- second 1:2 of sb (earlier bit of each pair): q2 (MS) and q0 (MSS)
xe1 sbp sbn k2n k2p e1p e1n vcc vss cml_latch_lp
xe2 e1p e1n k2p k2n q2p q2n vcc vss cml_latch_lp
xf1 sbp sbn k2p k2n f1p f1n vcc vss cml_latch_lp
xf2 f1p f1n k2n k2p f2p f2n vcc vss cml_latch_lp
xf3 f2p f2n k2p k2n q0p q0n vcc vss cml_latch_lp
* ---- second 1:2 of sa (later bit of each pair): q3 (MS) and q1 (MSS)
xg1 sap san k2n k2p g1p g1n vcc vss cml_latch_lp
xg2 g1p g1n k2p k2n q3p q3n vcc vss cml_latch_lp
xh1 sap san k2p k2n h1p h1n vcc vss cml_latch_lp
xh2 h1p h1n k2n k2p h2p h2n vcc vss cml_latch_lp
xh3 h2p h2n k2p k2n q1p q1n vcc vss cml_latch_lp
* ---- estimated wire
Cwckp ckp vss {12e-15*cap_cpara}
Cwckn ckn vss {12e-15*cap_cpara}
Cwdp dp vss {2e-15*cap_cpara}
Cwdn dn vss {2e-15*cap_cpara}
Cwsap sap vss {4e-15*cap_cpara}
Cwsan san vss {4e-15*cap_cpara}
Cwsbp sbp vss {4e-15*cap_cpara}
Cwsbn sbn vss {4e-15*cap_cpara}
Cwk2p k2p vss {15e-15*cap_cpara}
Cwk2n k2n vss {15e-15*cap_cpara}
Cwa1p a1p vss {2e-15*cap_cpara}
Cwa1n a1n vss {2e-15*cap_cpara}
Cwb1p b1p vss {2e-15*cap_cpara}
Cwb1n b1n vss {2e-15*cap_cpara}
Cwb2p b2p vss {2e-15*cap_cpara}
Cwb2n b2n vss {2e-15*cap_cpara}
Cwe1p e1p vss {2e-15*cap_cpara}
Cwe1n e1n vss {2e-15*cap_cpara}
Cwf1p f1p vss {2e-15*cap_cpara}
Cwf1n f1n vss {2e-15*cap_cpara}
Cwf2p f2p vss {2e-15*cap_cpara}
Cwf2n f2n vss {2e-15*cap_cpara}
Cwg1p g1p vss {2e-15*cap_cpara}
Cwg1n g1n vss {2e-15*cap_cpara}
Cwh1p h1p vss {2e-15*cap_cpara}
Cwh1n h1n vss {2e-15*cap_cpara}
Cwh2p h2p vss {2e-15*cap_cpara}
Cwh2n h2n vss {2e-15*cap_cpara}
.ends demux14
