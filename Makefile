# ------------------------------------------------------------------
# Makefile - build, run and test brume-lna
# ------------------------------------------------------------------
# make run: the main job; make test: CI's
SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

# Records outside CI
SIM_JOBS ?= 2
MC_SAMPLES ?= 200
MC_CORNER := tt
CROSS_BENCHES := ac noise supply whole
# Crossings: NAME:CONFIG:CORNER:AT, AT - for none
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

# Typical corner's benches, verdict, plots
# make -n run runs them too: recipes with $(MAKE) execute under -n.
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

# Clocked power-down current (R5)
clocked: gds osdi
	@rm -rf build/clocked && mkdir -p build/clocked
	$(SIGNOFF) sim signoff/brume_lna.toml clocked --corner $(VIEW_CORNERS) --samples 0 -j $(SIM_JOBS) \
	  --out build/clocked/sim > build/clocked/sim.log 2>&1 || { tail -20 build/clocked/sim.log; exit 1; }
	@cat build/clocked/sim.log

test: osdi pytest gds leftest signoff pending

# Verilog-A model (OpenVAF)
OSDI := build/model/lna.osdi
osdi: $(OSDI)
$(OSDI): model/lna.va
	@mkdir -p $(dir $@)
	openvaf model/lna.va -o $@

# Core, register flow, macro top
# The build fails unless cells/lna_ctrl.spice is the flow's netlist (make cells).
CTRL := build/ctrl/results/sky130hd/lna_ctrl/base
FLOW_FILES := rtl/lna_ctrl.sv flow/run.sh flow/config.mk flow/lna_ctrl.sdc flow/lna_ctrl_pins.tcl

# Split: make run overlaps them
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

# Register through the stock flow
$(CTRL)/6_final.gds: $(FLOW_FILES)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	flow/run.sh build/ctrl layout || { rm -f $@; exit 1; }

layout: gds
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE (python with klayout) is not set"; exit 1; }
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/lna_core.gds docs/img/layout.png
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/brume_lna.gds docs/img/macro.png

# Register netlist from the flow
cells: $(CTRL)/6_final.gds
	$(PYTHON) -m brume_lna.logic_cells --results $(CTRL) --out cells/lna_ctrl.spice

pytest:
	$(PYTHON) -m pytest -q tests

# Built LEF closed but pins
leftest:
	$(PYTHON) -m pytest -q tests/test_lef.py -m built_lef --lef $(LAYOUT)/brume_lna.lef

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not yet met or not yet built"
	@cat signoff/pending

# $(call sim_case,DIR,ARGUMENTS): one recorded run
define sim_case
dir=build/$(1); mkdir -p $$dir; \
echo "$(SIGNOFF) sim $(2) -j $(SIM_JOBS) --out $$dir/sim" | tr -s ' ' > $$dir/command; \
echo "== $$(cat $$dir/command)"; start=$$(date +%s); \
$$(cat $$dir/command) > $$dir/stdout 2>&1; echo $$? > $$dir/exit; \
echo $$(( $$(date +%s) - start )) > $$dir/seconds; tail -n 1 $$dir/stdout
endef

# Mismatch samples, then docs/mc.md
mc:
	@rm -rf build/mc; \
	$(call sim_case,mc,signoff/brume_lna.toml ac noise --corner $(MC_CORNER) --samples $(MC_SAMPLES)); \
	$(PYTHON) -m brume_lna.records mc build/mc --samples $(MC_SAMPLES) --out docs/mc.md

# Crossings, then docs/crossings.md
crossings:
	@rm -rf build/crossings; folders=""; \
	for case in $(CROSS_CASES); do \
	  set -- $$(echo $$case | tr : ' '); at=""; test "$$4" = "-" || at="--at $$4"; \
	  $(call sim_case,crossings/$$1,$$2 $(CROSS_BENCHES) --corner $$3 --samples 0 $$at); \
	  folders="$$folders build/crossings/$$1"; \
	done; \
	$(PYTHON) -m brume_lna.records crossings $$folders --benches $$(echo $(CROSS_BENCHES) | tr " " ,) --out docs/crossings.md

# Views a user takes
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

# D against code, five corners
dcode:
	@rm -rf build/dcode && mkdir -p build/dcode
	$(SIGNOFF) sim signoff/brume_lna.toml match --corner $(VIEW_CORNERS) --samples 0 -j $(SIM_JOBS) \
	  --out build/dcode/sim > build/dcode/sim.log 2>&1 || { tail -20 build/dcode/sim.log; exit 1; }
	$(PYTHON) -m brume_lna.dplot build/dcode/sim/spec/match --corners $(VIEW_CORNERS) --out docs/img/d_code.png \
	  --run "signoff sim signoff/brume_lna.toml match --corner $(VIEW_CORNERS) --samples 0; extracted"

# Model records, five corners
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-records: osdi gds
	@rm -rf build/model-records; folders=""; \
	for corner in $(MODEL_CORNERS); do \
	  $(call sim_case,model-records/$$corner,signoff/brume_lna.toml model --corner $$corner --samples 0); \
	  folders="$$folders build/model-records/$$corner"; \
	done; \
	$(PYTHON) -m brume_lna.model_records $$folders --osdi $(OSDI) --out docs/model-records.md --img docs/img
