# abbey-peak: make targets.
#   make sim        simulate abbey-peak at typical (every bench, tt) and print its figures
#   make test       the unit tests, the layout, then `signoff run` whole on each configuration in signoff/
#   make layout     tia_core's GDS (build/layout/tia_core.gds) and its plot (doc/layout.png)
#   make test-unit  the measurement scripts' and the stimulus generator's tests
#   make tables     gm/ID tables from ngspice on the kit (tables/*.csv, tables/gmid.md)
#   make cases      the PRBS7 stimulus in tests/cases/ from tools/prbs.py
PYTHON  ?= python3
SIGNOFF ?= signoff
BENCHES := ac noise thd power prbs loop ratio
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/layout/tia_core.gds

.PHONY: sim test test-unit layout signoff tables cases clean

sim:
	@for b in $(BENCHES); do $(SIGNOFF) sim signoff/tia.toml $$b --corner tt --samples 0 || exit 1; done

test: test-unit layout signoff

test-unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/tia_core.py $(GDS)
	$(PYTHON) layout/plot.py $(GDS) doc/layout.png

# Each configuration whole; the last line printed is the verdict of the last one.
signoff: layout
	@for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done

tables:
	$(PYTHON) tables/gmid.py

cases:
	$(PYTHON) tools/prbs.py

clean:
	rm -rf build
