SIGNOFF ?= signoff
CONFIG  ?= signoff/alrif.toml
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all function test bench signoff lock rules

all: function

# MAIN JOB
# Every bench simulates the extracted gmcell, so the drawing and its netlist
# are made first.
function: extracted
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Installs the packages that the tests import, as .ci/run does.
test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout matplotlib
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
bench: extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: extracted
	$(SIGNOFF) run $(CONFIG)

# DRAWN CELLS
# Each drawn cell CELL has its drawing script, its configuration
# signoff/CELL.toml and the GDS build/gds/CELL.gds. Magic writes one device per
# gate finger; the filter simulates the netlist with parallel fingers merged,
# which signoff's lvs and pex hold to the layout.
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN ?= gmcell capbank_c1 capbank_cl capbank_c3 bias andgate isonmos levelup leveldown buffer
SCRIPTS ?= gmcell capbank bias andgate isonmos levelshift buffer

# layout/capbank.py also types out the banks' schematic cells from their table
# of sizes, so a change of the table moves the LVS reference and the layout
# together.
.PHONY: layout layout-png extracted $(DRAWN:%=extracted-%)
layout:
	for script in $(SCRIPTS); do $(PYTHON_EXE) layout/$$script.py || exit 1; done

# signoff refuses a configuration whose extracted netlist is not made yet, so
# Magic's extraction runs from a copy of the cell's configuration without that key.
extracted: layout
	$(MAKE) $(DRAWN:%=extracted-%)

$(DRAWN:%=extracted-%): extracted-%:
	mkdir -p build
	sed '/^extracted = /d' signoff/$*.toml > build/$*_extract.toml
	$(SIGNOFF) extract build/$*_extract.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/extracted/$*_merged.spice \
		$(if $(filter gmcell,$*),--probe build/extracted/gmcell_probe.spice)

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py gmcell gmcell
	$(PYTHON_EXE) layout/layout_png.py capbank capbank_c1 capbank_cl capbank_c3
	$(PYTHON_EXE) layout/layout_png.py bias bias
	$(PYTHON_EXE) layout/layout_png.py andgate andgate
	$(PYTHON_EXE) layout/layout_png.py levelshift levelup leveldown
	$(PYTHON_EXE) layout/layout_png.py buffer buffer

# OWN RULE CHECKS
rules:
	@status=0; for cell in $(DRAWN); do \
	  counts=$$($(PYTHON) layout/rules.py build/gds/$$cell.gds) || { echo "rules: $$cell failed"; status=1; continue; }; \
	  echo "$$counts" | sed "s/^/$$cell /"; \
	  echo "$$counts" | awk '$$2 != "=" || $$3 != 0 { bad = 1 } END { exit (NR == 0 || bad) }' || status=1; \
	done; exit $$status

# LOCKED LIMITS
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# CROSSINGS
# Every block's short bench once at each crossing of the specification's
# ranges, outside CI. The shifters' rows at the highest VDD with the lowest
# VDDD run at every crossing too. Each printout is kept in build/crossings, and
# doc/crossings.md records them.
CROSSINGS_CONFIG ?= benches/crossings.toml
CROSSINGS ?= ss_cold_high ff_hot_low ff_cold_highres ff_hot_highres ss_cold_lowres tt_hot_low
BLOCKS ?= gmcell bias capbank buffer levelshift

.PHONY: crossings
crossings:
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(BLOCKS); do \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
	    cat build/crossings/$$bench.$$corner.txt; \
	  done; \
	done; exit $$status

# MISMATCH RECORD
# The datasheet's mismatch figures, outside CI: the trimmed gain spread at
# ss_hot and ff_cold, and the output offset and THD at tt. Each run is a bench,
# a corner and the rows of the record that it makes. One signoff command runs at
# a time on MISMATCH_CORES cores, and each keeps its run folder, printout and CPU
# time in MISMATCH_DIR. doc/mismatch.md records them.
# --corner moves every row of the bench to that corner, so rows outside the
# record can miss there (fc_trim_boundary_code at ff_cold). Only the record's
# own rows set the exit status, and signoff's status is printed as a note.
MISMATCH_CONFIG ?= benches/mismatch.toml
MISMATCH_DIR ?= build/mismatch
MISMATCH_CORES ?= 2
MISMATCH_RUNS ?= offset:tt:offset,offset_mismatch,offset_sigma,offset_input_sigma \
	ac_trim:ss_hot:gain_sigma_1mhz_ss_hot \
	ac_trim:ff_cold:gain_sigma_1mhz_ff_cold \
	thd:tt:thd_mismatch

.PHONY: mismatch
mismatch:
	@test -f build/extracted/gmcell_merged.spice || { echo "build/extracted/gmcell_merged.spice is missing: run make extracted"; exit 1; }
	@mkdir -p $(MISMATCH_DIR); status=0; \
	for run in $(MISMATCH_RUNS); do \
	  bench=$$(echo $$run | cut -d: -f1); corner=$$(echo $$run | cut -d: -f2); \
	  rows=$$(echo $$run | cut -d: -f3 | tr , ' '); name=$(MISMATCH_DIR)/$$bench.$$corner; \
	  command="$(SIGNOFF) sim $(MISMATCH_CONFIG) $$bench --corner $$corner -j $(MISMATCH_CORES) --out $$name"; \
	  { date -u +%FT%TZ; git rev-parse --short HEAD; echo "$$command"; } | tee $$name.txt; \
	  /usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" -o $$name.time $$command >> $$name.txt 2>&1; \
	  code=$$?; cat $$name.txt $$name.time; \
	  test $$code -eq 0 || echo "note: signoff exited with $$code on $$bench at $$corner"; \
	  for row in $$rows; do \
	    grep -Eq "^row $$row, (met|measured) " $$name.txt || { echo "mismatch: row $$row missed or not run at $$corner"; status=1; }; \
	  done; \
	done; exit $$status

# DATASHEET PLOTS
# Made from a sign-off run's folders: run `make signoff` first, or name another
# run's spec folder in PLOTS_RUNS and that run in PLOTS_LABEL. THD against
# amplitude is too long for CI, so thd-model drives the model with each
# corner's parameter file from the model bench and records doc/thd_model.md.
PLOTS_RUNS ?= build/signoff/alrif/spec
PLOTS_LABEL ?=

.PHONY: plots thd-model
plots:
	$(PYTHON) doc/plots.py $(PLOTS_RUNS) doc/plots --run "$(PLOTS_LABEL)"

thd-model:
	$(PYTHON) doc/thd_model.py $(PLOTS_RUNS) --run "$(PLOTS_LABEL)"

