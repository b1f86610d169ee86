# brume-lna: `make run` is the main job (the typical corner's benches, the results table and the
# datasheet's plots); `make test` is what CI runs (tests, the layout built from source, then
# signoff on each configuration, then the list of what is not yet met); `make layout` builds the
# layout and redraws its picture.
SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
BENCHES := ac noise twotone supply whole match
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

.PHONY: run plots test pytest signoff pending layout gds

# Every bench runs; a bench whose run failed or missed a row makes `make run` fail at the end.
run:
	@failed=""; \
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/brume_lna.toml $$bench --corner $(CORNER) --samples 0 || failed="$$failed $$bench"; \
	done; \
	for bench in $(BENCHES); do cat build/signoff/brume_lna.sim.$$bench/spec/table.md; echo; done; \
	$(MAKE) --no-print-directory plots || failed="$$failed plots"; \
	test -z "$$failed" || { echo "make run: failed or missed a row:$$failed"; exit 1; }

plots:
	$(PYTHON) -m brume_lna.plots --ac build/signoff/brume_lna.sim.ac/spec/ac/$(CORNER) \
	  --noise build/signoff/brume_lna.sim.noise/spec/noise/$(CORNER) --out docs/img \
	  --run "signoff sim signoff/brume_lna.toml ac, noise --corner $(CORNER); schematic"

test: pytest gds signoff pending

# The drawn core: Magic runs layout/lna_core.tcl in build/layout (its .mag files stay there) and
# writes lna_core.gds and lna_core.lef; `make layout` also redraws docs/img/layout.png from the
# GDS (klayout's Python, $$PYTHON_EXE).
gds:
	@test -n "$(PDK_ROOT)" || { echo "make gds: PDK_ROOT is not set"; exit 1; }
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	@cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; echo "make gds: magic failed"; exit 1; }
	@test -s $(LAYOUT)/lna_core.gds && test -s $(LAYOUT)/lna_core.lef || \
	  { tail -20 $(LAYOUT)/magic.log; echo "make gds: no GDS or LEF written"; exit 1; }
	@grep "header row\|lna_core.tcl:" $(LAYOUT)/magic.log

layout: gds
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE (python with klayout) is not set"; exit 1; }
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/lna_core.gds docs/img/layout.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not yet met or not yet built"
	@cat signoff/pending
