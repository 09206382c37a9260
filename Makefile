# bierail build

PYTHON ?= python3
KLAYOUT_PYTHON ?= /usr/bin/python3
VENV = build/venv
KLAYOUT_VENV = build/klayout-venv
VENV_PYTHON = $(VENV)/bin/python
BIERAIL = $(VENV_PYTHON) -m bierail.cli
CELLS = canrx_divider canrx_bias canrx_input_stage canrx_latch canrx_output
DRAWN = canrx_divider canrx_bias canrx_input_stage

RECORD = build/design/canrx.sizing.json
NETLISTS = $(CELLS:%=build/cells/%.spice)
LAYOUTS = $(DRAWN:%=build/gds/%.gds)
EXTRACTED = $(DRAWN:%=build/extracted/%.spice)

# pytest workers, one ngspice or KLayout run each
WORKERS ?= 2
PYTEST = $(VENV_PYTHON) -m pytest -v -n $(WORKERS) --dist loadgroup --durations=25 tests

.PHONY: all env tables size netlists layouts extract signoff-netlists rings centroids verify verify-extracted verify-receiver update test unit signoff pending bench-tables clean

all: env tables size netlists layouts

# Python environments for bierail and for KLayout's own Python
# KLayout embeds the system Python and activates no venv, so bierail.layout passes the second venv's
# site-packages to klayout in KLAYOUT_PYTHONPATH. That venv must come from the Python that KLayout embeds.
# The two are made apart, so that make -j2 builds the second while the tables run.
env: build/.venvs
build/.venvs: build/.venv build/.klayout-venv
	touch $@
build/.venv: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@
build/.klayout-venv: pyproject.toml
	rm -rf $(KLAYOUT_VENV)
	$(KLAYOUT_PYTHON) -m venv $(KLAYOUT_VENV)
	$(KLAYOUT_VENV)/bin/python -m pip install --quiet --no-cache-dir laygo2==0.6.9 matplotlib numpy pyyaml
	touch $@

# gm/ID tables, one ngspice process a corner, as many at a time as the usable cores unless JOBS is given
# The stamp also depends on every table file, so that a table rewritten or removed after the stamp (a corrupt one,
# say) builds the tables again. A missing file counts as changed through its empty rule.
JOBS ?=
TABLE_DEVICES = sg13_hv_nmos sg13_hv_pmos
TABLE_CORNERS = tt ss ff sf fs
TABLE_FILES = $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),build/gmid/$(device)_$(corner).npz))
tables: build/gmid/.done
$(TABLE_FILES):
build/gmid/.done: bierail/tables/build.py bierail/sim/ngspice.py bierail/sim/rawfile.py $(TABLE_FILES) | build/.venv
	$(BIERAIL) tables $(if $(JOBS),--jobs $(JOBS)) --out build/gmid
	touch $@

size: $(RECORD)
# The divider's ratio sets the tap window that the input stage is sized in, and the input stage's gate
# capacitance sets the divider's resistance level, so the divider is sized again last.
# The steps start from no record, so that the first divider takes the design's tap load as on a fresh
# clone. They write a record of their own beside the built one, which replaces it only once all pass, so a
# failed sizing leaves the earlier record in place.
$(RECORD): signoff/canrx.limits.toml design/canrx.toml bierail/*.py bierail/sim/*.py bierail/tables/*.py bierail/sizing/*.py \
		build/gmid/.done | build/.venvs
	rm -f $@.next
	$(BIERAIL) size divider --record $@.next
	$(BIERAIL) size input-stage --record $@.next
	$(BIERAIL) size divider --record $@.next
	$(BIERAIL) size latch --record $@.next
	$(BIERAIL) size output --record $@.next
	mv $@.next $@

netlists: $(NETLISTS)
build/cells/%.spice: templates/%.spice.j2 $(RECORD)
	$(BIERAIL) netlist $* --record $(RECORD) --out build/cells

layouts: $(LAYOUTS)
build/gds/%.gds: build/cells/%.spice bierail/layout/*.py
	$(BIERAIL) layout $* --netlists build/cells --out build/gds

# The built layouts extracted with R and C into build/extracted, for the unit tests and verify-extracted. make test
# takes instead the netlists that signoff run's own pex check wrote, as its report names them, so that one
# extraction serves sign-off and the tests.
extract: $(EXTRACTED)
$(EXTRACTED) &: $(LAYOUTS) $(DRAWN:%=cells/%.spice) signoff/canrx.toml
	signoff extract signoff/canrx.toml $(DRAWN)

signoff-netlists:
	$(BIERAIL) extracted $(DRAWN) --report build/signoff/canrx/report.json --out build/extracted

# guard rings on every built layout
rings: layouts
	@for gds in $(LAYOUTS); do $(BIERAIL) check guard-rings $$gds || exit 1; done

# matched groups read back from the built layout of every cell whose sizing module lists them
centroids: layouts
	$(BIERAIL) check centroids --folder build/gds

# the input stage's predictions against ngspice runs of its built netlists
verify: size netlists
	$(BIERAIL) verify --record $(RECORD) --cells build/cells

# the latch and output's predictions: the core current against its own run. The thresholds and hysteresis are held
# against the threshold bench with --values once that bench runs in sign-off.
verify-receiver: size netlists
	$(BIERAIL) verify --receiver --record $(RECORD) --cells build/cells --out build/verify_receiver

# the same on the netlists that sign-off extracts from the layouts
verify-extracted: size extract
	$(BIERAIL) verify --extracted --record $(RECORD) --out build/verify_extracted

# copy the built record and netlists over the committed ones
update: size netlists
	cp $(RECORD) design/canrx.sizing.json
	cp $(NETLISTS) cells/

# sign-off whole, then the unit tests and own checks on its extraction; each step is timed, and the pending list is
# printed either way
test: all
	@status=0; \
	step() { name=$$1; shift; start=$$(date +%s); echo "== $$name"; "$$@" || status=1; \
		echo "== $$name took $$(( $$(date +%s) - start )) s"; }; \
	step "signoff run" signoff run signoff/canrx.toml; \
	step "netlists from sign-off" $(MAKE) --no-print-directory signoff-netlists; \
	step "unit tests" $(PYTEST); \
	step "guard rings" $(MAKE) --no-print-directory rings; \
	step "centroids" $(MAKE) --no-print-directory centroids; \
	step "verify" $(MAKE) --no-print-directory verify; \
	step "verify on the extracted netlists" $(MAKE) --no-print-directory verify-extracted; \
	step "verify the latch and output" $(MAKE) --no-print-directory verify-receiver; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# unit tests alone, on the built tables, layouts and extracted netlists
unit: all extract
	$(PYTEST)

signoff:
	signoff run signoff/canrx.toml

pending:
	@cat signoff/pending

# batch gm/ID table build against one ngspice process a sweep, two workers
bench-tables: | build/.venvs
	$(VENV_PYTHON) -m bierail.tables.bench --corners tt ss ff sf fs --jobs 2

clean:
	rm -rf build
