PYTHON ?= python3
VENV ?= .venv
EP = $(VENV)/bin/ep
CORNER ?= tt_025C_1v80

# wall time of one step, printed on standard error
step = /usr/bin/time -f 'step $(1): %e s wall'

.PHONY: all test clean

all: $(VENV)/installed
	$(EP) all --corner $(CORNER)

$(VENV)/installed: pyproject.toml
	$(call step,venv) sh -c '$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --quiet --upgrade pip && $(VENV)/bin/pip install --quiet -e .'
	touch $@

# Unit tests need no build. The specification's own ep sim line runs first, and ep all then reuses
# its raw files for the flight cells. The figure tests read only what this build has just written,
# and signoff's verdict is kept so that the pending list is printed and checked either way. The sheet reads
# that sign-off run, so it is written last and compared with the committed copy byte for byte.
test: $(VENV)/installed
	$(call step,unit tests) $(VENV)/bin/pytest -q --ignore=tests/figures
	$(call step,ep sim) $(EP) sim --cells cells/flight.txt --corner tt --temp -55,25,125
	$(call step,ep all) $(EP) all
	$(call step,figure tests) $(VENV)/bin/pytest -q tests/figures
	status=0; $(call step,signoff run) signoff run signoff/hd.toml || status=$$?; \
	$(call step,ep pending) $(EP) pending --check || status=1; \
	$(call step,ep sheet) $(EP) sheet || status=1; \
	cmp build/sheet/datasheet.md doc/sheet/datasheet.md || { echo "build/sheet/datasheet.md differs from the committed doc/sheet/datasheet.md: run ep sheet --out doc/sheet and commit it"; status=1; }; \
	exit $$status

clean:
	rm -rf build
