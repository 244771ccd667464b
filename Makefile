# ---------------------------------------------------------------------------
# Makefile  POWQO tables, simulations, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all tables plots sim bench push-split unit signoff test clean

all: tables plots

# sizing tables and their plot
tables:
	$(PYTHON) tools/sizing_tables.py

plots: tables
	$(PYTHON) tools/plot_gmid.py

# whole circuit at typical through the top bench
sim:
	signoff sim signoff/powqo.toml top --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=tune CORNER=ss_hot
bench:
	signoff sim signoff/powqo.toml $(BENCH) --corner $(CORNER)

# supply pushing split by block, both codes that reach 2.44 GHz, two runs
# at a time (a study, outside signoff/)
push-split:
	signoff sim studies/push_split.toml push_split --corner tt,ss_cold \
	    --at which=0,1 -j 2 --out build/push_split

# unit tests; pytest's exit code 5 means no test was collected
unit:
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; status=0; fi; \
	exit $$status

# every configuration, whole, then the open items
signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: all unit signoff

clean:
	rm -rf build
