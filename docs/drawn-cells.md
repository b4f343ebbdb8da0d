# The drawn cells

Eleven leaf cells are drawn in Magic (layout/), DRC-clean in the kit's deck and LVS-matched: the VCO ring (vco)
and its tuning block with both V-to-I converters (tune), the data path's high-speed cells, the CTLE
(ctle), the CML latch (cml_latch) of which the detector, dividers and demultiplexers are built, the Gilbert
XOR (cml_xor) and the clock buffer (clkbuf), and the loop's and the termination's cells, the charge pump
(cp), the loop-filter node (lpf), the centring DAC (centre_dac), the trimmed termination (term) and the
StrongARM comparator of its calibration (sa_comp). Every bench that holds them simulates their capacitance
extraction; the other blocks, and the wires between blocks, are schematics with junction areas and estimated
wire loads. This page holds their drawing, DRC, LVS and extraction, and the lane on the extraction. The whole
CI run's figures are the README's results table; each figure here names the run that made it.

## The drawn VCO

    make layout   # build/layout/vco.gds and tune.gds (Magic, then layout/extblock.py), docs/layout-*.png
    make drc      # signoff run signoff/vco.toml --only drc: the kit's KLayout deck, main and extra rules
    make lvs      # signoff run signoff/vco.toml --only lvs: Magic's extraction against the schematic, netgen

One short Magic script a block, layout/vco.tcl and layout/tune.tcl, with its floorplan and the reasons
in its header; devices from the kit (npn13G2 from the kit's cells in sg13g2_pr.gds, read with
`gds readonly true`; MOS, rppd with `bar 0` and cap_cmim from the kit's Magic generators), and the
EXTBlock layer (111/0) that Magic leaves out of its rppd added to the GDS by layout/extblock.py. Each
script stops with an error and writes no GDS when PDK_ROOT holds no kit or the kit's cell is missing
(tests/test_layout.py). signoff/vco.toml (kind analog) includes the locked signoff/vco.limits.toml and
holds both cells' DRC, LVS and extraction (capacitance only) and the row vco_fmax_extracted at every
corner; signoff/lane.toml gives both cells their layout keys, so the lane and every bench that holds
them simulate the extraction. Magic gives each unit of a drawn array as a device of its own (the VCO's
mirrors and tails, m = 24 on the schematic, come back as 24 instances): the extracted vco and tune hold
1026 MOS instances (818 in the VCO, 208 in tune; signoff extract, 2026-12-20) where their
schematics write 30 (17 and 13). Each command bench (beryl.kit.Context, and the logic
bench's corner sets) simulates signoff's netlist with the units that are exactly in parallel (the same
model, the same four nets in the same order, every parameter but m the same, end units with other
junction areas kept apart) written as one instance with m their sum (beryl.kit.merge_parallel; the copy
is cells_merged.spice in the run folder). It is exact, as m scales every current, charge and noise
source of the kit's models: three transients of the VCO bench at tt gave the same frequencies to 0.1 kHz, the
pin currents and the .noise spectrum to 1e-8, in 50 s in place of 194 s (tests/test_kit_merge.py holds
ngspice to it on a small circuit). Under mismatch (a sample's seed) the units are merged too: one instance
of m MOS units draws the threshold and mobility mismatch of their sum, as the schematic's one instance
with m does (the kit's sigma goes as 1 / sqrt(m W L); a scratch deck of four units against one of m = 4,
40 seeds, gave a drain-current sigma of 1.12 % and 1.15 %), while the width, length and HBT area draws are
then one for the group, more mismatch than the group's average (beryl.kit's note). The whole lane's decks (beryl.lane.lanedeck) take the merged netlist too: with the previous ring
ngspice found no operating point of the lane at fast on it, with the redesigned one it does at every
corner (docs/failures/lane-fast-op-merged-netlist.md).

- vco (docs/layout-vco.png), 173 x 192 um, 33308 um^2 (the ring at about 7.7 times its former current,
  xschem/vco.sch): the ring row of 24 npn13G2 units (three a device) with stage B mirrored from stage A
  about the cell's axis, a cascode under each pair unit, each output's eight load units over its six
  collectors on a Metal2 load bar, the ring outputs on four Metal3 tracks equal in length (228 um of
  Metal2 and Metal3 each, collector stubs included), stacked so that no output runs beside its
  complement; the four output cap_cmim above the vcc strap; 816 mirror units (one device each) in 17
  rows, a row holding one unit: 690 of w=2 l=2 in 15 rows of 48 at 3.1 um and the fine family's 126 of
  w=0.7 l=0.7 (the ifine diode's 16 and its outputs) in 2 rows of 63 at 2.35 um, each family's stage-A
  and stage-B units interleaved A B B A, joined to the cascodes by 24 Metal4 trunks; the centre pin's NMOS capacitor and the fixed reference's cap_cmim in a
  band below the rows; the four 150 um filter strips and the reference rppd at the bottom edge.
  Extracted wire: 3.73 pF in all (signoff's pex, 2026-12-25; 3.97 pF before the fine family's smaller
  units), about 40 fF on each ring output, where the schematic runs assumed 20 fF to vss.
- tune (docs/layout-tune.png), 392 x 97.5 um, 38285 um^2: the coarse low-pass behind the coarse V-to-I,
  its 18 cap_cmim units in two 3 x 3 arrays in the west (top plates the coarse node vcg, the output
  mirror's gate; bottom plates vdd), its rppd (160 um) and the reference filter's (300 um) straight
  along the south edge; the sinks and the reference diode (96 units of 6/8 um), the degeneration rppd,
  the pairs and the PMOS mirrors in rows from vss to vdd, each core's sinks and each pair's units
  interleaved 0110 / 1001; the fine PMOS mirror (1:8, 45 units of 0.7/0.35 um) in three rows of 15 with
  its 5 diode units about the array's centre; ifine and icoarse leave on the edge that faces the VCO.
  Extracted wire: 1979 fF; vctl 46.4 fF, vcg 293 fF, fd2 48.1 fF, ifine 36.5 fF (2026-12-25).

Sized for margin before drawing: tune's coarse output mirror went from 1:5 to 1:6 (M from 5.2 to 6.2),
which widened the range by about 16 %. The vco bench's range (GHz), fmin / fmax:

| | tt | slow | fast |
|---|---|---|---|
| schematic, 1:5 mirror (the last CI run) | 4.452 / 5.570 | 4.597 / 5.475 | 4.321 / 5.707 |
| schematic, 1:6 mirror | 4.390 / 5.689 | 4.537 / 5.552 | 4.184 / 5.793 |
| extracted vco and tune, 1:6 mirror | 4.379 / 5.707 | 4.536 / 5.516 | 4.150 / 5.839 |
| the same, fine current into both tails | 4.400 / 5.626 | 4.576 / 5.487 | 4.231 / 5.759 |

From the schematic to the extraction (1:6 mirror), fmin moved -11, -1 and -34 MHz and fmax +18, -36 and
+46 MHz (tt, slow, fast); the slow corner keeps 64 MHz on fmin and 116 MHz on fmax. The extracted ring
is faster at a given centring code (codes 34 / 56 / 21 against 37 / 58 / 23), and the fine Kvco at lock
moved to 316.7 / 236.7 / 398.0 MHz/V, a spread of 1.68 against the goal's 1.6
(docs/failures/vco-kvco-spread-extracted.md). With the fine current into both tails of each stage
(14/8 of it to the latch tail, 10/8 to the input tail, the fixed tails lowered by its DC; that
note's attempt 2) the extracted fine Kvco is 335.9 / 259.1 / 381.5 MHz/V, max/min 1.47 (2026-12-20),
and the coarse path's gain is about 10 % lower, so slow keeps 24 MHz on fmin and 87 MHz on fmax. These range figures are from `signoff sim` runs of the vco
bench; the README's results table holds the whole run's.

The centring DAC has nine bits (centre_dac: the six-bit DAC's full scale and offset, 0.394 uA a step at
tt against 3.14; its unit sources at low gm/I, steered between the pin and vss, their gates fed from the
reference through an RC low-pass of 0.42 us; the sheet's notes). With it and the redesigned ring, the
vco bench of CI's whole run at bfab982 (2026-12-21, vco and tune extracted) found codes
287 / 476 / 178 (tt / slow / fast), the VCO's free-running frequency there -1.80 / -1.47 / -3.04 MHz from
5 GHz, steps of 5.71 / 3.40 / 8.05 MHz; fmin / fmax 4.183 / 6.094, 4.388 / 5.856 and 3.963 / 6.287 GHz
over the coarse and fine paths' range, fine Kvco 361.1 / 326.2 / 369.2 MHz/V (max/min 1.13), VCO, tune
and DAC at 14.20 / 12.47 / 16.50 mA from vcc. The six-bit DAC left the VCO up to 30 MHz from 5 GHz
(codes 34 / 56 / 21); the model bench's static phase error at 300 ppm is now +0.013 to +0.015 UI at
worst (0.16 UI with the six-bit DAC).

## The drawn data path

    make layout   # also build/layout/ctle.gds, cml_latch.gds, cml_xor.gds, clkbuf.gds and their PNGs
    signoff run signoff/datapath.toml   # their DRC, LVS, extraction and the four rows on each block alone

The four high-speed leaf cells that every bit passes through are drawn, one short Magic script a cell
(layout/ctle.tcl, cml_latch.tcl, cml_xor.tcl, clkbuf.tcl), each with its floorplan and the reasons for it
in its header, on a few shared primitives (layout/prims.tcl: the kit check, a rectangle, a via array, a
port label, the kit's npn13G2 with its substrate ring contacted, an rppd turned east-west). As for the
VCO: HBTs from the kit's cell (Nx = 1 only, so the schematics' Nx = 4 and Nx = 8 devices became Nx = 1
m = 4 and m = 8 units; on the blocks' decks at tt, the estimates kept, the CTLE's 5 GHz gain moved by
-0.01 dB, the latch's clock to output by -0.3 ps and its swing by -1 mV, the XOR's slower input by -0.4 ps), MOS, rppd and cap_cmim from the kit's generators, EXTBlock added by layout/extblock.py;
a script run without the kit stops with an error and no GDS (tests/test_layout.py). The four schematics
lost their in-cell wire estimates (an ideal capacitor has no drawn counterpart, and LVS refuses it); the
extraction gives that capacitance now. signoff/datapath.toml (kind analog) includes the locked
signoff/datapath.limits.toml and holds the four cells' DRC (0 in the kit's deck), LVS (match), extraction
(capacitance) and a row on each block alone at every corner: benches/datapath.py runs the block's own
deck of benches/ with signoff's netlist, in which the block and the cells of its load are extracted, and
refuses a deck whose cells did not come extracted (tests/test_datapath.py). Its planted fault
(tests/faults/cml_latch_diode_open.patch) leaves the Metal2 leg of the latch mirror's reference diode out
of the script, which its LVS catches. signoff/lane.toml gives the same four cells their layouts, so the
lane and every bench that holds them simulate the extractions.

| Cell | Size (um) | Area (um^2) | Wiring (fF, extracted) | Fast nets, extracted (the schematic's former estimate) |
|---|---|---|---|---|
| ctle (docs/layout-ctle.png) | 60.8 x 43.4 | 2639 | 120.4 | outp / outn 5.44 / 5.44 (2), c1 / c2 9.61 / 9.65 (1), e1 / e2 15.1 / 18.0 (2) |
| cml_latch (docs/layout-cml_latch.png) | 63.2 x 15.5 | 978 | 53.8 | qp / qn 2.81 / 2.72 (2); et 6.6, ex 5.2, tail 12.3 |
| cml_xor (docs/layout-cml_xor.png) | 63.2 x 24.8 | 1566 | 72.3 | yp / yn 2.98 / 3.06 (2), bsp / bsn 2.75 / 2.75 (2), m1 / m2 3.54 / 3.53 (3) |
| clkbuf (docs/layout-clkbuf.png) | 21.6 x 51.6 | 1114 | 69.2 | ci_p, ci_n, cq_p, cq_n 2.34 each (1), nb 11.6 (10), cki_*, ckq_* 2.38 to 2.41 |

The areas and wiring are signoff's figures (CELL.area_um2, CELL.wiring_fF); the nets' capacitances are
signoff extract's netlists (2026-12-21), each net's total. Much of each excess over the estimates is the
kit cell's own terminal metal, which no wiring removes (an npn13G2 alone extracts 0.55 fF on its collector,
0.54 on its base and 1.11 on its emitter, each pad included); the rest, and what each layout did about it,
is in the failure notes docs/failures/ctle-layout-*.md, cml_latch-layout-*.md, cml_xor-layout-*.md and
clkbuf-layout-*.md. In short: ctle is mirror-symmetric about its axis with each device's four units side
by side, the cascodes over the pairs at abutting rows, its three capacitors over the tails and bias strips
(cs's bottom plate on e2, as the schematic orders its plates); cml_latch has its tracking and
cross-coupled pairs point-symmetric in one row, so that qn and qp are each one straight Metal2 wire
(17.4 um, equal) from the load through two collectors to the cross-coupled base, the tail mirror's eight
units in the row below with the reference at their centroid, and the 62 um reference rppd straight along
the south edge (it sets the cell's width); cml_xor's quad mirrors yp onto yn (21.4 um each) and m1 onto m2
(12.5 um each); clkbuf's Q half is the mirror image of its I half about the shared reference, each
output 12.4 um on Metal3 to the east edge. The ports sit on the nets' own metal, not drawn out to the
edges: no top level is drawn, and a wire to an edge would add to the very nets that matter.

Each block alone, schematic with its former estimates (the blocks' decks at e8e8cbd, `python3 -m
beryl.bench`) against extracted (signoff run signoff/datapath.toml, 2026-12-21), tt / slow / fast:

| Row (limit) | schematic, estimates | extracted |
|---|---|---|
| ctle.gain_5g_db (at least 10 dB) | 11.99 / 11.25 / 11.72 | 12.00 / 11.21 / 11.78 |
| latch.tcq_ps (at most 50 ps) | 28.7 / 42.0 / 21.8 | 31.8 / 46.6 / 24.0 |
| xor.delay_ps (at most 40 ps) | 21.9 / 29.6 / 17.5 | 21.9 / 29.7 / 17.6 |
| clkbuf.vppd_v (at least 0.5 V) | 0.631 / 0.540 / 0.714 | 0.632 / 0.536 / 0.718 |

The latch's clock-to-output time moved most (+3 to +4.6 ps): its load, two latch inputs and an XOR input,
is extracted too, and the cells' terminal metal adds to every output node; the slow corner keeps 3.4 ps.

The lane on the extraction, every cell listed in signoff/lane.toml's [[cell]] entries as its extraction,
against the schematics (CI at a959e36, vco and tune extracted), tt / slow / fast. The middle column is CI's
run at 86f4bc1, the samplers as they were; the right-hand one, the samplers redrawn (hogge_pd_latch at 2.5
times cml_latch's tail, attempt 3 of docs/failures/model-margin-and-bandwidth-extracted-detector.md), is
from `signoff sim signoff/lane.toml BENCH --corner C` runs of the lane, model and logic benches
(2026-12-21); the README's results table is a whole run after them:

| Figure | schematic data path | extracted, samplers at twice the tail | extracted, samplers at 2.5 times |
|---|---|---|---|
| PRBS7 errors in bits compared (transistors) | 0 in 320 / 0 in 280 / 0 in 320 | 0 in 320 / 0 in 280 / 0 in 320 | 0 in 320 / 0 in 280 / 0 in 320 |
| model_eye_agreement, % | 1.83 / 2.88 / 0.24 | 1.93 / 2.95 / 0.63 | 1.98 / 3.10 / 0.62 |
| energy, pJ/bit (transistors) | 14.38 / 11.63 / 18.01 | 14.37 / 11.62 / 17.98 | 14.47 / 11.70 / 18.11 |
| sampling phase on the detector bench's axis, UI (transistors) | +0.085 / +0.055 / +0.072 | +0.081 / +0.050 / +0.070 | +0.082 / +0.053 / +0.072 |
| its difference from the model's, UI | +0.012 / -0.028 / +0.006 | +0.011 / -0.013 / +0.004 | +0.007 / -0.032 / -0.004 |
| timing_margin, UI (model; at least 0.2) | 0.2076 / 0.2142 / 0.2076 | **0.1656 / 0.1881** / 0.2100 | 0.2169 / 0.2334 / 0.2143 |
| jtf_bw_full, MHz (model; 4 to 12) | 9.70 / 11.41 / 11.26 | 9.92 / **12.11** / 11.53 | 9.79 / 11.43 / 11.08 |
| wake_time, us (model; stretch, at most 2) | 0.592 / 0.204 / 0.472 | **20** (the horizon) / **20** / 0.44 | 0.30 / 0.10 / 0.38 |
| logic_failures of logic_cases (the RTL on the model) | 0 of 15 | 0 of 15 | 0 of 15 |

Bold: missed. The transistor lane carries PRBS7 at every corner on the extraction (a short run: the bits
simulated, no error rate). With the samplers at twice cml_latch's tail the model lost margin at tt and
slow and the slow corner's bandwidth went past 12 MHz: the detector's samplers (hogge_pd_latch, a
schematic inside hogge_pd) drive the extracted XOR's and latches' inputs, their eye edge moved by about
+0.04 UI while the detector's lock point stayed, and the extracted detector's gain at lock was higher.
Three attempts are recorded in docs/failures/model-margin-and-bandwidth-extracted-detector.md: the XOR's
a input balanced (no effect); the samplers at 1.25 times their tail at the same swing (the margin back at
tt, but the detector deck at fast then stopped in a level shifter's time step); and that with the
detector deck at reltol 1e-3 and a 2 ps maximum step, which is in main and meets every row above. The
samplers' faster outputs put the lock point 0.012 / 0.023 / 0.013 UI after their eye centre (it was 0.055
to 0.062 UI before it at tt and slow), and the wake row follows the margin back inside 2 us. The
samplers' extra tail costs 0.10 pJ/bit at tt.

## The drawn loop and termination

    make layout   # also build/layout/cp.gds, lpf.gds, centre_dac.gds, term.gds, sa_comp.gds and their PNGs
    signoff run signoff/loop.toml   # their DRC, LVS, extraction and the rows on each block alone

The five cells whose matching and parasitics set the loop's lock point and the termination's accuracy are
drawn the same way (layout/cp.tcl, lpf.tcl, centre_dac.tcl, term.tcl, sa_comp.tcl, each with its floorplan
and reasons in its header, on layout/prims.tcl's primitives; cp_ea drawn flat in cp, centre_dac_bit's nine
instances flat in centre_dac): the pump's UP and DN tail units in one common-centroid run (A2 B2 B2 A1 A0
B0 B0 A0 A2 B1 B2 A2, the digit each unit's code line); the DAC's bit columns placed about the array's
axis, each column its own mirror, a dummy column at each end and a dummy row of poly beyond the first and
last rows; the termination's inp and inn legs mirror images about the pads' axis, device for device and
wire for wire, with vcm on the axis; the comparator's input pair interdigitated over two rows (A B B A A
B B A over B A A B B A A B), one centroid, and its latch halves mirror images about the cell's axis. The
four schematics with in-cell wire estimates (cp, lpf, term, sa_comp) lost them (an ideal capacitor has no
drawn counterpart, and LVS refuses it); the extraction gives that capacitance now. signoff/loop.toml (kind
analog) includes the locked signoff/loop.limits.toml and holds the five cells' DRC (0 in the kit's deck),
LVS (cp 96 devices and 10 ports, lpf 2 and 3, centre_dac 52 and 12, term 32 and 10, sa_comp 23 and 7, each
matched) and extraction, with tune, ctle and cml_latch, the cells of the benches' loads; its benches are
benches/datapath.py's cp, lpf, dac and sa blocks and ctle, and benches/term.py with the bias block (not
drawn) as its surroundings. Its planted faults: tests/faults/term_vcm_strap_open.patch leaves the vcm strap across the
pads' axis out of term.tcl, which LVS catches; tests/faults/term_legs_long.patch draws the fixed legs'
strips twice as long, which the calibrated termination row on the extraction catches (168.5 ohm at tt on a
patched copy). signoff/lane.toml and signoff/lanes2.toml give lpf and centre_dac their layouts, so the lane,
the model's block simulations and every bench that holds them simulate those two extractions; cp, term and
sa_comp stay schematics there (below, "The lane on the loop's extraction").

Extracted wire on the nets that matter (signoff's extracted netlists, 2026-12-24, lpf's 2026-12-25, each net's capacitance in
all), against the former estimates: cp vctl 40.7 fF (4), pg 59.1 (3), r 54.8 (3), dum 46.4 (3), ta 27.3
and tb 25.3 (1 each), gd 29.2; lpf vctl 1.9 (2); centre_dac icentre 416, its sources' gate node pgf 888
(on 8.4 pF of filter capacitor), pg 205; term vcm 97.9 (5), inp 18.0 and inn 17.8 (none: the lane adds the
pads' wire), the gate lines g0 to g4 4.9 to 14.1 (10 each); sa_comp ln 10.2 and lp 10.4 (2 each), outn 9.7
and outp 9.9 (5 each), dip 17.4 and din 17.5, inp 22.7 and inn 22.5 (none).

What it moved, each block alone (the README's table "What the layout moved" has the figures at every
corner): the pump's DC mismatch not at all; the loop node's pole by about -29 % (207.1 against 291 MHz at tt, CI's run at a3205fa: the pump's and
tune's extracted wiring on vctl, against the 3 x 3 um capacitor's 15 fF; 3.7 times the row's 50 MHz at
slow); the termination by
-1 ohm at tt and slow, through its calibration, which lands one code higher there (16 against 15, 28
against 27). That code shift is the drawn comparator's: with nominal devices its extraction has an input
offset of -2.80 / -3.59 / -2.60 mV at tt / slow / fast where the schematic's is 0.002 mV (its latch halves'
wiring is not exactly symmetric: ln and lp differ by 0.2 fF, ln couples 0.29 fF to outn and lp 0.02 fF to
outp; docs/failures/sa_comp-layout-systematic-offset.md), and an offset is a shift of the replica's
comparison point. The termination row keeps 3.5 ohm at its worst.

The two matching rows, 30 fixed seeds at tt (`signoff sim signoff/loop.toml dac sa --corner tt --samples
30`, 2026-12-24). Both benches take signoff's netlist as given, each drawn unit its own instance: the kit
draws a MOS instance's width and length mismatch once whatever its m, so the merged netlist that the other
benches simulate (beryl.kit.merge_parallel) gave the DAC's 256-unit MSB one unit's width draw, and the
first run on it had the DAC non-monotonic on 17 seeds (docs/failures/centre_dac-mismatch-merged-units.md).
The DAC's bench reads its nine carries (benches/dac_steps.sp; a binary DAC's steps are those nine values,
and the sweep of all 512 codes gave the same 0.464237 LSB on seed 1): the smallest step 0.332 to 0.969 LSB,
mean 0.715, sigma 0.184, every seed monotonic, five seeds below the row's 0.5 LSB (seeds 1, 6, 8, 19, 22;
the carries into bits 7 and 8). The row dac_monotonic_mismatch is not met and is on signoff/pending: the
units (w 0.3, l 8 um) match too coarsely for a 256-unit binary carry (docs/failures/centre_dac-monotonic-
mismatch.md). Units four times the area (w 0.6, l 16 um, the same W/L), drawn on a branch, met it (0.676 to
0.983 LSB on the same seeds) but moved the VCO's code grid against 5 GHz, and the timing margin fell below its
row at tt and fast (docs/failures/timing-margin-centring-residual.md): not landed. The comparator's offset: mean
-2.81 mV (the drawing's systematic offset above), sigma 1.53 mV, three sigma about the mean 4.59 mV
against the stretch row's 10 mV; its deck's second comparator now sees +-20 mV (at +-5 mV two seeds never
toggled it and stopped the run).

### The lane on the loop's extraction

With all five loop and termination cells given their layouts in signoff/lane.toml, the transistor lane
carried PRBS7 as before (`signoff sim signoff/lane.toml lane`, 2026-12-24: 0 errors in 263 bits at fast, 273
at slow, 13.35 and 8.616 pJ/bit, the same as CI's run at 6113f50), but the model bench's block simulations
moved the rows that rest on the detector's lock point (`signoff sim signoff/lane.toml model`, each corner,
2026-12-24, its figures from `python3 -m beryl.model` on the runs' parameter sets): timing_margin 0.1724 /
0.1899 / 0.1899 UI against the row's 0.2 (0.2023 / 0.2223 / 0.2062 before), jtf_bw_full at slow 12.31 MHz
against 12, wake_time at the model's 20 us horizon. The lock point moved 0.021 to 0.035 UI later and the
detector's gain rose 4 to 6 %: the drawn pump's switched nodes carry 25 to 60 fF where the schematic had 1 to
4 (docs/failures/cp-extracted-lock-point.md). So in this revision the lane takes the drawn lpf and
centre_dac as their extractions and the pump, the termination and the comparator as their schematics; the
five cells' own rows are signoff/loop.toml's on the extraction, and the pump's redraw is on signoff/pending.
The model bench on that arrangement (the same runs, 2026-12-24) gave timing_margin 0.2081 / 0.2241 / 0.2060
UI, jtf_bw_full 9.83 / 11.45 / 11.11 MHz and wake_time 0.416 / 0.176 / 0.488 us; the README's results table is
CI's whole run on it.

What stays estimated: the wire loads between blocks (cparasitic at 0.1 fF/um on lengths estimated from
the floorplan) in circuits/lane.spice (39) and in the hand-written levels above the leaf cells, hogge_pd
(23), div2 (8), div40 (8), demux14 (28), ckhalf (26) and term_cal (9), until a top level is drawn; the
devices of those levels themselves (hogge_pd's sampling latches hogge_pd_latch, cml_latch's topology at
2.5 times its tail, and its level shifters; the dividers' reset switches), which are schematics with their
own estimates; the leaf cells not drawn (pad_esd, bias, cml_latch_lp, cml2cmos, demux15, pfd, railsw), schematics with
junction areas and their estimated wire loads; and in the lane, cp, term and sa_comp, drawn but simulated
there as their schematics (which carry no in-cell wire estimates now).
