# ---------------------------------------------------------------------------
# Makefile  POWQO tables, simulations, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
SEED    ?= 7

.PHONY: all python-deps tables plots doc-plots datasheet layout layout-plot sim bench model-table dead-tank-table seq-tb seq-flow crossed startup-gain irr-seed push-split supply unit signoff test clean

EXTRACTED := build/extracted/qvco_core.merged.spice

all: tables plots

# Python packages that the scripts import, installed only when missing
python-deps:
	@$(PYTHON) -c "import numpy, matplotlib, gdstk, klayout.db, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib gdstk klayout pytest

# sizing tables and their plot
# The test build plots into build/, so that it never rewrites a tracked file.
tables:
	$(PYTHON) tools/sizing_tables.py

plots: tables
	$(PYTHON) tools/plot_gmid.py --out build/plots/gmid.png

doc-plots: tables
	$(PYTHON) tools/plot_gmid.py --out doc/plots/gmid.png

# results tables and curves of the datasheet from one sign-off run, e.g.
# make datasheet RUN_NAME="the .ci/run of commit 3aa4869"
# RUN_NAME names the run in the sentence above each table, so it has no
# default. The GDS must be the one that the run signed off. The supply
# table comes from a run of studies/supply.toml (SUPPLY_RUN=build/supply),
# named by SUPPLY_RUN_NAME, and is needed only where a file holds its table.
RUN             ?= build/signoff
SUPPLY_RUN      ?=
SUPPLY_RUN_NAME ?=
DATASHEET_MD    ?= README.md
DATASHEET_RST   ?= doc/datasheet.rst
DATASHEET_PLOTS ?= doc/plots

datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet needs RUN_NAME, e.g. RUN_NAME=\"the .ci/run of commit 3aa4869\""; exit 1; }
	$(PYTHON) tools/results_tables.py --run $(RUN) --run-name "$(RUN_NAME)" \
	    $(if $(SUPPLY_RUN),--supply $(SUPPLY_RUN) --supply-run-name "$(SUPPLY_RUN_NAME)") \
	    --markdown $(DATASHEET_MD) --rst $(DATASHEET_RST)
	$(PYTHON) tools/plot_datasheet.py --spec $(RUN)/powqo/spec --out $(DATASHEET_PLOTS)
	$(PYTHON) tools/plot_layout.py build/layout/qvco_core.gds $(DATASHEET_PLOTS)/qvco_core_layout.png

# drawn core, its extraction joined into the schematic's units, and its picture
# Every bench simulates the extracted core, so sim, bench and signoff need it.
layout: python-deps
	$(PYTHON) layout/qvco_core.py
	signoff extract layout/extract.toml qvco_core
	$(PYTHON) tools/merge_fingers.py build/extracted/qvco_core.spice spice/qvco_core.spice $(EXTRACTED)

$(EXTRACTED): layout/qvco_core.py layout/extract.toml spice/qvco_core.spice tools/merge_fingers.py
	$(MAKE) layout

layout-plot: layout
	$(PYTHON) tools/plot_layout.py build/layout/qvco_core.gds doc/plots/qvco_core_layout.png

# whole circuit at typical through the top bench
# The per-code lines come from the run log, the rows from the table.
sim: $(EXTRACTED)
	@mkdir -p build
	@signoff sim signoff/powqo.toml top --corner $(CORNER) --out build/sim > build/sim.log 2>&1 \
	    || { cat build/sim.log; exit 1; }
	@grep -h '^code ' build/sim/spec/top/$(CORNER)/run.log
	@echo
	@cat build/sim/spec/table.md

# one bench at one corner, e.g. make bench BENCH=tune CORNER=ss_hot
bench: $(EXTRACTED)
	signoff sim signoff/powqo.toml $(BENCH) --corner $(CORNER)

# crossed corners, outside CI
CROSSED := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs
CROSSED_BENCHES := top tune loops div det

crossed:
	signoff sim studies/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
	    --samples 0 -j 8 --out build/crossed

# small-signal start-up gain at the bias point, e.g. CORNER=ss_hot
startup-gain:
	$(PYTHON) studies/startup_gain/cut_core.py
	signoff sim studies/startup_gain/startup_gain.toml startup_gain --corner $(CORNER) \
	    --out build/studies/gain_$(CORNER)

# image rejection over another draw of 16 samples at one corner,
# e.g. make irr-seed SEED=7 CORNER=ss_hot
irr-seed:
	signoff sim signoff/powqo.toml irr --corner $(CORNER) --samples 16 --seed $(SEED) \
	    -j 2 --out build/irr_seed$(SEED)_$(CORNER)

# supply pushing split by block, both codes that reach 2.44 GHz, two runs
# at a time (a study, outside signoff/)
push-split:
	signoff sim studies/push_split.toml push_split --corner tt,ss_cold \
	    --at which=0,1 -j 2 --out build/push_split

# supply current in every state, a study outside CI recorded in the datasheet
supply: $(EXTRACTED)
	signoff sim studies/supply.toml supply --corner tt,ss_cold,ss_hot,ff_cold -j 4 \
	    --out build/supply

# model parameters and the self-test frequency table at the four corners
# The model bench compares its own block runs with the committed table, so
# this is rerun after any change to the circuits that the model sees. The
# bench fails against a stale or missing table after writing its
# parameters, so its verdict is ignored here and model.table fails instead
# when a corner wrote none.
model-table: $(EXTRACTED)
	signoff sim signoff/powqo.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 4 \
	    --out build/model_table || true
	$(PYTHON) -m model.table build/model_table/spec/model

# divider rate with a dead tank, for the sequencer testbench
dead-tank-table:
	signoff sim signoff/powqo.toml div --corner tt,ss_cold,ss_hot,ff_cold -j 4 \
	    --out build/dead_tank
	$(PYTHON) tools/dead_tank_table.py build/dead_tank/spec/div

# sequencer testbench around the model's table, in Icarus
seq-tb:
	bash logic/run_tb.sh

# stock OpenROAD flow on the sequencer, into build/seq_flow
seq-flow:
	$(PYTHON) logic/flow/seq_flow.py

# unit tests
# pytest's exit code 5 means that no test was collected, which is a failure
# here because the project has tests.
unit: python-deps
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; fi; \
	exit $$status

# every configuration, whole, then the CPU time of each run and the open items
# On eight cores or more the two configurations run side by side, so that
# the core's few runs overlap the macro's instead of adding to the wall
# time. On fewer they run one after the other, since side by side each run
# would take twice its time and come nearer its time-out. Each log is
# printed whole once both have finished.
signoff: $(EXTRACTED)
	@mkdir -p build; rm -f build/cpu_samples.txt; \
	$(PYTHON) tools/cpu_runs.py sample --root build/signoff --out build/cpu_samples.txt --pid $$$$ & sampler=$$!; \
	status=0; \
	if [ $$(nproc) -ge 8 ]; then \
	    pids=""; \
	    for config in $(CONFIGS); do \
	        signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	    done; \
	    for pid in $$pids; do wait $$pid || status=1; done; \
	else \
	    for config in $(CONFIGS); do \
	        signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	    done; \
	fi; \
	kill $$sampler; wait $$sampler 2>/dev/null; \
	for config in $(CONFIGS); do \
	    echo; echo "signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo; echo "CPU minutes of each run, sampled every second (build/cpu_samples.txt):"; \
	$(PYTHON) tools/cpu_runs.py table build/cpu_samples.txt || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: all unit layout signoff

clean:
	rm -rf build
