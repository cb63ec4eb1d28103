SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := dff_tgms_x1
CONFIGURATIONS := central

all: cells

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/ready
	time $(PY) -m ogee.build --publish $(CELLS)

test: cells
	time $(PY) -m pytest -q tests

# Configurations run in order, and the first that fails stops the run, so no
# second cell is judged before the central ones pass. The pending list is
# printed either way.
signoff: cells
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

.PHONY: all cells test signoff check clean
