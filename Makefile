# sacharvest: main run, tests and the longer design runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUT_CELLS := rectifier trim_bank

.PHONY: all whole test pytest signoff deps layout model layout-plots largesignal plots datasheet crossings records integration FORCE

all: whole

deps:
	@$(PYTHON) -c "import numpy, scipy, skrf, matplotlib, pytest, klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet -r requirements.txt

# whole harvester at tt: when PGOOD rose and VOUT when the run stopped there
whole: deps layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/sacharvest.toml whole --corner tt | tee build/whole_tt.txt
	@$(PYTHON) -c "import re, sys; text = open('build/whole_tt.txt').read(); \
		trip = re.search(r'pg_trip_us=([-0-9.e+]+)', text); end = re.search(r'vout_end_v=([-0-9.e+]+)', text); \
		(trip and end) or sys.exit('whole: no figures in the run'); \
		print(f'PGOOD rose at {float(trip[1]):.2f} us, VOUT {float(end[1]):.3f} V as the run stopped')"

test: pytest signoff

# pytest's exit 5 (nothing collected) is a failure here
pytest: deps
	@$(PYTHON) -m pytest -q tests; status=$$?; \
		if [ $$status -eq 5 ]; then echo "pytest collected no test" >&2; exit 1; fi; exit $$status

signoff: deps layout model
	@set -e; for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config; done

# drawn cells: GDS under build/gds, never committed
layout: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.py layout/sky130.py | deps
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# front-end envelope model, compiled for ngspice
model: build/model/frontend.osdi

build/model/frontend.osdi: model/frontend.va
	@mkdir -p build/model
	openvaf $< -o $@

# README pictures of the drawn cells
layout-plots: layout
	@for cell in $(LAYOUT_CELLS); do $(PYTHON) doc/layout_plot.py build/gds/$$cell.gds doc/layout_$$cell.png; done

# rectifier input table and the L-network it asks for
largesignal: deps
	$(PYTHON) benches/largesignal.py --output doc/largesignal_tt.txt

# datasheet plots from the last signoff run
plots: deps
	$(PYTHON) doc/plots.py --spec build/signoff/sacharvest/spec --out doc

# datasheet tables, trim codes and plots from a signoff run's spec folder (or several sims',
# with DATASHEET_FLAGS=--draft while some are missing)
DATASHEET_RUN ?= build/signoff/sacharvest/spec
datasheet: deps
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUN) $(DATASHEET_FLAGS)

# each block's shortest benches at the crossings of process, temperature and passives,
# one run a bench and corner, so `make -j8 crossings` runs them side by side
CROSSING_BENCHES ?= idle pgood pgood_slow pgood_no_ref pgood_brownout clamp_mismatch startup harvest
CROSSING_CORNERS := ss_cold_low_rc ff_hot_high_rc
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).txt))

crossings: $(CROSSING_RUNS)
	@cat $^

build/crossings/%.txt: FORCE | deps layout
	@mkdir -p build/crossings
	@$(SIGNOFF) sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
		--out build/crossings/$* > $@ 2>&1 || echo "run failed" >> $@

# long records on the front-end model, one run a bench and corner (`make -j2 records`),
# then their tables in doc/records. Each log starts with the date and commit of the run.
RECORD_BENCHES := power_sweep clamp_step
RECORD_CORNERS := tt ss_cold ff_hot
RECORD_RUNS := $(foreach corner,$(RECORD_CORNERS),$(foreach bench,$(RECORD_BENCHES),build/records/$(bench).$(corner).txt))

records: $(RECORD_RUNS)
	$(PYTHON) doc/records.py --runs build/records --out doc/records

build/records/%.txt: FORCE | deps layout model
	@mkdir -p build/records
	@echo "# run started $$(date -u +%Y-%m-%dT%H:%M:%SZ) at commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" > $@
	@/usr/bin/time -a -o $@ -f "# run cpu %U s user %S s system %e s elapsed" \
		$(SIGNOFF) sim benches/records.toml $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
		--out build/records/$* >> $@ 2>&1 || echo "run failed" >> $@

# RF integration setting of every RF bench against a 5 ps trapezoidal reference, at tt and
# ss_cold side by side (two ngspice runs at a time, about 40 min), then the table of both.
# REFERENCE_RUNS=FOLDER takes the references of an earlier pass at one corner.
INTEGRATION_CORNERS := tt ss_cold
integration: deps layout model
	@mkdir -p build/integration
	@for corner in $(INTEGRATION_CORNERS); do \
		$(SIGNOFF) sim benches/integration.toml integration --corner $$corner -j 1 \
			--out build/integration/$$corner > build/integration/$$corner.txt 2>&1 & \
	done; wait
	@cat $(foreach corner,$(INTEGRATION_CORNERS),build/integration/$(corner)/spec/integration/$(corner)/command.log) \
		> build/integration/table.txt
	@grep -m2 "^| Bench\|^|---" build/integration/table.txt
	@grep "^| [a-z]" build/integration/table.txt | sort -s -t'|' -k2,2
	@! grep "integration_pass = 0\|run failed" build/integration/table.txt

FORCE:
