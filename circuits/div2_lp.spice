* div2_lp: low-current CML divide-by-2 (parent block): div2's ring on two cml_latch_lp, with
* emitter-follower outputs at a lower sink current, and div2's reset and half. For the lane's
* 1.25 GHz divider xd125 (2.5 GHz in), whose load is the cml_latch_lp clock pairs of both demux14's
* second stages and ck1g25's cml2cmos.
*
* Topology: div2's, device for device (see div2's header for the why of each part): xl1 (transparent
*   while ckp is low) takes xl2's output inverted, xl2 (transparent while ckp is high) takes xl1's
*   output, so op - on toggles once per ckp period, its edges after ckp's RISING edges. Emitter
*   followers (xqf1/2) shift xl2's output (level D) to op/on at level C, their sinks (xqs1/2) mirrored
*   from a reference branch (xrref into the diode xqref over xrer). Everything sits on a local rail vcl
*   through the hv PMOS switch xsw, which `half` turns on through the level shifter xnh/xrpu; `rst`
*   drives the level shifter xnr/xrpr whose node rs gates the pins xpr1/xpr2 (vcl to l1p and l2p),
*   with the matched always-off dummies xpd1/xpd2 on l1n and l2n. No ideal source.
*
* Ports: ckp ckn half rst op on vcc vss (div2's, in div2's order and meaning)
*   ckp/ckn  clock in, level C (2.5 GHz from the lane's xd25).
*   half     CMOS: 1 = dividing, 0 = off (the switch opens; no current but leakage).
*   rst      CMOS (vdd domain): 1 = reset (op held high), 0 = dividing; releases as div2's.
*   op/on    level C, the clock divided by 2, edges after ckp's rising zero crossings.
*   Timing with the lane's k2 load (div2_lp bench, schematic): op - on crosses 99.9 ps (tt;
*            128.1 ps slow, 80.7 ps fast) after each rising zero crossing of ckp - ckn (in the lane
*            ck25's FALLING edge), the rising and falling k2 edges within 0.9 / 1.1 / 0.8 ps of each
*            other; a div2 in the same place crossed 48.7 / 60.7 / 40.0 ps after it (div2 bench's
*            k2_edge_ps). The extra 50 to 67 ps is cml_latch_lp's slower clock-to-output (74.5 ps at
*            tt against cml_latch's, its bench). demux14 samples right with it: its bench with k2
*            100 ps after ck's falling edges, and the demux_chain bench on this block (figures in
*            demux14's header and the benches).
*   Levels with that load: op's swing 0.347 / 0.308 / 0.384 V single-ended, common mode 1.529 /
*            1.471 / 1.622 V (level C; a div2's 5 GHz output sits at 1.503 / 1.439 / 1.598 V: the
*            followers' lower current gives 20 to 30 mV less Vbe), low level 1.334 / 1.298 /
*            1.406 V. cml_latch_lp's clock pair then sees its base at most 1.81 V (fast) against
*            its collectors (the data pair's emitters) near vcc - Vbe, so it stays out of
*            saturation, as with div2.
*
* State nets: l1p/l1n, l2p/l2n (xl1's and xl2's outputs), as in div2; op is high while l2p is high.
*
* Sizes (why each differs from div2's; figures from the div2_lp bench, schematic, tt / slow / fast,
* make bench B=div2_lp, 2026-12-23):
*   In all 0.970 mA from vcc at tt (0.821 slow, 1.157 fast), 2.42 / 1.95 / 3.04 mW, dividing,
*     against a div2's 2.103 / 1.777 / 2.515 mA (5.26 / 4.22 / 6.60 mW, the same bench's xa and
*     the div2 bench): 1.13 mA, 2.83 mW less at tt for the lane's xd125.
*   latches xl1, xl2: cml_latch_lp (0.147 mA tail, 0.165 mA with its reference, the same 0.3 V
*     swing as cml_latch; its sheet): the ring only has to toggle at 1.25 GHz. It still divides
*     with ck25 at 3.75 and 5 GHz at all three corners (the bench's fmax_in_ghz 5, the highest
*     it tries), twice the lane's 2.5 GHz.
*   followers: sinks xqs1/2 Nx=1 over rppd w=1 u l=6.2 u (twice div2's 3.1 u, so about half its
*     0.51 mA: 0.47 V on about 1.7 kohm, about 0.27 mA each at the tt operating point), reference
*     0.05 mA (xrref rppd w=0.5 u l=44 u, xrer l=19 u:
*     div2's 23 u and 9.5 u about doubled, the same 0.5 V on xrer and the same 1:5 ratio). The k2
*     load is about 170 fF a side (twenty cml_latch_lp clock pairs, about 6 fF each; xcck's gate;
*     45 fF of wire). With half div2's sink current the followers cut off for part of each
*     falling edge (k2_vbe_min_v 0.675 / 0.645 / 0.678 V against 0.807 / 0.745 / 0.830 V mean;
*     div2 with its heavier cml_latch load: 0.630 / 0.606 / 0.625 V), so the falling side slews at
*     about 1.5 V/ns; the rising side, which sets the crossing, does not, and the swing is full
*     within the 400 ps half period (above). A quarter of div2's sink would slew 0.3 V in about
*     0.35 ns, near the half period at slow: not tried.
*   reset pins xpr1/xpr2 and dummies xpd1/xpd2: sg13_hv_pmos w=12 u l=0.45 u ng=2, half of div2's
*     24 u for a third of its tail. The pin must leave a held latch no stable state with qp low
*     while the clock runs: at slow, with ck25 running, the held op - on fell to 0.182 V with
*     12 u, 0.103 V with 8 u, and with 6 u the ring broke out (six crossings under rst = 1), so
*     12 u keeps twice the failing width (div2 kept 1.5 times). Held with the clock static (as
*     in the lane, where rstdiv holds xd25 too): 0.291 / 0.272 / 0.310 V; with it running
*     0.205 / 0.182 / 0.211 V; no crossing at any corner. Release: first op - on crossing 0.92 /
*     0.78 / 0.89 ns after rst falls, op falling, the state the reset holds (div2: about 0.93 ns).
*     While rst = 1 the block draws 1.12 / 0.96 / 1.37 mA (the shifter's pull-up's 0.15 mA with it).
*   switch xsw, its shifter, the reset shifter, xcdec, wire: div2's (the switch drops 8 mV at
*     tt, operating point, against div2's 18 mV; the reset shifter's pull-up into the smaller pins'
*     gates).
*   off (half = 0): 0.0002 / 0.02 / 0.01 uA, op - on static (3 uV peak-to-peak).
.subckt div2_lp ckp ckn half rst op on vcc vss
* supply switch and level shifter (div2's)
xsw vcl ngate vcc vcc sg13_hv_pmos w=800e-6 l=0.45e-6 ng=40
xrpu vcc ngate vss rhigh w=0.5e-6 l=37e-6 b=0
xnh ngate half vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1
xcdec vcl vss cap_cmim w=25e-6 l=25e-6
* reset: level shifter and one pin a latch (half of div2's width for a third of its tail; header)
xrpr vcc rs vss rhigh w=0.5e-6 l=4.6e-6 b=0
xnr rs rst vss vss sg13_hv_nmos w=8e-6 l=0.45e-6 ng=2
xpr1 l1p rs vcl vcc sg13_hv_pmos w=12e-6 l=0.45e-6 ng=2
xpr2 l2p rs vcl vcc sg13_hv_pmos w=12e-6 l=0.45e-6 ng=2
* matched dummies (gate at vcc: always off) on the other outputs
xpd1 l1n vcc vcl vcc sg13_hv_pmos w=12e-6 l=0.45e-6 ng=2
xpd2 l2n vcc vcl vcc sg13_hv_pmos w=12e-6 l=0.45e-6 ng=2
Ccrs rs vss {5e-15*cap_cpara}
* the ring: xl1 transparent while ckp is low, takes xl2 inverted; xl2 transparent while ckp high
xl1 l2n l2p ckn ckp l1p l1n vcl vss cml_latch_lp
xl2 l1p l1n ckp ckn l2p l2n vcl vss cml_latch_lp
Ccw1 l1p vss {3e-15*cap_cpara}
Ccw2 l1n vss {3e-15*cap_cpara}
Ccw3 l2p vss {3e-15*cap_cpara}
Ccw4 l2n vss {3e-15*cap_cpara}
* output followers, level D -> C
xqf1 vcl l2p op vss npn13G2 Nx=1
xqf2 vcl l2n on vss npn13G2 Nx=1
xqs1 op nb es1 vss npn13G2 Nx=1
xqs2 on nb es2 vss npn13G2 Nx=1
xres1 es1 vss vss rppd w=1e-6 l=6.2e-6 b=0
xres2 es2 vss vss rppd w=1e-6 l=6.2e-6 b=0
Ccwf1 l2p vss {2e-15*cap_cpara}
Ccwf2 l2n vss {2e-15*cap_cpara}
* follower reference
xrref vcl nb vss rppd w=0.5e-6 l=44e-6 b=0
xqref nb nb er vss npn13G2 Nx=1
xrer er vss vss rppd w=0.5e-6 l=19e-6 b=0
Ccwb nb vss {10e-15*cap_cpara}
.ends div2_lp
