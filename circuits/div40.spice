* div40: divide-by-40 from the 5 GHz Q clock to the PFD's 125 MHz, CML by 4 then CMOS by 10.
*
* Topology: two div2 instances in cascade (xd1 5 -> 2.5 GHz, xd2 2.5 -> 1.25 GHz, both with
* half tied to vdd, i.e. always dividing, and both reset by rst), a CML-to-CMOS converter
* (div40_c2c: each side a cmim coupling capacitor into an lv inverter self-biased at its trip
* point by an rhigh feedback resistor, then three inverters on the a side; the b side is the
* same first stage, a matched load for xd2's other output), then CMOS in the vdd domain: a toggle
* flop (div40_dff with its inverted output fed back, 1.25 GHz -> 625 MHz) and a divide-by-5 shift register of three
* div40_dff (a <- NOR(b, c), b <- a, c <- b), whose a output, buffered, is fdiv. All flops are
* static transmission-gate master-slave flops on the rising clock edge. No ideal source.
*
* Ports: ckp ckn rst fdiv vdd vcc vss
*   ckp/ckn  level C, 5 GHz (clkbuf's ckq). Loads them like one div2 (two latch clock pairs).
*   rst      CMOS (0 / vdd): 1 = reset, to the rst of both div2 (two gates of 8 um x 0.45 um).
*            While rst = 1 both hold op high (div2's reset state) and fdiv stops; when rst falls
*            xd1 starts dividing about 0.9 ns later (its first edge is a1p falling) and xd2 at
*            xd1's next edges. fdiv's first rising edge comes 9.7 ns after the release at tt
*            (11.6 ns slow, 5.5 ns fast), and every period from it holds 40 input cycles (div40
*            bench): the converter's self-bias has to recover from the step in xd2's mean output
*            when it starts toggling (its coupling capacitor carries it onto the inverter gate;
*            docs/failures/div2-reset-start-transients.md), and its tail still moves fdiv's
*            edges enough that fdiv_mhz reads 125.07 MHz over 17 to 47 ns after the release.
*            Only the PFD uses fdiv, during a frequency acquisition of microseconds.
*   fdiv     CMOS (0 / vdd), 125 MHz = f(ckp) / 40; high for 2 of every 5 periods of the
*            625 MHz clock (duty 40 %). The PFD uses its rising edges.
*   vdd      1.2 V, the CMOS part; vcc 2.5 V, the two div2 stages.
*
* State: the two div2 start from their reset state (rst). The CMOS part needs no reset: the
* toggle flop has no invalid state, and the divide-by-5 shift register reaches its single
* 5-state cycle (a b c = 100, 110, 011, 001, 000) from any of its 8 states within 2 of its
* clocks; and fdiv's phase against refclk is free anyway (it follows the VCO's), so no start
* state of the CMOS part matters to the PFD. The CML dividers' reset keeps them out of their
* balanced (metastable) operating point at the start, where a latch resolving slowly once
* stopped the lane's transient (docs/failures/lane-time-step.md).
*
* Levels: the converter's inverters sit at vdd; the coupling capacitors take the level-C common
* mode (about 1.5 V) off the inverter gates, whose bias is the inverter's own trip point, about
* vdd / 2, so no lv gate sees more than vdd. The CML stages are as in div2.
*
* Sizes (tt: 4.2 mA from vcc, 10.5 mW, the two div2; 0.23 mA from vdd, 0.28 mW, at 5 GHz in):
*   coupling xcc*: cap_cmim 10 u x 10 u, about 150 fF, against about 8 fF at the inverter's
*     gate, so 95 % of xd2's 0.3 V swing reaches it.
*   feedback xrf*: rhigh w=0.5 u l=50 u, about 140 kohm: it sets the gate at the inverter's trip
*     point (0.63 V at tt, 0.59 V slow, 0.66 V fast) and, divided by the inverter's gain as seen
*     from the gate, gives a high-pass corner far under 1.25 GHz, so a 400 ps half-period of the
*     clock droops little and the input stays well across the trip point.
*   first inverters n 1 u / p 2.5 u, l 0.13 u: 25 uA through each while biased at its trip
*     point (13 uA slow, 51 uA fast); small-signal gain at 1.25 GHz 3.4 (2.5 slow, 4.4 fast),
*     so the 0.3 V input becomes about 1 V at its output and rail to rail one inverter later;
*     then n 1 u / p 2.5 u to the flop clock, which carries one flop (about 6 gates).
*   flops: n 0.5 u / p 1.2 u (l 0.13 u) in the data path, the same in the transmission gates
*     and keepers; each flop makes its own clock phases (two inverters). The toggle flop at
*     1.25 GHz has 800 ps for clock-to-output plus setup; the divide-by-5 at 625 MHz 1.6 ns.
*   625 MHz clock buffer: two inverters (n 1 u / p 2.5 u) from the toggle flop to the three
*     flops of the divide-by-5.
*   NOR: n 0.5 u, series p 2.4 u, for about equal rise and fall into one flop's input.
*   fdiv buffer: two inverters, the last n 2 u / p 5 u, for the PFD's input and about 50 um of
*     wire.
*   wire: 5 fF (50 um) on each CML net between xd1, xd2 and the converter; 3 fF (30 um) on
*     each CMOS clock net; 2 fF on each converter gate.
.subckt div40 ckp ckn rst fdiv vdd vcc vss
* ---- CML divide by 4 ----
xd1 ckp ckn vdd rst a1p a1n vcc vss div2
xd2 a1p a1n vdd rst a2p a2n vcc vss div2
Ccw1 a1p vss {5e-15*cap_cpara}
Ccw2 a1n vss {5e-15*cap_cpara}
Ccw3 a2p vss {5e-15*cap_cpara}
Ccw4 a2n vss {5e-15*cap_cpara}
* ---- CML to CMOS, 1.25 GHz ----
xc2c a2p a2n ck1 vdd vss div40_c2c
Ccw5 ck1 vss {3e-15*cap_cpara}
* ---- toggle flop, 1.25 GHz -> 625 MHz ----
xft tqb tq tqb ck1 vdd vss div40_dff
xib1 tq ck2b vdd vss div40_inv wn=1e-6 wp=2.5e-6
xib2 ck2b ck2 vdd vss div40_inv wn=1e-6 wp=2.5e-6
Ccw6 ck2 vss {3e-15*cap_cpara}
* ---- divide by 5, 625 MHz -> 125 MHz: a <- NOR(b, c), b <- a, c <- b ----
xnor qb qc da vdd vss div40_nor2
xfa da qa qab ck2 vdd vss div40_dff
xfb qa qb qbb ck2 vdd vss div40_dff
xfc qb qc qcb ck2 vdd vss div40_dff
* ---- output buffer ----
xio1 qa fdb vdd vss div40_inv wn=0.5e-6 wp=1.2e-6
xio2 fdb fdiv vdd vss div40_inv wn=2e-6 wp=5e-6
.ends div40

* CMOS inverter (lv devices), l = 0.13 um
.subckt div40_inv a y vdd vss wn=0.5e-6 wp=1.2e-6
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13e-6 ng=1
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13e-6 ng=1
.ends div40_inv

* two-input NOR: y = not (a or b)
.subckt div40_nor2 a b y vdd vss
xmn1 y a vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xmn2 y b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xmp1 m a vdd vdd sg13_lv_pmos w=2.4e-6 l=0.13e-6 ng=1
xmp2 y b m vdd sg13_lv_pmos w=2.4e-6 l=0.13e-6 ng=1
.ends div40_nor2

* transmission gate: a <-> b, on while g is high (gb low)
.subckt div40_tg a b g gb vdd vss
xmn a g b vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xmp a gb b vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6 ng=1
.ends div40_tg

* static master-slave D flop, rising-edge: q takes d at the rising edge of ck; qb = not q.
* Master transparent while ck is low, slave while ck is high; clocked keepers in both.
.subckt div40_dff d q qb ck vdd vss
xic ck ckb vdd vss div40_inv
xic2 ckb cki vdd vss div40_inv
* master
xt1 d m1 ckb cki vdd vss div40_tg
xi1 m1 m2 vdd vss div40_inv
xi2 m2 m3 vdd vss div40_inv
xt2 m3 m1 cki ckb vdd vss div40_tg
* slave
xt3 m2 s1 cki ckb vdd vss div40_tg
xi3 s1 q vdd vss div40_inv
xi4 q s3 vdd vss div40_inv
xt4 s3 s1 ckb cki vdd vss div40_tg
xi5 q qb vdd vss div40_inv
.ends div40_dff

* CML (level C) to CMOS: cmim coupling into lv inverters self-biased at their trip point.
* out is high while inp is high.
.subckt div40_c2c inp inn out vdd vss
xcca inp ga cap_cmim w=10e-6 l=10e-6
xrfa ya ga vss rhigh w=0.5e-6 l=50e-6 b=0
xi1a ga ya vdd vss div40_inv wn=1e-6 wp=2.5e-6
xi2a ya yb2 vdd vss div40_inv wn=1e-6 wp=2.5e-6
xi3a yb2 yo vdd vss div40_inv wn=1e-6 wp=2.5e-6
xi4a yo out vdd vss div40_inv wn=1e-6 wp=2.5e-6
* b side: the same first stage, a matched load on inn
xccb inn gb cap_cmim w=10e-6 l=10e-6
xrfb yb gb vss rhigh w=0.5e-6 l=50e-6 b=0
xi1b gb yb vdd vss div40_inv wn=1e-6 wp=2.5e-6
Ccwa ga vss {2e-15*cap_cpara}
Ccwb gb vss {2e-15*cap_cpara}
.ends div40_c2c
