PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/readpath.toml
TABLES := build/tables/pelgrom.json
SIZING := build/sizing/csa_slice.json
BANDGAP := build/sizing/bandgap.json
REPORT := build/signoff/readpath/report.json

.PHONY: all tables size render layout check views signoff powerup test clean

all: signoff

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Every module and template that a step reads is a prerequisite, so a change to any of them rebuilds it.
FLOOR := $(addprefix akaread/,__init__.py kit.py ngspice.py render.py results.py sizes.py sim.py tables.py)
CORNERS := signoff/readpath.limits.toml specs/crossings.toml
SLICE := $(addprefix akaread/slice/,__init__.py spec.py mirrors.py clamp.py latch.py energy.py engine.py column.py \
		estimate.py benches.py)
# The slice's area rule reads the placement plan, which loads the layout package with it.
LAYOUT := $(wildcard akaread/layout/*.py akaread/checks/*.py)
REFERENCE := $(addprefix akaread/reference/,__init__.py engine.py netlist.py benches.py)

$(TABLES): $(VENV)/ready $(FLOOR) $(CORNERS) $(wildcard templates/sweeps/*.j2)
	$(PY) -m akaread tables

tables: $(TABLES)

$(SIZING): $(TABLES) $(FLOOR) $(CORNERS) $(SLICE) specs/readpath.toml specs/column.toml specs/layout/csa_slice.toml \
		$(LAYOUT) templates/sizing/cell_op.sp.j2 templates/sizing/clamp_op.sp.j2 templates/benches/latch_op.sp.j2
	$(PY) -m akaread size

$(BANDGAP): $(SIZING) $(FLOOR) $(REFERENCE) templates/cells/bandgap.spice.j2 templates/benches/tempco.sp.j2 \
		templates/benches/bandgap.j2 $(wildcard templates/sizing/bandgap_*.j2)
	$(PY) -m akaread size-bandgap

size: $(SIZING) $(BANDGAP)

render: $(VENV)/ready $(SIZING) $(BANDGAP)
	$(PY) -m akaread render

layout: render
	$(PY) -m akaread layout

# Our own layout checks (common-centroid groups, EXTBlock, LU.b, wide-line spacing) on every built layout.
check: layout
	$(PY) -m akaread check

# Hand-over views of the slice into build/views/: the behavioural model and xschem views, the LEF abstract,
# and Liberty characterised on the netlist that signoff extracts. views/ holds the committed copies, which
# the sign-off holds equal to these.
views: check
	$(PY) -m akaread views model
	$(PY) -m akaread views lef
	signoff extract $(CONFIG) csa_slice
	$(PY) -m akaread views liberty

signoff: views
	signoff run $(CONFIG)
	$(PY) -m akaread coupling

# The offset prediction test reads the Monte Carlo of the last sign-off run, so a stale or missing run is
# made again first.
$(REPORT): $(SIZING) $(BANDGAP) $(CONFIG) $(wildcard akaread/*.py akaread/slice/*.py akaread/reference/*.py akaread/checks/*.py akaread/layout/*.py akaread/views/*.py templates/*/*.j2 specs/*.toml specs/layout/*.toml)
	$(MAKE) signoff

test: $(VENV)/ready $(SIZING) $(BANDGAP) $(REPORT)
	$(PY) -m pytest -q tests

# Power-up of the reference block over 40 mismatch samples at ff_m40 and ss_m40, outside CI.
powerup: render
	$(PY) -m akaread powerup --corners ff_m40 ss_m40 --samples 40 --jobs 2

clean:
	rm -rf build
