PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/readpath.toml
TABLES := build/tables/pelgrom.json

.PHONY: all tables render layout signoff test clean

all: signoff

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(TABLES): $(VENV)/ready akaread/tables.py $(wildcard templates/sweeps/*.j2)
	$(PY) -m akaread tables

tables: $(TABLES)

render: $(VENV)/ready $(TABLES)
	$(PY) -m akaread render

layout: render
	$(PY) -m akaread layout

signoff: layout
	signoff run $(CONFIG)
	$(PY) -m akaread coupling

test: $(VENV)/ready $(TABLES)
	$(PY) -m pytest -q tests

clean:
	rm -rf build
