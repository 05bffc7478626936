PYTHON ?= python3
VENV ?= .venv
EP = $(VENV)/bin/ep
CORNER ?= tt_025C_1v80

.PHONY: all test clean

all: $(VENV)/installed
	$(EP) all --corner $(CORNER)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# Unit tests need no build. The specification's own ep sim line runs first, and ep all then reuses
# its raw files for the flight cells. The figure tests read only what this build has just written,
# and signoff's verdict is kept so that the pending list is printed and checked either way.
test: $(VENV)/installed
	$(VENV)/bin/pytest -q --ignore=tests/figures
	$(EP) sim --cells cells/flight.txt --corner tt --temp -55,25,125
	$(EP) all
	$(VENV)/bin/pytest -q tests/figures
	status=0; signoff run signoff/hd.toml || status=$$?; \
	$(EP) pending --check || status=1; \
	exit $$status

clean:
	rm -rf build
