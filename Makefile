# rosds: 2.4 GHz MDS-linearized cascode LNA on IHP SG13G2.
#   make signoff     the main job: the whole sign-off of every configuration in signoff/
#   make test        what CI runs: the measurement tests, then the whole sign-off
#   make trim        regenerate trim/codes.csv from the trim bench's DC search at each corner
#   make trim-check  recorded run: two tones at the tabled code and its neighbours (runs/)
#   make trim-sweep  recorded run: two tones at every code at each corner (runs/)
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
CORNER_LIST := tt,ss_cold,ff_hot

.PHONY: deps signoff test pytest trim trim-check trim-sweep

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole; its minutes and the pending list are printed. The exit status
# is signoff's: SIGNOFF OPEN (every failure on the pending list) passes, FAIL does not.
signoff: deps
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== $$config: $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	done; \
	echo "== signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

trim: deps
	signoff sim signoff/rosds.toml trim --corner $(CORNER_LIST)
	$(PYTHON) -m trim.search --write $(foreach c,$(CORNERS),build/signoff/rosds.sim.trim/spec/trim/$(c)/trim_choice.csv)

# The records keep signoff's printed lines and the per-code tables of each corner.
trim-check: deps
	signoff sim signoff/rosds.toml trim_check --corner tt,ss_cold | tee runs/trim_check.log
	cat build/signoff/rosds.sim.trim_check/spec/trim_check/*/trim_check.csv | awk 'NR==1 || !/^corner/' > runs/trim_check.csv

trim-sweep: deps
	signoff sim signoff/rosds.toml trim_sweep --corner $(CORNER_LIST) | tee runs/trim_sweep.log
	cat build/signoff/rosds.sim.trim_sweep/spec/trim_sweep/*/trim_check.csv | awk 'NR==1 || !/^corner/' > runs/trim_sweep.csv

