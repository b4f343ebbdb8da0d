# beryl-lock: for the developers

## Rules of the field

This project designs SerDes, memory and die-to-die PHYs at transistor level on open PDKs; judge it as a SerDes or
memory-interface designer would at a design review. Its worth is a lane that carries data over corners, trains
itself and meets its margins and energy per bit, so the compass counts blocks built, rows met and margins.
Performance and ecosystem count as the field counts them: more margin, modes, drawn blocks and views, and no
framework, speed kernel, server or browser report. Write as the field does: one block a file, as a hand-written
SPICE subcircuit or xschem schematic whose comments give its topology and the reasons for its sizes; plain ngspice
decks as benches; synthesisable SystemVerilog; a Makefile; a model that reads like its equations. It is product IP,
with no labs or exercises. Developers design their own circuits, on a kit under PDK_ROOT. Commit sources, a
datasheet and a few small PNG plots (channel loss, eyes, bathtub or margin scan, training trace, layout), never
GDS, waveforms or extraction output. Keep each design failure in a short note, with its cause and fix
(docs/failures/).

## The sign-off command

The machine has a tested sign-off command, `signoff`. Read `signoff help` before you plan. It is the project's
sign-off: neither you nor the developers write, wrap, copy, audit or test checks that it makes, so the work goes
into circuits, benches, logic, the model and layout. The README names it as a tool that the project needs, and says
what its last line says: only SIGNOFF PASS is signed off. Where the command itself is wrong or can't serve the
design, the item stays open in a pending row whose reason starts with 'tool:', the smallest own check stands in,
and work goes on; the command is never edited or worked round by weakening the design. At a review, read what
changed in signoff/, .ci/run and the pending list, see that each listed exception and 'tool:' row is true, and
spend the rest on the design and its results.

## Rules of the work

Everything in the project is in English (code, comments, names, docs and commit messages), whatever the language
of the reference documents; cite a foreign title in translation. Ask a registry only for packages that the project
imports, never for another project's source or test data. What was refused is not asked for again by another name,
route or site. These two rules go into every helper's brief.

- Don't compile with -march=native. read_slang is built into yosys (no -m slang); $PYTHON_EXE has the klayout
  module; the flow's `make lvs` fails as installed.
- A figure not yet met stays in one list that CI prints, signoff/pending; nothing else may be skipped. The list
  also holds every row, cell, mode and fault of the specification that isn't built yet (cells, modes and faults
  under keys with no colon). A row under which nothing fails leaves the list.
- Name no process or kit that isn't on this machine, in tests either: a test of a wrong kit name passes the
  made-up name nokit.
- .ci/run installs all that it uses, apt packages too, and passes with an empty HOME.
- No limit is eased or revised, no gate is eased, and a design is never made weaker so that a fault gets caught.
  A new gate or planted case comes with the part it guards, not before.
- A row that analysis and three recorded attempts show out of reach stays printed as unmet, with the best figure,
  and only such a row may stand at a release.
- A planted bug is a patch in tests/faults/ that a test applies to a copy, never a switch in the product. Its
  first lines say it is a deliberate test bug; its comments claim nothing false.
- No ideal source, switch, delay or amplifier stands in or between the IP's analog blocks. Resistors and
  capacitors are the kit's (rppd, rsil, rhigh, cap_cmim; estimated wire loads as the kit's parasitic model, below). Schematics are
  simulated with junction areas (the kit's MOS subcircuits compute them from w and ng when as/ad are not given)
  and estimated wire loads.
- Every figure says whether it comes from the model, the schematic or an extracted layout, and a figure in the
  docs names the run that made it. A short transistor run proves no low error rate: state the bits simulated; a
  rate from the model is an estimate, with the noise and jitter it assumes.
- Measurement code is product code with short tests: a signal with a known answer, tight enough to catch a
  factor of 2 or a swapped edge or sign; unequal values in both orders wherever it picks a worst; a missing or
  garbled input, which must fail. A check that can't run fails: a missing tool, file or report section, an
  unparsed line, a crash, a time-out is never a pass, a zero or a silent skip.
- A self-made test case that fails stays in as a listed miss that doesn't fail CI, never swapped for one that
  passes.
- Project files speak in the project's own terms: a limit is the specification's. Cite documents by title and
  section, never by file name or number. Nothing that gates CI is chosen by a commit's hash or count.
- Files never say that a person did what was done here. Say what was run or read and what wasn't; 'verified',
  'reviewed' or 'covered by another test' stand only where it was done in full. Generated files are committed
  with their generator and say so.
- Test inputs the project writes itself live in tests/cases/; files taken from elsewhere in tests/fixtures/.
- While working, run one bench at one corner; run the whole of CI once, at the end. ngspice runs with
  num_threads=1, one run folder a worker, fixed seeds, limits by count, not by seconds.

## Where things are

| path | what |
|---|---|
| circuits/NAME.spice | one block a file; subcircuit names and port order as in the blocks-and-ports table. The seventeen leaf cells (signoff/lane.toml's [library] cells) are generated from their xschem schematics by `make netlist` and committed (do not edit them: edit the sheet); the parents (term_cal, hogge_pd, div2, div2_lp, div40, ckhalf, demux14, lanerx, and the tops lane and lanes2) are hand-written SPICE; refsel, the two-lane slice's own leaf cell, is netlisted from its sheet the same way and rebuilt in signoff/lanes2.toml |
| xschem/CELL.sch, CELL.sym | each leaf block's source: an xschem schematic and symbol on the kit's symbols (nested cells such as vco_stage as their own), whose text blocks carry the notes (ports, topology, sizes and their reasons). `make netlist` writes circuits/CELL.spice (and build/xschem/CELL.spice) with xschem in batch behind a generated-file header; `make xschem-build` writes build/xschem/ only, which signoff's [[rebuilt]] (signoff/lane.toml) compares with the committed files; `make xschem-check` compares build/xschem/ with circuits/CELL.spice, or XSCHEM_REF=DIR, through netgen (beryl/views/xschemcheck.py, xschem/compare_setup.tcl) |
| benches/NAME.sp | a block's own plain ngspice deck; `make bench B=NAME CORNER=tt` runs it |
| benches/NAME.py | a command bench of signoff/lane.toml: model.py (the model bench, and with --lane the lane bench), term, pad, vco, logic, flow, idle, detector, clock; and of signoff/lanes2.toml: lanes2.py; logic_cases.py judges some of the logic bench's cases (`make logic-prbs`, the command of the logic's planted fault) |
| flow/ | the logic's stock OpenROAD flow: config.mk, the SDC (beryl_logic.sdc), tracks, global routing, the post-CTS repair, and the bench's extraction and timing scripts (extract.tcl, sta.tcl); beryl/views/flow.py runs them |
| rtl/ | the SystemVerilog logic (one module a concern; top beryl_logic for the single lane, one beryl_lanectl (the lane's logic, on beryl_seq) with its own loop, and beryl_logic2 for the two-lane slice, two beryl_lanectl and the shared loop's arbiter; the register map is in beryl_regs.sv, the slice's in beryl_logic2.sv) |
| channel/ | the bench channel: its generator (Python, scikit-rf) and the netlist it wrote |
| beryl/ | Python, by role (docs/code-layout.md; each sub-package's docstring): the kit header and ngspice runner (kit.py), one block deck (bench.py), the bench channel (channel.py); beryl/charac/ the link model's block characterisation, one module a block (term with termsearch and termcal, vco with vcosearch and vconoise, cp, lpf, tune, detector, pulse; corner.py all of them at one corner); beryl/model/ the link model; beryl/lane/ the lane's and the two-lane slice's transistor decks and benches; beryl/logic/ the logic bench's analog side and cocotb glue and cases, one lane and two; beryl/mismatch/ the mismatch draws, the mismatch benches' runs and the offsets by cause; beryl/measure/ the generic readers (raw, freq, eye, rl, energy, prbs); beryl/views/ the schematics' compare, device area, the logic's routed flow and the spec table |
| tests/ | pytest tests of the measurement code and the channel; tests/cases/ inputs written here |
| layout/ | the drawn blocks: one Magic script a block (vco.tcl, tune.tcl; `make layout`), extblock.py (the EXTBlock layer Magic leaves out of its rppd), png.py (the docs' layout PNGs) |
| signoff/ | lane.toml (the lane's configuration), vco.toml (the drawn blocks' DRC, LVS, extraction and own row), the locked lane.limits.toml and vco.limits.toml, pending (open items) |
| docs/ | datasheet, plots, docs/failures/ (one note per design failure) |

## Running a block bench

A block deck is a plain ngspice deck that starts

    * title
    .include header.spice
    .include cells.spice
    .include circuits/hogge_pd.spice      (only for a parent block: term_cal, hogge_pd, div2, div2_lp, div40, ckhalf, demux14, lane)

and prints its figures as `name = number` (`.meas`, or `print`/`echo` in `.control`). `make bench B=NAME
CORNER=tt` (or `python3 -m beryl.bench benches/NAME.sp --corner tt`) writes the corner's model header (the same
kit sections that signoff uses, plus the kit's ESD diode library), the leaf cells and a .spiceinit into
build/bench/NAME/CORNER/ and runs ngspice there. The supplies in a deck come from the parameters `vdd` and `vcc`
that the header defines; the temperature comes from the header too.

Command benches (benches/*.py) use `beryl.kit.Context`: under signoff it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand (`python3 benches/vco.py --corner tt`) it makes the same files itself. They print only
their figures on stdout, and exit non-zero on any failure.

## Design conventions (every block keeps to these)

**Supplies.** `vcc` = 2.5 V (HBT data path), `vdd` = 1.2 V (CMOS), `vss` = 0; each within 5% (2.375 to 2.625 V,
1.14 to 1.26 V), 0 to 100 C. The corners are those of signoff/lane.limits.toml: tt (27 C), slow (ss, res/cap/hbt
wcs, 100 C, low supplies), fast (ff, bcs, 0 C, high supplies).

**Device limits, in steady state at every corner.** npn13G2: Vce at most 1.6 V (the model's vce_max; the device's
BVceo is near 1.7 V), Vbc at most +0.4 V (no saturation). Low-voltage MOS (sg13_lv_nmos/pmos): no more than 1.32 V
between any two terminals. A MOS that must sit in the vcc domain is an sg13_hv_nmos/pmos, or the circuit uses
HBTs and resistors there.

**Signal levels.**

| level | where | values at tt |
|---|---|---|
| D, data CML | outputs of CML stages with rppd loads to vcc | high = vcc, single-ended swing 0.3 V (0.25 to 0.4 V over corners), so 0.6 Vppd differential; common mode vcc - 0.15 V |
| C, clock CML | D shifted down by one emitter follower | common mode about vcc - 0.15 - Vbe, near 1.45 V; swing as D |
| L, low CML | hogge_pd's up/dn outputs into the charge pump | common mode 0.6 to 0.8 V, single-ended swing at least 0.2 V |
| CMOS | logic, CMOS demux, PFD, codes | 0 / vdd |

| block | inputs | outputs |
|---|---|---|
| pad_esd, term | pad nodes at the common mode vcm | |
| ctle | pad common mode vcm (1.05 to 1.25 V) | D |
| cml_latch | d: D; ck: C | D |
| cml_xor | a, b: D (it shifts b itself) | D |
| hogge_pd | d: D; cki, ckq: C | up/dn: L; ev/od: D, both changing on the same clock edge |
| cp | up/dn: L; icp, en: CMOS | current into vctl (vctl 0.3 to 0.9 V) |
| lpf, tune | vctl, vref near 0.6 V | tune: currents sourced into the VCO's current inputs |
| centre_dac | code_0 .. code_8: CMOS (nine bits; the width is beryl/model/params.py's CENTRE_BITS and rtl/beryl_pkg.sv's, one constant each side) | current sourced into the VCO |
| vco | ifine, icoarse, icentre: currents into pins that the VCO holds at 0.3 to 0.8 V | ip/in/qp/qn: D |
| clkbuf | D (from the VCO) | C |
| div2 | ck: C; half: CMOS (1 = dividing); rst: CMOS (1 = reset) | C |
| div2_lp | as div2 (the lane's xd125, 2.5 GHz in) | C |
| ckhalf | cki, ckq: C (5 GHz); half: CMOS (1 = divided by 2); rst: CMOS (1 = divider reset) | C (5 GHz, or 2.5 GHz I/Q) |
| div40 | ck: C; rst: CMOS (1 = reset) | fdiv: CMOS |
| demux14 | d: D; ck: C at 2.5 GHz; k2: C at 1.25 GHz | D |
| cml2cmos | D or C | CMOS |
| demux15, pfd | CMOS | CMOS |
| sa_comp, term_cal | analog inputs in the vdd domain; clk: CMOS | CMOS |
| bias | | vcm = 0.46 vcc (1.15 V at tt); vref = vdd/2 (0.6 V) |
| railsw | idle: CMOS (1 = off) | vsw: vcc less about 18 mV at 8 mA (on), vss (off, clamped) |

**Bias.** No ideal source inside the IP. Each CML block biases its own tails from a kit resistor (a reference
branch of rppd from a supply into a diode-connected device, mirrored to the tails), since the cell ports carry no
bias. The references' currents count in the energy. Tail currents are the designer's, kept as low as the block's
speed allows: the lane's energy limit is 20 pJ/bit at 10 Gb/s, about 200 mW, so the data path aims at 120 mW.

**Loop.** Half-rate linear (Hogge) detector; charge pump into a resistive node: vctl - vref = Icp R (lpf: R about
3.3 kohm rppd, ripple cmim about 0.3 to 0.5 pF); tune: fine V-to-I from vctl - vref, coarse V-to-I of gain M (about
4 to 5) behind an rppd-cmim low-pass whose corner is near 100 to 200 kHz. Open loop Gb(s)(M+1+sRC)/(1+sRC) with
Gb = Icp R Kpd Kvco / s; the jitter-transfer bandwidth is meant to be near 8 MHz (limits 4 to 12 MHz), so with
Kvco_fine about 300 MHz/V and a transition density of 0.5, Icp R is near 0.17 V at full rate (Icp near 50 uA).

**Wire loads.** Estimated at 0.1 fF/um on the lower metals, to vss, on every net that leaves a device cluster
inside a block; the lane adds them on the nets between blocks. Say the length assumed. A drawn block (vco,
tune) loses its estimated loads: its extraction carries its wiring, and its schematic holds no ideal element
(LVS refuses them). They are written as the
kit's `cparasitic` model written out, `Cname a vss {4e-15*cap_cpara}` (cap_cpara is the kit's corner factor for
parasitic capacitance, 0.9 to 1.1), and a wire resistance as `Rname a b {0.1*res_rpara}`, because signoff's netlist
reader takes the kit's designed devices but not the cparasitic and Rparasitic subcircuits.

**Layout.** One short Magic script a block (layout/BLOCK.tcl), run in build/layout by `make layout`, its
floorplan and reasons in its header; the kit's devices only (npn13G2 from sg13g2_pr.gds read with `gds
readonly true`, the sg13g2:: generators for MOS, rppd with `bar 0`, cap_cmim of at most 30 um a side);
the script checks the kit first and exits 1 before writing any GDS. Every port labelled on metal in the
top cell; vss is the only substrate net. A GDS written by Magic outside make lacks the rppd's EXTBlock:
build through make. `signoff run signoff/vco.toml --only drawn` takes about 10 s.

**Comments.** Each circuit file opens with the block's name, its topology, its ports, the levels it expects and
gives, and the reason for each size (current, width, resistor, capacitor). Name no net `eq`.

**Failures.** Each design failure met (a topology that did not work, a corner that broke, a simulator trap) gets
a short note in docs/failures/BLOCK-WHAT.md: what was seen, its cause, the fix.

## The lane's clock plan (first cut)

- The VCO runs at 5 GHz and gives I and Q; clkbuf turns them into `cki` and `ckq` at level C.
- ckhalf (xhalf) gives the detector and xd25 their clocks `pdi`/`pdq`: cki/ckq through two CML 2:1 selections
  at full rate (half = 0, about 12 ps later at tt), or at half rate (half = 1) cki divided by 2 in quadrature
  (its two latch outputs, I and Q, a quarter of the 2.5 GHz period apart), so the detector runs at 2.5 GHz on
  5 Gb/s data, ck25 at 1.25 GHz, k2 at 625 MHz and the words of 40 bits come at 125 MHz. div40 stays on ckq:
  the reference loop locks the VCO at 5 GHz in both modes. Its divider is reset by rstdiv with the others.
- hogge_pd (half-rate linear detector, after Savoj and Razavi's half-rate Hogge): L1 is transparent while cki_p
  is high, L3 while it is low; L2 follows L1 and L4 follows L3 on the opposite phase. Error = Y1 xor Y2 (`up`),
  Reference = X1 xor X2 (`dn`). X1 (L2) holds the even bits and changes after cki_p falls. X2 (L4) holds the odd
  bits and changes after cki_p rises; one more latch (transparent while cki_p is low) moves it to change after
  cki_p falls too, so `ev` and `od` change on the same edge and one divided clock serves both demultiplexers.
  ckq drives a load matched to cki's, so the ring's two stages are loaded alike.
- A div2 (xd25) on pdi gives 2.5 GHz (ck25) whose edges follow pdi_p's rising edges, the middle of the ev and
  od bits; it clocks both demux14's first stages. Each demux14 splits its 5 Gb/s stream on both edges of ck25,
  then splits again on both edges of the 1.25 GHz clock k2: q0..q3 at 1.25 Gb/s, q0 the earliest bit of a
  group of four.
- One low-current divide-by-2, div2_lp (xd125: div2's ring on cml_latch_lp), clocked on ck25's falling edges
  (its ckp on ck25n), gives k2, whose edges follow ck25's falling edges (about 100 ps after them at tt), near
  the middle of the demux14 first stages' 2.5 Gb/s bits. k2 drives the second stages of both demux14 and,
  inverted (k2n to the converter's + input), the cml2cmos that makes ck1g25 for demux15: the demux14 outputs
  change just after k2 rises, and ck1g25 rises half a 1.25 GHz period later, in the middle of the d bits
  (benches/demux_chain.sp: 308 to 333 ps of set-up and 457 to 462 ps of hold at demux15's pins at the three
  corners). The even and odd streams and demux15 share one divider, so no
  relative phase of dividers can interleave the bits wrongly.
- Eight cml2cmos turn the demux outputs into d_0..d_7, d_k the k-th bit of each group of eight
  (d_2j = odd q_j, d_2j+1 = even q_j: od holds the earlier bit of each pair). demux15 gathers five groups into q_0..q_39 at 250 MHz, q_0 the earliest.
- div40 on ckq gives 125 MHz for the PFD against the bench reference.
- The dividers (xd25, xd125 and div40's two div2) have a reset, the lane's `rstdiv` (CMOS, from the logic):
  while it is 1 each div2 (and div2_lp) holds op high (hv PMOS pins hold one output of each latch at the rail), and
  about 0.9 ns after it falls they divide from that state. The logic holds rstdiv high until the VCO runs and
  drops it once; the lane bench holds it high through the DC operating point, which then converges with
  the dividers held (docs/failures/lane-divider-reset-operating-point.md), and drops it at 0.3 ns. Their
  phases need no start state beyond it: xd25's and xd125's only set which bits form a group, which the word
  alignment finds; div40's only sets fdiv's phase.
  The VCO's ring has no reset: for the operating point the lane bench holds it off balance with a bench
  current that falls to zero by 20 ps, standing in for the device noise that starts a real ring (an .ic on
  a ring node leaves the lane with no operating point: docs/failures/lane-ic-operating-point.md); a second
  such current between the CTLE's outputs does the same for the data latches (beryl/lane/lanedeck.py, the
  start procedure).
- The logic's clock: the logic (rtl/) runs on the 125 MHz reference, with its clock edge away from the
  PFD's reset pulse after each reference edge (rtl/beryl_logic.sv: the fast-slip count of the PFD monitor
  needs it; the logic bench puts the logic's clock half a reference period from the reference's rising
  edge, i.e. the logic clocks on the inverted reference).
