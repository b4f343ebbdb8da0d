# beryl-lock: the receiver slice. `make help` lists the targets.
# The Python environment is build/venv, made from requirements.txt; every target below uses it.

BASE_PY ?= $(shell test -x /usr/bin/python3 && echo /usr/bin/python3 || command -v python3)
VENV    := build/venv
PY      := $(abspath $(VENV))/bin/python3
CORNER  ?= tt
# signoff's -j: 3 times the cores. The benches run one ngspice thread each, two or three a bench, and are
# CPU-bound either way, and all but the lane's yield the CPU to it (beryl.kit.yield_to_the_lane); signoff
# starts every corner's run of each bench before any mismatch sample's (CI's run at e437c2b with -j 12: the
# lane's three samples, the longest runs, started 35 to 48 minutes in, behind the other benches' corners),
# so the slots are enough for every long run, the lane's samples among them, to start at once and the
# machine to stay busy to the end.
JOBS    ?= $(shell echo $$(( $$(nproc) * 3 )))

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export MPLCONFIGDIR := $(abspath build/mpl)
export PIP_NO_CACHE_DIR := 1
export PYTHONDONTWRITEBYTECODE := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help venv test pytest signoff lane lane-half lane-sj lane-seeds lanes2-corners sensitivity model logic logic-prbs loop-check flow flow-lanes2 bench benches channel lock layout drc lvs tables netlist xschem-build xschem-check
.DELETE_ON_ERROR:

# The leaf cells of signoff/lane.toml ([library] cells), each drawn as xschem/CELL.sch (tests/test_xschem.py
# checks that this list is that one).
LEAF_CELLS := pad_esd term sa_comp bias ctle cml_latch cml_latch_lp cml_xor cp lpf tune vco centre_dac clkbuf cml2cmos \
              demux15 pfd railsw
# The two-lane slice's own leaf cells, for its top (the reference loop's selection, refsel): netlisted and
# compared as the lane's are (tests/test_xschem.py); signoff/lanes2.toml, which will rebuild them, is not
# built yet.
SLICE_CELLS := refsel
XSCHEM_OUT := $(abspath build/xschem)
XSCHEM_REF ?= circuits

help:
	@echo "make lane-half                 the long run outside CI: the 5 Gb/s transistor lane at tt (sweeps/lane_half.toml),"
	@echo "                               its result written to sweeps/results/lane_half_tt.txt"
	@echo "make lane-sj                   outside CI: the transistor lane at tt under sinusoidal jitter at 100 MHz"
	@echo "                               (sweeps/lane_sj.toml), written to sweeps/results/lane_sj_tt.txt, docs/lane-sj-tt.png"
	@echo "make lane-seeds                outside CI: the lane bench on ten more mismatch samples at tt (signoff sim"
	@echo "                               --samples 10 --seed 2), the result written to sweeps/results/lane_seeds_tt.txt"
	@echo "make lanes2-corners            outside CI: the two-lane slice's bench at slow and fast (signoff/lanes2.toml),"
	@echo "                               the results written to sweeps/results/lanes2_slow.txt and lanes2_fast.txt"
	@echo "make sensitivity [MC='RUN...'] outside CI: each instance's mismatch draw by one sigma on the detector's and"
	@echo "                               the clock's decks at tt (schematic and extracted), ranked; the record written"
	@echo "                               to sweeps/results/sensitivity_tt.txt; MC: signoff sim runs of their 30 seeds"
	@echo "make lane [CORNER=tt]          the lane at one corner as CI runs it (signoff sim signoff/lane.toml lane, the"
	@echo "  [SAMPLES=0]                  drawn cells' GDS first): the logic on the link model for the codes, PRBS7"
	@echo "                               through pads, channel and the transistor lane with the drawn cells extracted;"
	@echo "                               then its figures against the README's table at CORNER (about 30 min at tt,"
	@echo "                               2 cores); SAMPLES=3 adds the three mismatch samples' runs (8 cores)"
	@echo "make model [CORNER=tt]         the link model at one corner on its block simulations"
	@echo "make logic                     the logic bench: the RTL under cocotb around the model, tt, slow, fast"
	@echo "make logic-prbs                the logic bench's PRBS-checker case on the stated sets, which must pass"
	@echo "                               (benches/logic_cases.py; the fault logic_prbs_count runs it)"
	@echo "make loop-check                the pump, the loop node and tune at tt against the stated loop's jitter"
	@echo "                               transfer (benches/loop_check.py; the fault lpf_resistor_long runs it)"
	@echo "make flow                      the logic through Yosys and the stock OpenROAD flow, routed, timed at"
	@echo "                               slow and fast (build/flow); draws docs/layout-logic.png"
	@echo "make flow-lanes2               outside CI: the two-lane slice's logic (top beryl_logic2) through the same flow,"
	@echo "                               its record written to sweeps/results/flow_lanes2.txt"
	@echo "make test                      the tests: pytest beside signoff run on each configuration in signoff/"
	@echo "make bench B=NAME [CORNER=tt]  a block's own deck, benches/NAME.sp, at one corner"
	@echo "make benches                   every block deck at tt, slow and fast; writes docs/block-benches.md"
	@echo "make channel                   write channel/channel.spice and docs/channel-loss.png again"
	@echo "make layout                    the drawn blocks' GDS (build/layout/CELL.gds: vco, tune, ctle, cml_latch, cml_xor,"
	@echo "                               clkbuf, cp, lpf, centre_dac, term, sa_comp) and docs/layout-*.png"
	@echo "make drc, make lvs             the drawn blocks' DRC or LVS: signoff run signoff/vco.toml and"
	@echo "                               signoff/datapath.toml and signoff/loop.toml --only drc (lvs)"
	@echo "make tables RUN='...'          the spec table of the last signoff runs into README.md and docs/datasheet.md"
	@echo "make lock                      compare the project's locked copies with ../shared/lock"
	@echo "make netlist                   xschem in batch on xschem/CELL.sch for each leaf cell: writes the generated"
	@echo "                               circuits/CELL.spice (committed) and build/xschem/CELL.spice"
	@echo "make xschem-build              the same netlists into build/xschem/ only (signoff's rebuilt compares them)"
	@echo "make xschem-check              make xschem-build, then each netlist against circuits/CELL.spice (netgen);"
	@echo "                               XSCHEM_REF=DIR compares with DIR/CELL.spice instead"

$(VENV)/done: requirements.txt
	$(BASE_PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build/mpl
	touch $@

venv: $(VENV)/done

pytest: venv
	$(PY) -m pytest -q tests

# Every configuration, whole; the open items are printed first. A FAIL stops CI; OPEN and PASS do not.
# The configurations run at once (signoff/vco.toml's 11 minutes beside signoff/lane.toml's, whose faults
# check leaves cores idle), each into build/signoff/NAME.run.log, printed in turn when all have ended.
signoff: venv xschem-build
	@echo "== signoff/pending: what is not met or not built yet =="
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'
	@mkdir -p build/signoff; for c in $(CONFIGS); do n=$$(basename $$c .toml); rm -f build/signoff/$$n.run.rc; \
	  ( signoff run -j $(JOBS) $$c > build/signoff/$$n.run.log 2>&1; echo $$? > build/signoff/$$n.run.rc ) & done; \
	  wait; status=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c =="; \
	  cat build/signoff/$$n.run.log; rc=$$(cat build/signoff/$$n.run.rc 2>/dev/null || echo 1); \
	  [ "$$rc" = 0 ] || status=1; done; exit $$status

# pytest runs beside signoff (its tests take one core for about 6 minutes, which the signoff runs' first
# minutes would otherwise wait for), its output kept in build/pytest.log and printed after them; make
# test fails if either does.
test: venv layout
	@mkdir -p build
	@( $(MAKE) --no-print-directory pytest > build/pytest.log 2>&1; echo $$? > build/pytest.rc ) & \
	  $(MAKE) --no-print-directory signoff; s=$$?; wait; echo "== pytest (beside signoff) =="; \
	  cat build/pytest.log; p=$$(cat build/pytest.rc 2>/dev/null || echo 1); \
	  echo "pytest exit $$p, signoff exit $$s"; [ "$$s" = 0 ] && [ "$$p" = 0 ]

# The long run outside CI: the half-speed transistor lane at tt (sweeps/lane_half.toml, about 75 min). Its
# result, pass or fail, is written to sweeps/results/lane_half_tt.txt, which is committed.
lane-half: venv layout
	@mkdir -p build/signoff sweeps/results
	@status=0; signoff sim sweeps/lane_half.toml lane_half --corner tt --out build/signoff/lane_half \
	    > build/signoff/lane_half.out 2>&1 || status=$$?; \
	{ echo "# The half-speed transistor lane at tt: the recorded result of the long run, written by make lane-half"; \
	  echo "# on $$(date -u +%Y-%m-%d) (signoff sim sweeps/lane_half.toml lane_half --corner tt; exit status $$status)."; \
	  echo; echo "== signoff sim =="; cat build/signoff/lane_half.out; echo; echo "== lane_summary.txt =="; \
	  cat build/signoff/lane_half/spec/lane_half/tt/lane_summary.txt 2>/dev/null || echo "(none: the bench failed)"; \
	} > sweeps/results/lane_half_tt.txt; cat sweeps/results/lane_half_tt.txt; exit $$status

# The transistor lane under sinusoidal jitter at tt, outside CI (sweeps/lane_sj.toml: 100 MHz at 80 % of the
# model's tolerance there). Its result, pass or fail, is written to sweeps/results/lane_sj_tt.txt and its plot
# to docs/lane-sj-tt.png, which are committed.
lane-sj: venv layout
	@mkdir -p build/signoff sweeps/results
	@status=0; signoff sim sweeps/lane_sj.toml lane_sj --corner tt --samples 0 --out build/signoff/lane_sj \
	    > build/signoff/lane_sj.out 2>&1 || status=$$?; \
	{ echo "# The transistor lane under sinusoidal jitter at tt: the recorded result of the long run, written by make lane-sj"; \
	  echo "# on $$(date -u +%Y-%m-%d) (signoff sim sweeps/lane_sj.toml lane_sj --corner tt; exit status $$status)."; \
	  echo; echo "== signoff sim =="; cat build/signoff/lane_sj.out; echo; echo "== lane_summary.txt =="; \
	  cat build/signoff/lane_sj/spec/lane_sj/tt/lane_summary.txt 2>/dev/null || echo "(none: the bench failed)"; \
	} > sweeps/results/lane_sj_tt.txt; \
	if [ -f build/signoff/lane_sj/spec/lane_sj/tt/lane_sj.png ]; then cp build/signoff/lane_sj/spec/lane_sj/tt/lane_sj.png docs/lane-sj-tt.png; fi; \
	cat sweeps/results/lane_sj_tt.txt; exit $$status

# The two-lane slice at slow and fast, outside CI (signoff/lanes2.toml's rows are the typical corner's):
# signoff sim of its bench at each, both at once; each result, pass or fail, is written to
# sweeps/results/lanes2_CORNER.txt, which is committed.
lanes2-corners: venv layout xschem-build
	@mkdir -p build/signoff sweeps/results
	@for c in slow fast; do ( status=0; signoff sim signoff/lanes2.toml lanes2 --corner $$c --samples 0 \
	    --out build/signoff/lanes2_$$c > build/signoff/lanes2_$$c.out 2>&1 || status=$$?; \
	  { echo "# The two-lane slice at $$c: the recorded result of the run outside CI, written by make lanes2-corners"; \
	    echo "# on $$(date -u +%Y-%m-%d) (signoff sim signoff/lanes2.toml lanes2 --corner $$c; exit status $$status)."; \
	    echo; echo "== signoff sim =="; cat build/signoff/lanes2_$$c.out; echo; echo "== lanes2_summary.txt =="; \
	    cat build/signoff/lanes2_$$c/spec/lanes2/$$c/lanes2_summary.txt 2>/dev/null || echo "(none: the bench failed)"; \
	  } > sweeps/results/lanes2_$$c.txt; echo $$status > build/signoff/lanes2_$$c.rc ) & done; wait; \
	  cat sweeps/results/lanes2_slow.txt sweeps/results/lanes2_fast.txt; \
	  [ "$$(cat build/signoff/lanes2_slow.rc)" = 0 ] && [ "$$(cat build/signoff/lanes2_fast.rc)" = 0 ]

# Ten more mismatch samples of the lane at tt, outside CI (signoff/lane.toml's rows take three): signoff sim of
# the lane bench with another draw of its samples (--seed 2); the result, pass or fail, is written to
# sweeps/results/lane_seeds_tt.txt, which is committed.
lane-seeds: venv layout xschem-build
	@mkdir -p build/signoff sweeps/results
	@status=0; signoff sim signoff/lane.toml lane --corner tt --samples 10 --seed 2 -j $(JOBS) \
	    --out build/signoff/lane_seeds > build/signoff/lane_seeds.out 2>&1 || status=$$?; \
	{ echo "# The lane on ten more mismatch samples at tt: the recorded result of the run outside CI, written by"; \
	  echo "# make lane-seeds on $$(date -u +%Y-%m-%d) (signoff sim signoff/lane.toml lane --corner tt --samples 10"; \
	  echo "# --seed 2; exit status $$status)."; \
	  echo; echo "== signoff sim =="; cat build/signoff/lane_seeds.out; \
	  for d in build/signoff/lane_seeds/spec/lane/tt_sample_*; do echo; echo "== $$d: command.log (figures, last lines)"; \
	    grep -E '^(prbs_errors|bits_compared|eye_error_pct|energy_pj_bit|sampling_phase_ui|phase_error_ui) =' $$d/command.log \
	      || tail -3 $$d/command.log; done; \
	} > sweeps/results/lane_seeds_tt.txt; cat sweeps/results/lane_seeds_tt.txt; exit $$status

# The offsets by cause, outside CI (beryl/mismatch/sensitivity.py): each instance's mismatch draw moved alone by one
# sigma on the detector bench's and the clock bench's nominal decks at tt, on the schematics (circuits/'
# leaf cells) and on the cells as signoff gives them (the drawn cells extracted: the cells netlist of a
# signoff sim run of one sample of each bench), three ngspice at once. The tables, pass or fail, are written
# to sweeps/results/sensitivity_tt.txt, which is committed; MC='RUN ...' (signoff sim run folders of the
# detector's and the clock's 30 seeds at tt, of the same commit) puts the samples' sigma beside each
# root-sum-square, and each sample's figure against the extracted record's linear prediction from that
# sample's own draws (beryl.mismatch.sensitivity check). SENS_JOBS: ngspice at once (3).
SENS_OUT := build/sensitivity
SENS_JOBS ?= 3
sensitivity: venv layout
	@rm -rf $(SENS_OUT); mkdir -p build/signoff sweeps/results $(SENS_OUT)
	@status=0; \
	signoff sim signoff/lane.toml detector clock --corner tt --samples 1 -j 2 --out build/signoff/sens_cells \
	    > $(SENS_OUT)/cells.out 2>&1 || status=$$?; \
	for b in detector clock; do \
	  $(PY) -m beryl.mismatch.sensitivity run $$b --corner tt --jobs $(SENS_JOBS) --out $(SENS_OUT)/$${b}_schematic \
	      > $(SENS_OUT)/$${b}_schematic.out 2>&1 || status=1; \
	  cells=build/signoff/sens_cells/spec/$$b/tt_sample_1/cells.spice; \
	  if [ -f $$cells ]; then $(PY) -m beryl.mismatch.sensitivity run $$b --corner tt --jobs $(SENS_JOBS) --cells $$cells \
	      --out $(SENS_OUT)/$${b}_extracted > $(SENS_OUT)/$${b}_extracted.out 2>&1 || status=1; \
	  else echo "no cells netlist $$cells: signoff sim failed" >> $(SENS_OUT)/cells.out; status=1; fi; \
	done; \
	{ echo "# The offsets by cause at tt: each instance's mismatch draw moved alone by one sigma (beryl/mismatch/sensitivity.py),"; \
	  echo "# written by make sensitivity on $$(date -u +%Y-%m-%d) at $$(git rev-parse --short HEAD) (exit status $$status)."; \
	  echo "# Cells: schematic (circuits/) and as signoff gives them (build/signoff/sens_cells); MC: $(or $(MC),none)."; \
	  for f in $(SENS_OUT)/*_schematic/sensitivity.json $(SENS_OUT)/*_extracted/sensitivity.json; do \
	    echo; $(PY) -m beryl.mismatch.sensitivity table $$f $(foreach m,$(MC),--mc $(m)) || status=1; done; \
	  for b in detector clock; do f=$(SENS_OUT)/$${b}_extracted/sensitivity.json; [ -f $$f ] || continue; \
	    for m in $(MC); do if [ -d $$m/spec/$$b ]; then echo; $(PY) -m beryl.mismatch.sensitivity check $$f --mc $$m \
	      --out $(SENS_OUT)/check_$$b --jobs $(SENS_JOBS) || status=1; fi; done; done; \
	  echo "== runs that failed =="; grep -h -i "fail\|error" $(SENS_OUT)/*.out || echo "(none)"; \
	} > sweeps/results/sensitivity_tt.txt; cat sweeps/results/sensitivity_tt.txt; exit $$status

# The lane at one corner as CI runs it: signoff/lane.toml's lane bench through signoff sim (the logic on the
# link model for the codes, then PRBS7 through pads, channel and the transistor lane, the drawn cells as
# signoff gives them, their extraction: hence layout), into build/signoff/lane-CORNER; then its figures
# against the README's table at that corner (beryl.views.tables --against), which fails on a figure that differs
# or on nothing to compare. SAMPLES=3 adds the mismatch rows' three samples at tt (four lane runs at once,
# two ngspice each); 0 leaves them out, one lane run on two cores.
SAMPLES ?= 0
lane: venv layout
	@mkdir -p build/signoff
	@status=0; signoff sim signoff/lane.toml lane --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
	    --out build/signoff/lane-$(CORNER) || status=$$?; \
	$(PY) -m beryl.views.tables --against README.md --corner $(CORNER) \
	    --lane build/signoff/lane-$(CORNER)/spec/values.csv || status=1; exit $$status

model: venv
	$(PY) benches/model.py --corner $(CORNER)

logic: venv
	$(PY) benches/logic.py

# The logic bench's PRBS-checker case (prbs_inject: errors injected into the words, each counted) on the
# stated parameter sets, no ngspice, a few seconds; benches/logic_cases.py fails unless it ran and passed.
# signoff/lane.toml's fault logic_prbs_count (a slip in the checker's count) runs it.
logic-prbs: venv
	$(PY) benches/logic_cases.py --stated --only prbs_inject

# The loop's passive blocks at tt (seconds): cp, lpf and tune on circuits/' schematics, their jitter transfer
# with the stated set's VCO and detector against the stated loop's (tt's stated set, tests/cases/lane_tt.json).
loop-check: venv
	$(PY) benches/loop_check.py

flow: venv
	$(PY) benches/flow.py --png docs/layout-logic.png

# The two-lane slice's logic (top beryl_logic2) through the same flow and timing, outside CI and not a
# signoff row: its record, pass or fail, is written to sweeps/results/flow_lanes2.txt, which is committed.
flow-lanes2: venv
	@mkdir -p build/flow_lanes2 sweeps/results
	@status=0; SIGNOFF_DIR=$(abspath build/flow_lanes2) $(PY) benches/flow.py --top beryl_logic2 \
	    > build/flow_lanes2.out 2>&1 || status=$$?; \
	{ echo "# The two-lane slice's logic (top beryl_logic2) through the stock OpenROAD flow, timed at slow and fast:"; \
	  echo "# the record of the run outside CI, written by make flow-lanes2 on $$(date -u +%Y-%m-%d)"; \
	  echo "# (benches/flow.py --top beryl_logic2; exit status $$status)."; \
	  echo; cat build/flow_lanes2.out; } > sweeps/results/flow_lanes2.txt; cat sweeps/results/flow_lanes2.txt; exit $$status

bench: venv
	@test -n "$(B)" || { echo "give B=NAME"; exit 2; }
	$(PY) -m beryl.bench benches/$(B).sp --corner $(CORNER)

benches: venv
	$(PY) benches/run_all.py -j $(JOBS)

channel: venv
	$(PY) -m beryl.channel

lock:
	signoff lock

# The drawn blocks: one Magic script each (layout/CELL.tcl), then the EXTBlock layer that Magic leaves
# out of its rppd (layout/extblock.py, which refuses a GDS with no rppd: the cells of NO_RPPD, which draw
# none, skip it), then a PNG of the layout (layout/png.py, KLayout's Python module).
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KPY      ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DRAWN    := vco tune ctle cml_latch cml_xor clkbuf cp lpf centre_dac term sa_comp
NO_RPPD  := sa_comp

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=docs/layout-%.png)

build/layout/%.gds: layout/%.tcl layout/prims.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/$*.tcl) < /dev/null \
	    > $*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.magic.log; echo "layout: $* wrote no GDS (build/layout/$*.magic.log)"; exit 1; }
	$(if $(filter $*,$(NO_RPPD)),,$(KPY) layout/extblock.py $@)

docs/layout-%.png: build/layout/%.gds layout/png.py
	$(KPY) layout/png.py $< $@

drc: layout
	signoff run signoff/vco.toml --only drc
	signoff run signoff/datapath.toml --only drc
	signoff run signoff/loop.toml --only drc

lvs: layout
	signoff run signoff/vco.toml --only lvs
	signoff run signoff/datapath.toml --only lvs
	signoff run signoff/loop.toml --only lvs

# The specification's table in the README and the datasheet, from the last whole signoff runs' records.
tables: venv
	@test -n "$(RUN)" || { echo "give RUN='the run that made the figures'"; exit 2; }
	$(PY) -m beryl.views.tables --run "$(RUN)" --lane build/signoff/lane/spec/values.csv \
	    --vco build/signoff/vco/spec/values.csv --datapath build/signoff/datapath/spec/values.csv \
	    --loop build/signoff/loop/spec/values.csv \
	    --lanes2 build/signoff/lanes2/spec/values.csv --write README.md docs/datasheet.md

# The leaf cells' netlists are generated: xschem in batch (no X display) on xschem/CELL.sch, the top as a
# .subckt in its symbol's port order with its nested sub-schematics in the same file, through the
# project's xschemrc (which sources the kit's), behind a header that says so (beryl/views/xschemcheck.py).
# `make netlist` writes build/xschem/CELL.spice and the committed circuits/CELL.spice; `make xschem-build`
# writes build/xschem/ only, for signoff's [[rebuilt]] (signoff/lane.toml): the committed files must equal
# a fresh netlist. xschem's own output and logs are in build/xschem/raw/.
netlist:
	$(BASE_PY) -m beryl.views.xschemcheck --write $(LEAF_CELLS) $(SLICE_CELLS)

xschem-build:
	@rm -f $(XSCHEM_OUT)/*.spice
	$(BASE_PY) -m beryl.views.xschemcheck --write --no-copy $(LEAF_CELLS) $(SLICE_CELLS)

# Compares build/xschem/ (written here, circuits/ untouched) with XSCHEM_REF (circuits/ unless given).
xschem-check: xschem-build venv
	$(PY) -m beryl.views.xschemcheck --ref $(XSCHEM_REF) $(LEAF_CELLS) $(SLICE_CELLS)
