SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := dff_tgms_x1 dff_tspc_x1 div2 prbs_xor mux2_ser
# kit cells that the benches measure beside the project's
KIT_CELLS := sg13g2_dfrbp_1 sg13g2_xor2_1
CONFIGURATIONS := central
LIBRARY := ogee_central
TYPICAL := typ_1p20V_27C

all: views

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/ready
	time $(PY) -m ogee.build --publish $(CELLS)

# the netlists that the characteriser and the benches simulate, as signoff extracts them
extract: cells
	signoff extract signoff/central.toml $(CELLS) $(KIT_CELLS)

# Liberty is built into build/lib and compared with the committed lib/ by
# signoff's rebuilt check; `make publish` copies it over after a change.
lib: extract
	time $(PY) -m ogee.characterise signoff/central.toml --library $(LIBRARY)

verilog: $(VENV)/ready
	$(PY) -m ogee.verilog lib/$(LIBRARY)_$(TYPICAL).lib $(CELLS:%=cells/%.v)

views: lib verilog

publish: lib
	cp build/lib/$(LIBRARY)_*.lib lib/
	$(MAKE) verilog

test: views
	time $(PY) -m pytest -q tests

# Configurations run in order, and the first that fails stops the run, so no
# second cell is judged before the central ones pass. The pending list is
# printed either way.
signoff: views
	@status=0; \
	for name in $(CONFIGURATIONS); do \
	  echo "signoff run signoff/$$name.toml"; \
	  time signoff run signoff/$$name.toml || { status=1; break; }; \
	done; \
	echo "signoff/pending:"; \
	grep -vE '^[[:space:]]*(#|$$)' signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build

.PHONY: all cells extract lib verilog views publish test signoff check clean
