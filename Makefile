# brume-lna: `make run` is the main job (the typical corner's benches, the results table and the
# datasheet's plots); `make test` is what CI runs (tests, then signoff on each configuration, then
# the list of what is not yet met).
SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
BENCHES := ac noise twotone supply whole match
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run plots test pytest signoff pending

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

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not yet met or not yet built"
	@cat signoff/pending
