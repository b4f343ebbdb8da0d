* demux15: CMOS 1:5, eight 1.25 Gb/s lanes into a 40-bit word at 250 MHz, with its own divide-by-5.
*
* Topology: per lane k, a five-stage shift register (xs1_k .. xs5_k) clocked on every rising edge of
* ck1g25, and five load flops (xl1_k .. xl5_k) clocked once every five cycles by ld; all flops are
* demux15_dff, a true single-phase clock (TSPC) positive-edge flop of 9 transistors whose output
* is the complement of the bit it took. A divide-by-5 (three demux15_dff on the same rising edge, a
* NOR and an inverter) makes ld from div_qb and clk250 from div_qc. ld rises its path delay (about
* 0.36 ns at tt) after a shift, inside the 0.8 ns in which the shift registers hold a whole group;
* clk250 rises three cycles later (about 2.3 ns after ld at tt; ld's buffer is the heavier one),
* inside the 4 ns in which the word is stable.
*
* Ports: d_0 .. d_7 ck1g25 q_0 .. q_39 clk250 vdd vss
*   d_k      CMOS, 1.25 Gb/s, lane k (in the lane: d_2j = even stream's q_j, d_2j+1 = odd's); each
*            drives one flop input (two gates, about 1.5 fF) and 2 fF of wire. Sampled at the rising
*            edge of ck1g25 plus this block's clock-tree delay (about 0.1 ns at tt): at the pins the
*            data must settle no later than about 50 ps after ck1g25 rises and hold until about
*            150 ps after it (200 ps at the slow corner; the demux15 bench's input scan).
*   ck1g25   CMOS 1.25 GHz clock; its load is one inverter (1.5 u / 3 u, about 6 fF).
*   q_(8j+k) bit j (j = 0 the earliest) of the five bits of lane k in one word: q_0..q_7 the first
*            group of eight, q_32..q_39 the last. CMOS; q_(8j+k) for j = 0, 2, 4 straight from a
*            load flop's output stage (held on its node while ld is low, 2.4 ns), for j = 1, 3
*            through an inverter. Each carries 5 fF of wire inside the block.
*   clk250   CMOS 250 MHz, high 3 of the 5 ck1g25 cycles. The word changes about 0.2 ns after ld
*            rises and is then stable for 4 ns; clk250 rises 2.3 ns after ld, so the logic sampling
*            on clk250's rising edge gets about 2.1 ns of setup and 1.8 ns of hold at tt (the demux15
*            bench prints both at each corner).
*
* Divider state (no reset; self-starting: every one of the 8 states enters the 5-cycle loop within
*   two cycles, so the .ic only fixes the word phase). State nodes div_qa, div_qb, div_qc (the
*   outputs of xdva, xdvb, xdvc). With a(n) the sequence 1 1 0 0 0 (a(n) = NOR(a(n-2), a(n-3))),
*   div_qa = not a(n-1), div_qb = a(n-2), div_qc = not a(n-3). The loop's states (qa qb qc):
*   0 0 1 -> 0 1 1 -> 1 1 0 -> 1 0 0 -> 1 0 1 -> back to 0 0 1, one step at each rising edge of
*   ck1g25. ld is high while div_qb is high, clk250 while div_qc is high.
*   Valid start state: div_qa = 0, div_qb = 0, div_qc = vdd with ck1g25 low at t = 0 (the flops'
*   outputs then sit on their nodes, which the .ic sets); with ck1g25 high at t = 0 the output
*   stages are driven, so also set each divider flop's inner nodes: xdva.x = 0, xdva.y = vdd,
*   xdvb.x = 0, xdvb.y = vdd, xdvc.x = vdd, xdvc.y = 0 (x = output, y = its complement).
*   From 0 0 1 with ck1g25 low, ld rises after rising edges n = 0, 5, 10, ...; after the one at
*   n = 5w the word is lane k's bits sampled at edges 5w-4 .. 5w.
*
* Sizes (all L = 0.13 um, the kit's shortest):
*   demux15_dff: stage 1 PMOS 0.5 u (two in series, d and clock), NMOS 0.3 u; stage 2 PMOS 0.5 u,
*     NMOS 0.8 u (a fast fall of the precharged node keeps the output stage's glitch small); output
*     stage 0.5 u / 0.5 u, and 1 u PMOS over 0.4 u NMOS on the load flops that drive a q port
*     directly (5 fF of wire and the lane's load, with a weak NMOS for a small glitch). About 3.5 fF
*     of clock load per flop. The flop's clock-to-output delay (about 60 ps) is several times its
*     hold need, so the shift register and the divider run on one clock net without a race.
*   clock tree: ck1g25 -> xcka (1.5 u / 3 u) -> xckb (6 u / 12 u, ng=6) -> ck: 43 flops (about
*     150 fF) and 40 fF of wire (400 um): about 0.1 ns of delay and edges near 0.1 ns.
*   ld: div_qb -> xlda (1 u / 2 u) -> xldb (5 u / 10 u, ng=5) -> ld: 40 load flops and 40 fF of
*     wire (400 um).
*   clk250: div_qc -> xcoa (0.5 u / 1 u) -> xcob (2 u / 4 u): drives the port's wire.
*   divider logic: NOR2 with 1 u series PMOS and 0.3 u NMOS; inverter 0.3 u / 0.6 u.
*   wire: 2 fF (20 um) on each d_k, 5 fF (50 um) on each q and on clk250, 40 fF on ck and on ld,
*     3 fF on each divider output.
*
* Counts: 83 flops (40 shift, 40 load, 3 divider); 797 MOS devices (83 x 9 in the flops, 32 in the
*   output inverters, 12 in the clock, ld and clk250 buffers, 6 in the divider logic).

* TSPC positive-edge flop: qb = not d at the rising edge of ck. Stage 1 (p-latch, open while ck is
* low): x = not d. Stage 2 (precharged high while ck is low, evaluates while ck is high): y = not x.
* Stage 3 (n-latch, open while ck is high): qb = not y. While ck is low qb holds on its node.
.subckt demux15_dff d ck qb vdd vss wp=0.5e-6 wn=0.5e-6
xp1 n1 d vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1
xp2 x ck n1 vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1
xn1 x d vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1
xp3 y ck vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1
xn2 y x n2 vss sg13_lv_nmos w=0.8e-6 l=0.13e-6 ng=1
xn3 n2 ck vss vss sg13_lv_nmos w=0.8e-6 l=0.13e-6 ng=1
xp4 qb y vdd vdd sg13_lv_pmos w={wp} l=0.13e-6 ng=1
xn4 qb ck n3 vss sg13_lv_nmos w={wn} l=0.13e-6 ng=1
xn5 n3 y vss vss sg13_lv_nmos w={wn} l=0.13e-6 ng=1
.ends demux15_dff

.subckt demux15 d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck1g25
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 vdd vss
* ---- clock tree: ck follows ck1g25
xckan cka ck1g25 vss vss sg13_lv_nmos w=1.5e-6 l=0.13e-6 ng=1
xckap cka ck1g25 vdd vdd sg13_lv_pmos w=3e-6 l=0.13e-6 ng=2
xckbn ck cka vss vss sg13_lv_nmos w=6e-6 l=0.13e-6 ng=6
xckbp ck cka vdd vdd sg13_lv_pmos w=12e-6 l=0.13e-6 ng=6
* ---- divide-by-5 on the rising edge of ck, like the shift registers
xdva div_a ck div_qa vdd vss demux15_dff
xdvb div_qa ck div_qb vdd vss demux15_dff
xdvc div_qb ck div_qc vdd vss demux15_dff
* div_qcb = not div_qc; div_a = NOR(div_qb, div_qcb)
xdin div_qcb div_qc vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1
xdip div_qcb div_qc vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1
xdnp1 div_m div_qb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xdnp2 div_a div_qcb div_m vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xdnn1 div_a div_qb vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1
xdnn2 div_a div_qcb vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1
* ---- load clock: ld follows div_qb
xldan lda div_qb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xldap lda div_qb vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=2
xldbn ld lda vss vss sg13_lv_nmos w=5e-6 l=0.13e-6 ng=5
xldbp ld lda vdd vdd sg13_lv_pmos w=10e-6 l=0.13e-6 ng=5
* ---- clk250 follows div_qc, which rises three cycles of ck1g25 after div_qb (and ld)
xcoan coa div_qc vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcoap coa div_qc vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcobn clk250 coa vss vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=2
xcobp clk250 coa vdd vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=2
* ---- lanes: shift register s1 (newest) .. s5 (oldest), load flops, output inverters
* s1 = not d(n), s2 = d(n-1), s3 = not d(n-2), s4 = d(n-3), s5 = not d(n-4) after edge n; a load
* flop inverts once more, so l1, l3, l5 are the bits and l2, l4 their complements (inverted again
* to q). q_(8j+k) = lane k's bit d(n-4+j).
* lane 0: d_0 -> shift register s1_0..s5_0 -> load flops -> q_0, q_8, q_16, q_24, q_32
xs1_0 d_0 ck s1_0 vdd vss demux15_dff
xs2_0 s1_0 ck s2_0 vdd vss demux15_dff
xs3_0 s2_0 ck s3_0 vdd vss demux15_dff
xs4_0 s3_0 ck s4_0 vdd vss demux15_dff
xs5_0 s4_0 ck s5_0 vdd vss demux15_dff
xl1_0 s1_0 ld q_32 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_0 s2_0 ld l2_0 vdd vss demux15_dff
xl3_0 s3_0 ld q_16 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_0 s4_0 ld l4_0 vdd vss demux15_dff
xl5_0 s5_0 ld q_0 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_0 q_8 l4_0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_0 q_8 l4_0 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_0 q_24 l2_0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_0 q_24 l2_0 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* lane 1: d_1 -> shift register s1_1..s5_1 -> load flops -> q_1, q_9, q_17, q_25, q_33
xs1_1 d_1 ck s1_1 vdd vss demux15_dff
xs2_1 s1_1 ck s2_1 vdd vss demux15_dff
xs3_1 s2_1 ck s3_1 vdd vss demux15_dff
xs4_1 s3_1 ck s4_1 vdd vss demux15_dff
xs5_1 s4_1 ck s5_1 vdd vss demux15_dff
xl1_1 s1_1 ld q_33 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_1 s2_1 ld l2_1 vdd vss demux15_dff
xl3_1 s3_1 ld q_17 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_1 s4_1 ld l4_1 vdd vss demux15_dff
xl5_1 s5_1 ld q_1 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_1 q_9 l4_1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_1 q_9 l4_1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_1 q_25 l2_1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_1 q_25 l2_1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* lane 2: d_2 -> shift register s1_2..s5_2 -> load flops -> q_2, q_10, q_18, q_26, q_34
xs1_2 d_2 ck s1_2 vdd vss demux15_dff
xs2_2 s1_2 ck s2_2 vdd vss demux15_dff
xs3_2 s2_2 ck s3_2 vdd vss demux15_dff
xs4_2 s3_2 ck s4_2 vdd vss demux15_dff
xs5_2 s4_2 ck s5_2 vdd vss demux15_dff
xl1_2 s1_2 ld q_34 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_2 s2_2 ld l2_2 vdd vss demux15_dff
xl3_2 s3_2 ld q_18 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_2 s4_2 ld l4_2 vdd vss demux15_dff
xl5_2 s5_2 ld q_2 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_2 q_10 l4_2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_2 q_10 l4_2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_2 q_26 l2_2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_2 q_26 l2_2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* lane 3: d_3 -> shift register s1_3..s5_3 -> load flops -> q_3, q_11, q_19, q_27, q_35
xs1_3 d_3 ck s1_3 vdd vss demux15_dff
xs2_3 s1_3 ck s2_3 vdd vss demux15_dff
xs3_3 s2_3 ck s3_3 vdd vss demux15_dff
xs4_3 s3_3 ck s4_3 vdd vss demux15_dff
xs5_3 s4_3 ck s5_3 vdd vss demux15_dff
xl1_3 s1_3 ld q_35 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_3 s2_3 ld l2_3 vdd vss demux15_dff
xl3_3 s3_3 ld q_19 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_3 s4_3 ld l4_3 vdd vss demux15_dff
xl5_3 s5_3 ld q_3 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_3 q_11 l4_3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_3 q_11 l4_3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_3 q_27 l2_3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_3 q_27 l2_3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* lane 4: d_4 -> shift register s1_4..s5_4 -> load flops -> q_4, q_12, q_20, q_28, q_36
xs1_4 d_4 ck s1_4 vdd vss demux15_dff
xs2_4 s1_4 ck s2_4 vdd vss demux15_dff
xs3_4 s2_4 ck s3_4 vdd vss demux15_dff
xs4_4 s3_4 ck s4_4 vdd vss demux15_dff
xs5_4 s4_4 ck s5_4 vdd vss demux15_dff
xl1_4 s1_4 ld q_36 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_4 s2_4 ld l2_4 vdd vss demux15_dff
xl3_4 s3_4 ld q_20 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_4 s4_4 ld l4_4 vdd vss demux15_dff
xl5_4 s5_4 ld q_4 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_4 q_12 l4_4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_4 q_12 l4_4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_4 q_28 l2_4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_4 q_28 l2_4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* lane 5: d_5 -> shift register s1_5..s5_5 -> load flops -> q_5, q_13, q_21, q_29, q_37
xs1_5 d_5 ck s1_5 vdd vss demux15_dff
xs2_5 s1_5 ck s2_5 vdd vss demux15_dff
xs3_5 s2_5 ck s3_5 vdd vss demux15_dff
xs4_5 s3_5 ck s4_5 vdd vss demux15_dff
xs5_5 s4_5 ck s5_5 vdd vss demux15_dff
xl1_5 s1_5 ld q_37 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_5 s2_5 ld l2_5 vdd vss demux15_dff
xl3_5 s3_5 ld q_21 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_5 s4_5 ld l4_5 vdd vss demux15_dff
xl5_5 s5_5 ld q_5 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_5 q_13 l4_5 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_5 q_13 l4_5 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_5 q_29 l2_5 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_5 q_29 l2_5 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* lane 6: d_6 -> shift register s1_6..s5_6 -> load flops -> q_6, q_14, q_22, q_30, q_38
xs1_6 d_6 ck s1_6 vdd vss demux15_dff
xs2_6 s1_6 ck s2_6 vdd vss demux15_dff
xs3_6 s2_6 ck s3_6 vdd vss demux15_dff
xs4_6 s3_6 ck s4_6 vdd vss demux15_dff
xs5_6 s4_6 ck s5_6 vdd vss demux15_dff
xl1_6 s1_6 ld q_38 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_6 s2_6 ld l2_6 vdd vss demux15_dff
xl3_6 s3_6 ld q_22 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_6 s4_6 ld l4_6 vdd vss demux15_dff
xl5_6 s5_6 ld q_6 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_6 q_14 l4_6 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_6 q_14 l4_6 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_6 q_30 l2_6 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_6 q_30 l2_6 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* lane 7: d_7 -> shift register s1_7..s5_7 -> load flops -> q_7, q_15, q_23, q_31, q_39
xs1_7 d_7 ck s1_7 vdd vss demux15_dff
xs2_7 s1_7 ck s2_7 vdd vss demux15_dff
xs3_7 s2_7 ck s3_7 vdd vss demux15_dff
xs4_7 s3_7 ck s4_7 vdd vss demux15_dff
xs5_7 s4_7 ck s5_7 vdd vss demux15_dff
xl1_7 s1_7 ld q_39 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl2_7 s2_7 ld l2_7 vdd vss demux15_dff
xl3_7 s3_7 ld q_23 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xl4_7 s4_7 ld l4_7 vdd vss demux15_dff
xl5_7 s5_7 ld q_7 vdd vss demux15_dff wp=1e-6 wn=0.4e-6
xo4n_7 q_15 l4_7 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo4p_7 q_15 l4_7 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xo2n_7 q_31 l2_7 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xo2p_7 q_31 l2_7 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* ---- estimated wire
Cwck ck vss {40e-15*cap_cpara}
Cwld ld vss {40e-15*cap_cpara}
Cwdqa div_qa vss {3e-15*cap_cpara}
Cwdqb div_qb vss {3e-15*cap_cpara}
Cwdqc div_qc vss {3e-15*cap_cpara}
Cwclk clk250 vss {5e-15*cap_cpara}
Cwd0 d_0 vss {2e-15*cap_cpara}
Cwd1 d_1 vss {2e-15*cap_cpara}
Cwd2 d_2 vss {2e-15*cap_cpara}
Cwd3 d_3 vss {2e-15*cap_cpara}
Cwd4 d_4 vss {2e-15*cap_cpara}
Cwd5 d_5 vss {2e-15*cap_cpara}
Cwd6 d_6 vss {2e-15*cap_cpara}
Cwd7 d_7 vss {2e-15*cap_cpara}
Cwq0 q_0 vss {5e-15*cap_cpara}
Cwq1 q_1 vss {5e-15*cap_cpara}
Cwq2 q_2 vss {5e-15*cap_cpara}
Cwq3 q_3 vss {5e-15*cap_cpara}
Cwq4 q_4 vss {5e-15*cap_cpara}
Cwq5 q_5 vss {5e-15*cap_cpara}
Cwq6 q_6 vss {5e-15*cap_cpara}
Cwq7 q_7 vss {5e-15*cap_cpara}
Cwq8 q_8 vss {5e-15*cap_cpara}
Cwq9 q_9 vss {5e-15*cap_cpara}
Cwq10 q_10 vss {5e-15*cap_cpara}
Cwq11 q_11 vss {5e-15*cap_cpara}
Cwq12 q_12 vss {5e-15*cap_cpara}
Cwq13 q_13 vss {5e-15*cap_cpara}
Cwq14 q_14 vss {5e-15*cap_cpara}
Cwq15 q_15 vss {5e-15*cap_cpara}
Cwq16 q_16 vss {5e-15*cap_cpara}
Cwq17 q_17 vss {5e-15*cap_cpara}
Cwq18 q_18 vss {5e-15*cap_cpara}
Cwq19 q_19 vss {5e-15*cap_cpara}
Cwq20 q_20 vss {5e-15*cap_cpara}
Cwq21 q_21 vss {5e-15*cap_cpara}
Cwq22 q_22 vss {5e-15*cap_cpara}
Cwq23 q_23 vss {5e-15*cap_cpara}
Cwq24 q_24 vss {5e-15*cap_cpara}
Cwq25 q_25 vss {5e-15*cap_cpara}
Cwq26 q_26 vss {5e-15*cap_cpara}
Cwq27 q_27 vss {5e-15*cap_cpara}
Cwq28 q_28 vss {5e-15*cap_cpara}
Cwq29 q_29 vss {5e-15*cap_cpara}
Cwq30 q_30 vss {5e-15*cap_cpara}
Cwq31 q_31 vss {5e-15*cap_cpara}
Cwq32 q_32 vss {5e-15*cap_cpara}
Cwq33 q_33 vss {5e-15*cap_cpara}
Cwq34 q_34 vss {5e-15*cap_cpara}
Cwq35 q_35 vss {5e-15*cap_cpara}
Cwq36 q_36 vss {5e-15*cap_cpara}
Cwq37 q_37 vss {5e-15*cap_cpara}
Cwq38 q_38 vss {5e-15*cap_cpara}
Cwq39 q_39 vss {5e-15*cap_cpara}
.ends demux15
