* sa_comp: StrongARM latch comparator with reset and an SR output latch, vdd domain.
*
* Topology: a clocked NMOS tail (mt) under an NMOS input pair (m1 on inp, m2 on inn) whose drains
* dip/din feed a cross-coupled inverter pair (m3/m5 on ln, m4/m6 on lp). While clk is low four
* PMOS (m7..m10) hold ln, lp, dip and din at vdd; when clk rises the pair discharges dip and din
* at rates set by inp and inn, and the cross-coupled pair regenerates: inp > inn pulls ln low
* and leaves lp high. An inverter on each of ln and lp gives set and rst (both 0 during reset),
* and a NOR2 SR latch holds the decision through the reset phase, so outp/outn change once per
* clock, just after clk rises. The inverters keep the SR latch's state-dependent load off ln and
* lp (a NAND latch on them directly repeated its last decision; a failure note records it).
*
* Ports: inp inn clk outp outn vdd vss
*   inp, inn   analog inputs in the vdd domain; common mode about 0.6 V to vdd (the pair needs
*              its Vgs and the tail's Vds). In term_cal they sit at 0.87 to 0.91 V.
*   clk        CMOS; high = evaluate, low = reset. term_cal and the bench run it at the logic's
*              125 MHz (4 ns to decide; the slowest decision in the bench takes 1.9 ns).
*   outp/outn  CMOS, complementary: outp = 1 when inp > inn at the last rising edge of clk;
*              valid about 1.2 ns after the edge for a 5 mV input (tt; 1.9 ns slow, 0.9 ns
*              fast), until the next edge.
*   vdd, vss   1.2 V and ground.
*
* Sizes:
*   mt     nmos w = 1 um, l = 0.13 um: a current-limited tail, so the pair integrates at a small
*          overdrive (0.15 to 0.2 V) and gives gain before the latch pair takes over; with a 4 um
*          tail the offset was about twice as large.
*   m1/m2  nmos w = 32 um (16 fingers), l = 1 um: 32 um2 of gate each for a small Vt spread (the
*          kit's 3.9 mV um / sqrt(WL) gives 0.7 mV a device).
*   m3/m4  nmos w = 8 um (4 fingers), l = 0.5 um: their mismatch reaches the input divided by the
*          pair's gain; at 2/0.13 um they dominated the offset.
*   m5/m6  pmos w = 4 um (2 fingers), l = 0.3 um: 8/0.5 um made no difference to the offset.
*   m7..m10 reset pmos w = 1 um, l = 0.13 um: reset of ln, lp (about 20 fF) and dip, din (about
*          60 fF with the pair's drains) well within the 4 ns low phase.
*   buffers nmos 0.5/0.13, pmos 1/0.13; SR latch NOR2 nmos 0.5/0.13, pmos 2/0.13 (two in series).
*   wire: 2 fF on ln, lp (inside the cluster), 5 fF on outp, outn (50 um to the user).
* Figures (sa_comp bench, tt): offset 2.5 mV rms over eight mismatch samples (seeds 1 to 8, one a
*   run), clock to output 1.25 ns at +-5 mV, no static current; 74 uA average from vdd at 125 MHz
*   with a changing input.
.subckt sa_comp inp inn clk outp outn vdd vss
* tail and input pair
xmt tail clk vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xm1 dip inp tail vss sg13_lv_nmos w=32e-6 l=1e-6 ng=16
xm2 din inn tail vss sg13_lv_nmos w=32e-6 l=1e-6 ng=16
* cross-coupled pair (d g s b)
xm3 ln lp dip vss sg13_lv_nmos w=8e-6 l=0.5e-6 ng=4
xm4 lp ln din vss sg13_lv_nmos w=8e-6 l=0.5e-6 ng=4
xm5 ln lp vdd vdd sg13_lv_pmos w=4e-6 l=0.3e-6 ng=2
xm6 lp ln vdd vdd sg13_lv_pmos w=4e-6 l=0.3e-6 ng=2
* reset while clk is low
xm7 ln clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xm8 lp clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xm9 dip clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xm10 din clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* buffers: set = not ln, rst = not lp; both 0 while clk is low, whatever the latch holds
xbi1 set ln vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xbi2 set ln vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xbi3 rst lp vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xbi4 rst lp vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* SR latch of NOR2: outn = nor(set, outp), outp = nor(rst, outn)
xsa1 sa1 set vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xsa2 outn outp sa1 vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xsa3 outn set vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xsa4 outn outp vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xsb1 sb1 rst vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xsb2 outp outn sb1 vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xsb3 outp rst vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xsb4 outp outn vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
* wire loads
Ccw1 ln vss {2e-15*cap_cpara}
Ccw2 lp vss {2e-15*cap_cpara}
Ccw3 outp vss {5e-15*cap_cpara}
Ccw4 outn vss {5e-15*cap_cpara}
.ends sa_comp
