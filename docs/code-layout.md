# Code layout: where each view of a block lives

A block's views, by folder:

- `circuits/BLOCK.spice`: the SPICE subcircuit, the netlist that every bench simulates. For a leaf
  cell with a schematic, it is generated from `xschem/BLOCK.sch` by `make netlist` and says so in its
  first line.
- `xschem/BLOCK.sch` (and `.sym`): the schematic of each leaf cell.
- `layout/BLOCK.tcl`: the drawn cells' Magic scripts (`make layout` writes `build/layout/BLOCK.gds`
  and `docs/layout-BLOCK.png`).
- `benches/BLOCK.sp`: the block's own plain ngspice deck (`make bench B=BLOCK`).
- `benches/*.py`: the benches that signoff runs (`signoff/*.toml`).
- `beryl/charac/*.py`: the block's part of the link model's parameter set.
- `rtl/`: the logic, synthesisable SystemVerilog.

The signoff benches column names the benches that judge the block alone or in a small group; every block of
the lane is also in the whole-lane benches (benches/model.py --lane, benches/idle.py, benches/lanes2.py).

| block | SPICE | schematic | layout | block deck | signoff benches | link-model characterisation |
|---|---|---|---|---|---|---|
| pad_esd | circuits/pad_esd.spice | xschem/pad_esd.sch | | | benches/pad.py | beryl/charac/pulse.py (the chain) |
| term | circuits/term.spice | xschem/term.sch | layout/term.tcl | | benches/term.py (lane and loop), benches/pad.py | beryl/charac/term.py, termsearch.py, termcal.py |
| term_cal | circuits/term_cal.spice | | | | benches/term.py | beryl/charac/term.py, termsearch.py |
| sa_comp | circuits/sa_comp.spice | xschem/sa_comp.sch | layout/sa_comp.tcl | benches/sa_comp.sp | benches/datapath.py sa, benches/term.py | (in term_cal: beryl/charac/term.py) |
| bias | circuits/bias.spice | xschem/bias.sch | | benches/bias.sp | benches/term.py, benches/vco.py | (in every deck) |
| ctle | circuits/ctle.spice | xschem/ctle.sch | layout/ctle.tcl | benches/ctle.sp | benches/datapath.py ctle, benches/ctle_eye.py | beryl/charac/pulse.py (the chain) |
| cml_latch | circuits/cml_latch.spice | xschem/cml_latch.sch | layout/cml_latch.tcl | benches/cml_latch.sp | benches/datapath.py latch | (in hogge_pd: beryl/charac/detector.py) |
| cml_latch_lp | circuits/cml_latch_lp.spice | xschem/cml_latch_lp.sch | | benches/cml_latch_lp.sp | | (in demux14) |
| cml_xor | circuits/cml_xor.spice | xschem/cml_xor.sch | layout/cml_xor.tcl | benches/cml_xor.sp | benches/datapath.py xor | (in hogge_pd: beryl/charac/detector.py) |
| hogge_pd | circuits/hogge_pd.spice | | | benches/hogge_pd.sp | benches/detector.py | beryl/charac/detector.py (with cp) |
| cp | circuits/cp.spice | xschem/cp.sch, cp_ea.sch | layout/cp.tcl (cp_ea drawn flat in it) | benches/cp.sp | benches/datapath.py cp, benches/loop_check.py | beryl/charac/cp.py |
| lpf | circuits/lpf.spice | xschem/lpf.sch | layout/lpf.tcl | benches/lpf.sp | benches/datapath.py lpf, benches/loop_check.py | beryl/charac/lpf.py |
| tune | circuits/tune.spice | xschem/tune.sch | layout/tune.tcl | benches/tune.sp | benches/vco.py, benches/loop_check.py | beryl/charac/tune.py; with the VCO: vcosearch.py, tuning.py (AC from vctl into the VCO's pins) |
| vco | circuits/vco.spice | xschem/vco.sch, vco_stage.sch | layout/vco.tcl | | benches/vco.py, benches/clock.py | beryl/charac/vco.py, vcosearch.py, vconoise.py |
| centre_dac | circuits/centre_dac.spice | xschem/centre_dac.sch, centre_dac_bit.sch | layout/centre_dac.tcl (its bits drawn flat) | benches/centre_dac.sp, dac_steps.sp | benches/datapath.py dac, benches/vco.py | (with the VCO: beryl/charac/vcosearch.py) |
| clkbuf | circuits/clkbuf.spice | xschem/clkbuf.sch | layout/clkbuf.tcl | benches/clkbuf.sp | benches/datapath.py clkbuf, benches/clock.py | (the VCO's load: beryl/charac/vcosearch.py) |
| ckhalf | circuits/ckhalf.spice | | | benches/ckhalf.sp | | |
| div2 | circuits/div2.spice | | | benches/div2.sp | | |
| div2_lp | circuits/div2_lp.spice | | | benches/div2_lp.sp, demux_chain.sp | | |
| div40 | circuits/div40.spice | | | benches/div40.sp; with its rail switch (refoff): benches/div40_wake.sp | | |
| pfd | circuits/pfd.spice | xschem/pfd.sch, pfd_dff.sch | | benches/pfd.sp | | |
| refsel | circuits/refsel.spice | xschem/refsel.sch | | benches/refsel.sp | benches/lanes2.py | |
| demux14 | circuits/demux14.spice | | | benches/demux14.sp, demux_chain.sp | | |
| demux15 | circuits/demux15.spice | xschem/demux15.sch, demux15_dff.sch | | benches/demux15.sp, demux_chain.sp | | |
| cml2cmos | circuits/cml2cmos.spice | xschem/cml2cmos.sch | | benches/cml2cmos.sp | | |
| railsw | circuits/railsw.spice | xschem/railsw.sch | | benches/railsw.sp | benches/idle.py | |
| lanerx, lane | circuits/lanerx.spice, lane.spice | | | | benches/model.py --lane, benches/idle.py | the lane's deck: beryl/lane/ |
| lanes2 (two-lane slice) | circuits/lanes2.spice | | | | benches/lanes2.py | the slice's deck: beryl/lane/lanes2deck.py |
| logic | rtl/ (top beryl_logic; beryl_logic2 for two lanes) | | flow/ (the stock OpenROAD flow, beryl/views/flow.py) | | benches/logic.py, benches/flow.py | the logic's model: beryl/logic/ |

The Python package `beryl/`, by role (each sub-package's docstring says what it holds and why):

| folder | what |
|---|---|
| beryl/kit.py, bench.py | the kit and ngspice for the benches; one block deck at one corner (`make bench`) |
| beryl/channel.py | the bench channel's netlist (channel/channel.spice) and its loss (`make channel`) |
| beryl/charac/ | the link model's block characterisation, one module a block; corner.py runs them all at one corner; loopcheck.py the loop check on the pump, the loop node and tune (benches/loop_check.py) |
| beryl/model/ | the link model: loop on the measured tuning paths (loop.py, paths.py), pulse-response eye, timing budget, wake, jitter tolerance (jtol.py), spread-spectrum clocking analysed (ssc.py) |
| beryl/lane/ | the lane's and the two-lane slice's transistor decks and benches, and the readings of their runs (sjphase.py: the phases under sinusoidal jitter) |
| beryl/logic/ | the logic bench: the RTL under cocotb around the model of the analog side, one lane and two |
| beryl/mismatch/ | the kit's mismatch draws, the mismatch benches' runs, the offsets by cause (`make sensitivity`) |
| beryl/measure/ | generic readers: raw files, frequency, eye, return loss, energy per bit, PRBS |
| beryl/views/ | the schematics netlisted and compared, device area, the logic's routed flow, the spec table |
