* lane: the beryl-lock receiver slice, 10 Gb/s NRZ with its own clock recovery, and a 5 Gb/s half-speed mode:
* one receiver lane (lanerx, circuits/lanerx.spice, whose header gives the data path, the clock recovery, the
* modes, idle and the wire loads) and its own reference loop beside it.
*
* Frequency acquisition: div40 on lanerx's Q clock (ckq_p/ckq_n) gives 125 MHz, which the PFD compares with
* refclk; up/dn go to the logic, which sets code and then hands over with en. The two-lane slice
* (circuits/lanes2.spice) shares one div40 and PFD between two lanerx instead.
* The reference loop off: div40's CML stages (its two div2, 10.5 mW from vcc at tt, div40's bench) sit on
* their own switched rail vsw_f, fed from vcc by a railsw (xsf) that refoff opens; railsw's clamp then holds
* vsw_f at vss (a floating rail left the lane with no operating point: docs/failures/lane-idle-floating-rails.md).
* The logic holds refoff = 1 whenever the lane does not need the loop: after the handover (LOCK, DATA), in
* idle, and until a re-acquisition asks for it again, so the lane carrying data pays none of div40's CML
* current. div40's reset is rstref (no longer rstdiv, which keeps the lane's own dividers); the logic holds
* it high while refoff is high and releases it 64 ns after refoff falls. The div40_wake bench (railsw and
* div40 on the div40 bench's 5 GHz level-C clock; schematic; fast / tt / slow):
*   into off: vsw_f below vcc / 10 4.7 / 6.0 / 8.6 ns after refoff rises.
*   off: div40 and xsf draw 0.35 / 0.16 / 0.076 mW (against 13.55 / 10.79 / 8.67 mW on, the div40 deck):
*   from vcc 1.1 / 0.19 / 9.3 nA (the switch, off); from vdd 279 / 132 / 67 uA, div40's converter and
*   CMOS part (on: 272 / 233 / 210 uA), nearly all of it; the switch's input inverter under 0.2 nA.
*   wake: vsw_f within twice its drop (8.5 / 9.2 / 11.1 mV) of vcc 3.3 / 3.9 / 5.2 ns after refoff falls;
*   with rstref released 64 ns after that, fdiv's first rising edge 9.4 / 5.6 / 10.9 ns after the release
*   and its first good edge (every period from it 40 input cycles, to the run's end: 4 to 5 periods)
*   9.4 / 13.4 / 10.9 ns after it (one short period at tt), so fdiv is good 73.4 / 77.4 / 74.8 ns after
*   refoff falls; a frequency acquisition takes microseconds, and the wake from idle needs no acquisition.
* xsf is the lane's railsw as it stands (sized for about 8 mA: 9.2 mV of drop at tt with div40's 4.2 mA, the
* wake bench's on_drop_mv), so no new cell; it adds 5003 um2 of devices to the lane (devarea; 3600 um2 of
* it railsw's MIM decoupling), twice div40's own 2562 um2. A switch and decoupling sized for div40 alone are
* open (not simulated).
* What stays on with the loop off, and what conducts into the dead rail (the same bench):
*   div40's inputs ckp/ckn (clkbuf's ckq, on) go into xd1's latch clock pairs; their DC current from the
*   clock falls from the pairs' base current, 0.60 / 1.14 / 2.60 uA on, to 0.021 / 0.027 / 0.044 uA off,
*   and the current out of div40's CML into the clamped rail averages 0.039 / 0.046 / 0.26 uA (0.73 uA
*   at its largest sample, slow) with the rail under 0.02 mV, so no current worth a figure flows from a
*   block that is on into the dead rail, as lanerx's header has it for its own switched rails. rstref
*   and div2's half (tied to vdd) drive MOS gates only.
*   div40's CML-to-CMOS converter and its CMOS part are on vdd and stay powered: with xd2's outputs dead
*   the coupling capacitors carry no signal, the CMOS part stops (fdiv static, no crossing while off) and
*   the converter's self-biased inverters draw the vdd current above (more than the two first stages'
*   25 uA each at tt, so stages after them conduct too; not resolved further). Open: the rail's fall is
*   carried by the coupling capacitors onto the first stages' gates, which go down to -0.71 / -0.66 /
*   -0.62 V and are back above -0.1 V 5.2 / 6.7 / 9.1 ns after refoff rises: their PMOS see up to about
*   2 V across the gate oxide (1.86 V at tt) for those ns at each power-down (div40 on lanerx's vsw_k
*   saw a like fall at each idle before; not measured there); at wake they stay under vdd (at most
*   0.97 V, fast). A clamp on those gates is not simulated.
*   The PFD (CMOS on vdd) keeps taking refclk: with fdiv static its up output goes high at refclk's
*   first edge and stays, dn stays low (the flops' reset needs both), and it draws 2.6 uW at tt from vdd
*   (the pfd bench's pfd_static_uw, against pfd_power_uw 52 uW with both inputs running); up and dn are
*   not used by the logic outside acquisition, so no switch is given to it.
*
* Ports: lanerx's, and
*        refoff         CMOS (logic): 1 = the reference loop's CML off (xsf opens, vsw_f clamped to vss);
*                       a static line, one railsw's input gates (about 10 fF), no wire load
*        rstref         CMOS (logic): 1 = div40 held in reset (its two div2); static, two gates of div2's
*                       reset shifter, no wire load
*        refclk         125 MHz CMOS reference (bench)
*        up, dn         PFD outputs (to the logic)
* The ports are in the order they had before the receiver became its own subcircuit, with refoff and rstref
* after idle; the circuit is one level deeper (lanerx's nodes are xlane.xrx.NODE in a deck whose lane is
* xlane). lanerx's vsw_k port (its dividers' rail) is no longer used here: div40 left it for vsw_f.
* Wire loads: vsw_f 200 um from its switch to div40 (20 fF, as lanerx's switched rails); div40 to the PFD
* short (fdiv one CMOS gate's load, none added).
.subckt lane rxp rxn refclk rext calclk trim_0 trim_1 trim_2 trim_3 trim_4
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icp_0 icp_1 en rstdiv half idle refoff rstref
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 cmp up dn vcc vdd vss
xrx rxp rxn rext calclk trim_0 trim_1 trim_2 trim_3 trim_4
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icp_0 icp_1 en rstdiv half idle
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 cmp ckq_p ckq_n vsw_k vcc vdd vss lanerx
* ---- frequency acquisition: div40's CML on its own switched rail vsw_f (refoff = 1 opens xsf), reset by rstref
xsf refoff vsw_f vcc vdd vss railsw
Cw_swf vsw_f vss {20e-15*cap_cpara}
xd40 ckq_p ckq_n rstref fdiv vdd vsw_f vss div40
xpfd refclk fdiv up dn vdd vss pfd
.ends lane
