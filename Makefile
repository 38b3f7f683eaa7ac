# abbey-peak: make targets.
#   make sim        simulate abbey-peak at typical (every bench, tt) and print its figures
#   make test       the unit tests, the layout, then `signoff run` whole on each configuration in signoff/
#   make layout     the GDS and LEF of tia_core and tia_dcc (build/layout/) and their plot
#                   (doc/layout.png)
#   make test-unit  the measurement scripts' and the stimulus generator's tests
#   make tables     gm/ID tables from ngspice on the kit (tables/*.csv, tables/gmid.md)
#   make cases      the PRBS7 stimulus in tests/cases/ from tools/prbs.py
#   make crossings  the shortest benches once at the crossings (crossings/tia.toml, outside CI),
#                   recorded in doc/crossings.md
#   make sweeps     the long sweeps on transistors (sweeps/tia.toml, outside CI, about 70 minutes):
#                   Zt, noise density, THD against amplitude, frequency and average, Zt from 1 kHz
#                   with the loop running, a PRBS15 eye; data in build/sweeps, recorded in
#                   doc/sweeps.md
#   make datasheet  doc/datasheet.md, its plots and the README's results table from the run in
#                   build/signoff and build/sweeps, named by RUN, e.g.
#                   make datasheet RUN="CI run of abc1234, 2026-12-23, signoff 1.6c"
#   make release    `signoff run --release` on each configuration (build/release), every verdict
#                   printed, failing if any configuration fails
SIGNOFF ?= signoff

# Python packages in a virtual environment inside build/, first on PATH, so that the layout
# script, the tests and the benches' post scripts under signoff all run with them
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
BENCHES := ac margins noise noiseparts thd power prbs loop biasloop ratio dccloop dccrange dccmode model
CONFIGS := $(filter-out %.limits.toml signoff/tia.toml,$(wildcard signoff/*.toml)) signoff/tia.toml
GDS     := build/layout/tia_core.gds
DRAWN   := tia_core tia_dcc
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test test-unit layout signoff release tables cases crossings sweeps datasheet clean

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir numpy scipy gdstk matplotlib pytest
	touch $@

sim: layout
	@$(SIGNOFF) sim signoff/tia_core.toml core --corner tt --samples 0
	@$(SIGNOFF) sim signoff/tia_dcc.toml dcc --corner tt --samples 0
	@for b in $(BENCHES); do $(SIGNOFF) sim signoff/tia.toml $$b --corner tt --samples 0 || exit 1; done

test: test-unit layout signoff

test-unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

layout: $(VENV)/ready
	$(PYTHON) layout/tia_core.py $(GDS)
	$(PYTHON) layout/tia_dcc.py build/layout/tia_dcc.gds
	$(PYTHON) layout/plot.py $(GDS) build/layout/tia_dcc.gds doc/layout.png
	@for c in $(DRAWN); do echo "layout: LEF of $$c"; \
	  CELL=$$c GDS=build/layout/$$c.gds LEF=build/layout/$$c.lef $(MAGIC) layout/lef.tcl \
	    > build/layout/$$c.lef.log 2>&1 && [ -s build/layout/$$c.lef ] || \
	    { cat build/layout/$$c.lef.log; exit 1; }; done

# Each configuration whole, the whole product (tia.toml) last, so that the last line printed is
# the product's verdict.
signoff: layout
	@for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done

# The release bars on each configuration, the whole product last. Every configuration runs, so
# that each verdict is printed, and any failure fails the target.
release: layout
	@failed=""; for c in $(CONFIGS); do \
	  name=$$(basename $$c .toml); \
	  $(SIGNOFF) run $$c --release --out build/release/$$name || failed="$$failed $$name"; \
	done; \
	[ -z "$$failed" ] || { echo "release: failed:$$failed"; exit 1; }

tables: $(VENV)/ready
	$(PYTHON) tables/gmid.py

cases: $(VENV)/ready
	$(PYTHON) tools/prbs.py

# Each crossing, then the margins bench at the locked corners, then the least out and Mc's
# headroom under mismatch at ss_cold, then the record.
# A failed run is recorded, not fatal, so that the record shows it.
CROSSINGS := ss_cold_rc_low ff_cold_rc_high ss_hot_rc_low
CORNERS   := tt,ss_hot,ss_cold,ff_cold,ff_hot
SHORTEST  := ac margins noise thd loop biasloop power dccloop dccrange dccmode
MISMATCHED := dccmode margins
SAMPLES    := 10
crossings: layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@for c in $(CROSSINGS); do \
	  echo "crossings: $(SHORTEST) at $$c"; \
	  $(SIGNOFF) sim crossings/tia.toml $(SHORTEST) --corner $$c --samples 0 -j 2 \
	    --out build/crossings/$$c > build/crossings/$$c.log 2>&1; echo $$? > build/crossings/$$c.rc; \
	  grep '^row ' build/crossings/$$c.log; \
	done
	@echo "crossings: $(MISMATCHED) with $(SAMPLES) mismatch samples at ss_cold"
	@$(SIGNOFF) sim crossings/tia.toml $(MISMATCHED) --corner ss_cold --samples $(SAMPLES) -j 2 \
	  --out build/crossings/mismatch > build/crossings/mismatch.log 2>&1 || cat build/crossings/mismatch.log
	$(PYTHON) tools/crossings.py

# Each sweep in turn, two ngspice runs at a time, at the five corners but noise and prbs15 (tt).
# A failed sweep is recorded, not fatal, so that the record shows it.
THD_AMPS  := 40e-6 80e-6 120e-6 160e-6 200e-6 240e-6 280e-6 315e-6
THD_FREQS := 50e6 100e6 150e6 200e6 300e6 400e6 500e6 600e6
THD_AVGS  := 160e-6 250e-6 400e-6 630e-6 1e-3
comma     := ,
space     := $(subst ,, )
sweeps: layout
	@rm -rf build/sweeps && mkdir -p build/sweeps
	@sweep() { name=$$1; shift; echo "sweeps: $$name"; start=$$(date +%s); \
	  $(SIGNOFF) sim sweeps/tia.toml "$$@" --samples 0 -j 2 --out build/sweeps/$$name \
	    > build/sweeps/$$name.log 2>&1; echo $$? > build/sweeps/$$name.rc; \
	  echo $$(( $$(date +%s) - start )) > build/sweeps/$$name.seconds; }; \
	sweep zt zt --corner $(CORNERS); \
	sweep noise noisedensity --corner tt; \
	sweep thd_amp thd --corner $(CORNERS) --at ipp=$(subst $(space),$(comma),$(THD_AMPS)); \
	sweep thd_freq thd --corner $(CORNERS) --at fsig=$(subst $(space),$(comma),$(THD_FREQS)); \
	sweep thd_avg thd --corner $(CORNERS) --at iavg=$(subst $(space),$(comma),$(THD_AVGS)); \
	sweep zt_dcc ztdcc --corner $(CORNERS); \
	$(PYTHON) tools/prbs.py --order 15 --periods 1 --outdir build/sweeps --name prbs15 && \
	  sweep prbs15 prbs15 --corner tt; true
	$(PYTHON) tools/sweeps.py --amplitudes $(THD_AMPS) --frequencies $(THD_FREQS) \
	  --averages $(THD_AVGS)

datasheet: $(VENV)/ready
	$(PYTHON) tools/datasheet.py --run "$(RUN)"

clean:
	rm -rf build
