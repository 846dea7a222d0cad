# rosds: 2.4 GHz MDS-linearized cascode LNA on IHP SG13G2.
#   make signoff     the main job: the whole sign-off of every configuration in signoff/
#   make test        what CI runs: the measurement tests, then the whole sign-off
#   make trim        regenerate trim/codes.csv from the trim bench's DC search at each corner
#   make trim-check  recorded run: two tones at the tabled code and its neighbours (runs/)
#   make trim-sweep  recorded run: two tones at every code at each corner (runs/)
#   make layout      the drawn leaves' GDS under build/layout/ from layout/CELL.py
#   make extract     each drawn leaf's extraction, fingers folded (build/folded/, DR-14)
#   make layout-plots  doc/plots/CELL_layout.png from each leaf's GDS (plots/layout_png.py)
#   make crossings   recorded run: the crossings configuration (runs/crossings.csv)
#   make im5-nodes   recorded run: IM3 and IM5 at the core's nodes at -20 dBm (runs/)
#   make trim-slopes recorded run: IIP3 and the IM3 slopes at every code (runs/)
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER_LIST := tt,ss_cold,ff_hot
LEAVES := lna_main lna_aux bias_mirror dac4
CROSSINGS := crossings/rosds_crossings.toml
CROSSING_LIST := ff_lowv_hot,ss_highv_cold,ss_cold_bcs,ff_hot_wcs,tt_ind_dc_tenth,tt_ind_dc_whole
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: deps layout extract layout-plots signoff test pytest trim trim-check trim-sweep trim-slopes crossings im5-nodes

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# One KLayout run a leaf, one after another (the kit's PCells are run one at a time).
layout: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	$(KLAYOUT) -r $< -rd out=$@

build/layout/lna_main.gds build/layout/lna_aux.gds: layout/rfcore.py

# Magic's extraction (signoff extract), then the fingers folded: the netlist that rosds.toml's
# benches simulate (extracted = ...); signoff holds it to the schematic and to Magic's capacitance.
extract: $(LEAVES:%=build/folded/%.spice)

build/extracted/%.spice: build/layout/%.gds signoff/%.toml spice/%.spice
	signoff extract signoff/$*.toml $*

.SECONDARY: $(LEAVES:%=build/extracted/%.spice)

build/folded/%.spice: build/extracted/%.spice extract/fold.py
	@mkdir -p build/folded
	$(PYTHON) -m extract.fold $< $@

layout-plots: layout
	@for cell in $(LEAVES); do \
	  $(KLAYOUT) -r plots/layout_png.py -rd gds=build/layout/$$cell.gds -rd out=doc/plots/$${cell}_layout.png || exit 1; \
	done

pytest: deps
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole; its minutes and the pending list are printed. The exit status
# is signoff's: SIGNOFF OPEN (every failure on the pending list) passes, FAIL does not.
signoff: deps layout extract
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== $$config: $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	done; \
	echo "== signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

# The codes of the locked corners and of the crossings, one table. signoff sim exits non-zero
# while the table is stale (the row trim_table); a corner whose search failed leaves no
# trim_choice.csv, and the write step then fails.
trim: deps layout extract
	signoff sim signoff/rosds.toml trim --corner $(CORNER_LIST) || true
	signoff sim $(CROSSINGS) trim --corner $(CROSSING_LIST) || true
	$(PYTHON) -m trim.search --write build/signoff/rosds.sim.trim/spec/trim/*/trim_choice.csv \
	  build/signoff/rosds_crossings.sim.trim/spec/trim/*/trim_choice.csv

# The records keep signoff's printed lines and the per-code tables of each corner.
trim-check: deps layout extract
	signoff sim signoff/rosds.toml trim_check --corner tt,ss_cold | tee runs/trim_check.log
	cat build/signoff/rosds.sim.trim_check/spec/trim_check/*/trim_check.csv | awk 'NR==1 || !/^corner/' > runs/trim_check.csv

trim-sweep: deps layout extract
	signoff sim signoff/rosds.toml trim_sweep --corner $(CORNER_LIST) | tee runs/trim_sweep.log
	cat build/signoff/rosds.sim.trim_sweep/spec/trim_sweep/*/trim_check.csv | awk 'NR==1 || !/^corner/' > runs/trim_sweep.csv

trim-slopes: deps layout extract
	signoff sim signoff/rosds.toml trim_slopes --corner $(CORNER_LIST) | tee runs/trim_slopes.log
	cat build/signoff/rosds.sim.trim_slopes/spec/trim_slopes/*/trim_check.csv | awk 'NR==1 || !/^corner/' > runs/trim_slopes.csv

im5-nodes: deps layout extract
	signoff sim signoff/rosds.toml im5_nodes --corner $(CORNER_LIST) | tee runs/im5_nodes.log
	cat build/signoff/rosds.sim.im5_nodes/spec/im5_nodes/*/im5_nodes.csv | awk 'NR==1 || !/^corner/' > runs/im5_nodes.csv

# The crossings' rows and figures, failures too (the verdict is kept in the log, not acted on).
crossings: deps layout extract
	signoff run $(CROSSINGS) | tee runs/crossings.log; true
	$(PYTHON) -m crossings.record build/signoff/rosds_crossings runs/crossings.csv
