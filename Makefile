# brume-lna: `make run` is the main job (the typical corner's benches, the results table and the
# datasheet's plots); `make test` is what CI runs (tests, the layout built from source, then
# signoff on each configuration, then the list of what is not yet met); `make layout` builds the
# layout and redraws its picture; `make osdi` compiles the Verilog-A model (which every simulation of
# signoff/brume_lna.toml loads) and `make model-records` writes the model's records.
SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

# Records outside CI (`make mc`, `make crossings`): each renews its record in docs/ from scratch,
# one `signoff sim` at a time, at most SIM_JOBS ngspice runs at once (one thread each).
SIM_JOBS ?= 2
MC_SAMPLES ?= 200
MC_CORNER := tt
CROSS_BENCHES := ac noise supply whole
# The crossings, each NAME:CONFIG:CORNER:AT (AT "-" for none). Process against R and C needs corners
# of its own (crossings/brume_lna.crossings.toml includes the project's configuration); supply and
# Lext against the locked corners are --at runs of the project's configuration.
CROSS_OWN := crossings/brume_lna.crossings.toml
CROSS_CASES := \
  ss_lowrc_cold:$(CROSS_OWN):ss_lowrc_cold:- \
  ff_highrc_hot:$(CROSS_OWN):ff_highrc_hot:- \
  ff_hot_1v71:signoff/brume_lna.toml:ff_hot:vdd=1.71 \
  tt_lext_0.95:signoff/brume_lna.toml:tt:lext_scale=0.95 \
  tt_lext_1.05:signoff/brume_lna.toml:tt:lext_scale=1.05 \
  ss_hot_lext_0.95:signoff/brume_lna.toml:ss_hot:lext_scale=0.95 \
  ss_hot_lext_1.05:signoff/brume_lna.toml:ss_hot:lext_scale=1.05 \
  ff_hot_lext_0.95:signoff/brume_lna.toml:ff_hot:lext_scale=0.95 \
  ff_hot_lext_1.05:signoff/brume_lna.toml:ff_hot:lext_scale=1.05

.PHONY: run plots clocked test pytest leftest signoff pending layout gds core-gds macro-gds mc crossings views dcode cells osdi model-records

# `make run`: every bench of signoff/brume_lna.toml that a row reads, at the typical corner (the
# clocked bench, which no row reads, is `make clocked`'s: 6 minutes), then the results tables, the
# verdict and the datasheet's plots of gain, S11 and NF. Two `signoff sim` runs, one thread an
# ngspice run, RUN_JOBS runs at once in all: the benches of the core alone (RUN_JOBS - 2 at once)
# start as soon as the core is drawn, while the register's flow and the macro top are built;
# supply and whole (two at once) follow on the macro. The core's benches run at a lower priority
# (nice), so that the register's flow and whole, the longest path, keep their cores. The verdict (brume_lna.run_verdict) prints each missed row that stands in signoff/pending
# as OPEN, with the list's reason, as `signoff run` does; a crash, a failed run or any other miss
# makes it fail.
CORE_BENCHES := ac noise twotone match trim model logic flow
MACRO_BENCHES := supply whole
RUN_JOBS ?= $(shell nproc)
CORE_JOBS = $(shell echo $$(( $(RUN_JOBS) > 3 ? $(RUN_JOBS) - 2 : 1 )))
run: osdi core-gds
	@rm -rf build/run && mkdir -p build/run; \
	nice -n 10 $(SIGNOFF) sim signoff/brume_lna.toml $(CORE_BENCHES) --corner $(CORNER) --samples 0 \
	  -j $(CORE_JOBS) --out build/run/core > build/run/core.log 2>&1 & core=$$!; \
	$(MAKE) --no-print-directory macro-gds && \
	$(SIGNOFF) sim signoff/brume_lna.toml $(MACRO_BENCHES) --corner $(CORNER) --samples 0 -j 2 \
	  --out build/run/macro > build/run/macro.log 2>&1; \
	wait $$core; status=0; \
	for part in core macro; do \
	  cat build/run/$$part/spec/table.md 2>/dev/null; tail -n 1 build/run/$$part.log 2>/dev/null; \
	done; \
	$(PYTHON) -m brume_lna.run_verdict build/run/core.log build/run/macro.log \
	  --table build/run/core/spec/table.md build/run/macro/spec/table.md \
	  --pending signoff/pending --name brume_lna || status=1; \
	$(MAKE) --no-print-directory plots || status=1; \
	test $$status = 0 || { echo "make run: failed (build/run/core.log, build/run/macro.log)"; exit 1; }

plots:
	$(PYTHON) -m brume_lna.plots --ac build/run/core/spec/ac/$(CORNER) \
	  --noise build/run/core/spec/noise/$(CORNER) --out docs/img \
	  --run "make run: signoff sim signoff/brume_lna.toml ... --corner $(CORNER); extracted"

# The power-down current with CLK at 50 MHz (finding R5, a datasheet figure that no row reads, so
# signoff run leaves it out): the clocked bench at the five corners.
clocked: gds osdi
	@rm -rf build/clocked && mkdir -p build/clocked
	$(SIGNOFF) sim signoff/brume_lna.toml clocked --corner $(VIEW_CORNERS) --samples 0 -j $(SIM_JOBS) \
	  --out build/clocked/sim > build/clocked/sim.log 2>&1 || { tail -20 build/clocked/sim.log; exit 1; }
	@cat build/clocked/sim.log

test: osdi pytest gds leftest signoff pending

# The Verilog-A model: OpenVAF compiles model/lna.va to build/model/lna.osdi (under a second).
OSDI := build/model/lna.osdi
osdi: $(OSDI)
$(OSDI): model/lna.va
	@mkdir -p $(dir $@)
	openvaf model/lna.va -o $@

# The drawn macro: Magic runs layout/lna_core.tcl in build/layout (its .mag files stay there) and
# writes lna_core.gds and lna_core.lef; then the register through the stock flow, in a work folder
# of its own, build/ctrl (the flow bench of signoff/brume_lna.toml empties build/flow), only when
# its results are missing or older than the RTL and the flow's files; then layout/brume_lna.tcl
# places both (the flow's 6_final.gds copied to build/layout/lna_ctrl.gds) and writes
# brume_lna.gds and brume_lna.lef. The macro's LVS compares the layout with cells/lna_ctrl.spice,
# so the build fails unless that file equals the netlist made from this flow's results (make
# cells renews it). `make layout` also redraws docs/img/layout.png and docs/img/macro.png from the
# GDS (klayout's Python, $$PYTHON_EXE).
CTRL := build/ctrl/results/sky130hd/lna_ctrl/base
FLOW_FILES := rtl/lna_ctrl.sv flow/run.sh flow/config.mk flow/lna_ctrl.sdc flow/lna_ctrl_pins.tcl

# core-gds draws the core alone and macro-gds the rest on it (make run starts the core's benches
# between the two, while the register's flow runs).
gds: core-gds
	@$(MAKE) --no-print-directory macro-gds

core-gds:
	@test -n "$(PDK_ROOT)" || { echo "make gds: PDK_ROOT is not set"; exit 1; }
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	@cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; echo "make gds: magic failed"; exit 1; }
	@test -s $(LAYOUT)/lna_core.gds && test -s $(LAYOUT)/lna_core.lef || \
	  { tail -20 $(LAYOUT)/magic.log; echo "make gds: no GDS or LEF written"; exit 1; }
	@grep "header row\|lna_core.tcl:" $(LAYOUT)/magic.log

macro-gds:
	@test -s $(LAYOUT)/lna_core.gds || { echo "make macro-gds: no core GDS (make core-gds)"; exit 1; }
	@$(MAKE) --no-print-directory $(CTRL)/6_final.gds
	@cp $(CTRL)/6_final.gds $(LAYOUT)/lna_ctrl.gds
	@$(PYTHON) -m brume_lna.logic_cells --results $(CTRL) --out $(LAYOUT)/lna_ctrl.spice
	@diff -u cells/lna_ctrl.spice $(LAYOUT)/lna_ctrl.spice > $(LAYOUT)/lna_ctrl.diff || \
	  { cat $(LAYOUT)/lna_ctrl.diff; echo "make gds: cells/lna_ctrl.spice is not the flow's netlist (make cells)"; exit 1; }
	@cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/brume_lna.tcl \
	  < /dev/null > macro.log 2>&1 || { tail -20 macro.log; echo "make gds: magic failed on the macro"; exit 1; }
	@test -s $(LAYOUT)/brume_lna.gds && test -s $(LAYOUT)/brume_lna.lef || \
	  { tail -20 $(LAYOUT)/macro.log; echo "make gds: no macro GDS or LEF written"; exit 1; }
	@grep "brume_lna.tcl:" $(LAYOUT)/macro.log

# The register through the stock flow (about 80 s); a failed run leaves no results behind.
$(CTRL)/6_final.gds: $(FLOW_FILES)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	flow/run.sh build/ctrl layout || { rm -f $@; exit 1; }

layout: gds
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE (python with klayout) is not set"; exit 1; }
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/lna_core.gds docs/img/layout.png
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/brume_lna.gds docs/img/macro.png

# The trim register as the kit's sky130_fd_sc_hd cells that the stock flow placed and routed
# (flow/run.sh in build/ctrl, run first if its results are missing or stale), as SPICE instances
# in each cell's .subckt port order: cells/lna_ctrl.spice, committed with its generator
# (brume_lna/logic_cells.py); `make gds` checks that it equals a fresh one.
cells: $(CTRL)/6_final.gds
	$(PYTHON) -m brume_lna.logic_cells --results $(CTRL) --out cells/lna_ctrl.spice

pytest:
	$(PYTHON) -m pytest -q tests

# The built macro's LEF (after make gds): every routing layer closed over the outline but for the
# pins, each pin's direction and use (tests/test_lef.py on build/layout/brume_lna.lef).
leftest:
	$(PYTHON) -m pytest -q tests/test_lef.py -m built_lef --lef $(LAYOUT)/brume_lna.lef

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not yet met or not yet built"
	@cat signoff/pending

# Runs one `signoff sim` into build/DIR/sim and leaves beside it what brume_lna.records reads:
# command, stdout (both streams), exit and seconds. $(call sim_case,DIR,ARGUMENTS)
define sim_case
dir=build/$(1); mkdir -p $$dir; \
echo "$(SIGNOFF) sim $(2) -j $(SIM_JOBS) --out $$dir/sim" | tr -s ' ' > $$dir/command; \
echo "== $$(cat $$dir/command)"; start=$$(date +%s); \
$$(cat $$dir/command) > $$dir/stdout 2>&1; echo $$? > $$dir/exit; \
echo $$(( $$(date +%s) - start )) > $$dir/seconds; tail -n 1 $$dir/stdout
endef

# 200 fixed-seed mismatch samples of ac and noise at tt, then docs/mc.md.
mc:
	@rm -rf build/mc; \
	$(call sim_case,mc,signoff/brume_lna.toml ac noise --corner $(MC_CORNER) --samples $(MC_SAMPLES)); \
	$(PYTHON) -m brume_lna.records mc build/mc --samples $(MC_SAMPLES) --out docs/mc.md

# ac, noise, supply and whole at each crossing, one case at a time, then docs/crossings.md.
crossings:
	@rm -rf build/crossings; folders=""; \
	for case in $(CROSS_CASES); do \
	  set -- $$(echo $$case | tr : ' '); at=""; test "$$4" = "-" || at="--at $$4"; \
	  $(call sim_case,crossings/$$1,$$2 $(CROSS_BENCHES) --corner $$3 --samples 0 $$at); \
	  folders="$$folders build/crossings/$$1"; \
	done; \
	$(PYTHON) -m brume_lna.records crossings $$folders --benches $$(echo $(CROSS_BENCHES) | tr " " ,) --out docs/crossings.md

# The views a user of the macro takes (listed in the datasheet), under build/views: the macro's
# GDS and LEF (layout/brume_lna.tcl), its behavioural Verilog (views/brume_lna.v), the core's GDS
# and LEF, the compiled model, and a Touchstone .s2p of the extracted core at each corner, written
# by brume_lna.views (scikit-rf) from the ac bench's S-parameters (port 1 at the module input,
# port 2 on RFOUT through a DC block, the 0.3 pF next stage across RFOUT).
VIEW_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
views: gds osdi
	@rm -rf build/views && mkdir -p build/views
	cp $(LAYOUT)/brume_lna.gds $(LAYOUT)/brume_lna.lef views/brume_lna.v $(LAYOUT)/lna_core.gds \
	  $(LAYOUT)/lna_core.lef build/model/lna.osdi build/views/
	$(SIGNOFF) sim signoff/brume_lna.toml ac --corner $(VIEW_CORNERS) --samples 0 -j $(SIM_JOBS) \
	  --out build/views/sim > build/views/sim.log 2>&1 || { tail -20 build/views/sim.log; exit 1; }
	@for c in $$(echo $(VIEW_CORNERS) | tr , ' '); do \
	  code=$$(sed -n 's/^trim_code = \([0-9]*\).*/\1/p' build/views/sim/spec/ac/$$c/run.log | tail -n 1); \
	  $(PYTHON) -m brume_lna.views build/views/sim/spec/ac/$$c/sp.txt build/views/lna_core_$$c.s2p \
	    --corner $$c --code "$$code" \
	    --run "signoff sim signoff/brume_lna.toml ac --corner $(VIEW_CORNERS) --samples 0; extracted" || exit 1; \
	done
	@ls -l build/views

# The datasheet's plot of D against the code: the match bench at the five corners.
dcode:
	@rm -rf build/dcode && mkdir -p build/dcode
	$(SIGNOFF) sim signoff/brume_lna.toml match --corner $(VIEW_CORNERS) --samples 0 -j $(SIM_JOBS) \
	  --out build/dcode/sim > build/dcode/sim.log 2>&1 || { tail -20 build/dcode/sim.log; exit 1; }
	$(PYTHON) -m brume_lna.dplot build/dcode/sim/spec/match --corners $(VIEW_CORNERS) --out docs/img/d_code.png \
	  --run "signoff sim signoff/brume_lna.toml match --corner $(VIEW_CORNERS) --samples 0; extracted"

# The model's records (too long for the transistors): the command bench `model` at each corner
# fits the model to the extracted core (one `signoff sim` a corner, in turn), then
# brume_lna.model_records runs the model alone from those parameters: all 16 codes at every corner,
# and P1dB and IIP3 against input level; it writes docs/model-records.md and its plots in docs/img.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-records: osdi gds
	@rm -rf build/model-records; folders=""; \
	for corner in $(MODEL_CORNERS); do \
	  $(call sim_case,model-records/$$corner,signoff/brume_lna.toml model --corner $$corner --samples 0); \
	  folders="$$folders build/model-records/$$corner"; \
	done; \
	$(PYTHON) -m brume_lna.model_records $$folders --osdi $(OSDI) --out docs/model-records.md --img docs/img
