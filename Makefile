PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/readpath.toml

.PHONY: all render layout signoff test clean

all: signoff

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

render: $(VENV)/ready
	$(PY) -m akaread render

layout: render
	$(PY) -m akaread layout

signoff: layout
	signoff run $(CONFIG)

test: $(VENV)/ready
	$(PY) -m pytest -q tests

clean:
	rm -rf build
