SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := dff_tgms_x1 dff_tspc_x1 div2 prbs_xor mux2_ser
CONFIGURATIONS := central demonstrator
LIBRARY := ogee_central
TYPICAL := typ_1p20V_27C

all: views

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/ready
	time $(PY) -m ogee.build --publish $(CELLS)

# The netlists that the characteriser and the benches simulate, as signoff
# extracts them. The kit cells that the benches compare with come from
# signoff/kit_cells.toml, with no names given, so that the file is their one
# list and every one of them takes its wire resistance.
extract: cells
	signoff extract signoff/central.toml $(CELLS)
	signoff extract signoff/kit_cells.toml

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

# The structural Verilog of the demonstrator and of the central block, which
# ogee.netlist writes from their hand-written CDL and which is committed.
netlists: $(VENV)/ready
	$(PY) -m ogee.netlist demo/demonstrator.cdl --top demonstrator \
	  --cells dff_tgms_x1 div2 prbs_xor mux2_ser --out demo/demonstrator.v
	$(PY) -m ogee.netlist block/central/central.cdl demo/demonstrator.cdl --top central \
	  --cells $(CELLS) --out block/central/central.v

# The central routed block, placed and routed by the OpenROAD flow scripts on
# the kit's platform. The flow's own folder is only read.
BLOCK_WORK := build/block/central

block: cells
	rm -rf $(BLOCK_WORK)
	time $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/central/config.mk \
	  WORK_HOME=$(CURDIR)/$(BLOCK_WORK) OGEE_ROOT=$(CURDIR)

# the demonstrator's Icarus loopback and its timing at both CI corners
demo: netlists
	$(PY) -m ogee.icarus
	$(PY) -m ogee.timing --corner typ_1p20V_27C
	$(PY) -m ogee.timing --corner slow_1p08V_125C

test: views block
	time $(PY) -m pytest -q tests

# Configurations run in order, and the first that fails stops the run, so no
# second cell is judged before the central ones pass. The pending list is
# printed either way.
signoff: views block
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

.PHONY: all cells extract lib verilog views publish netlists block demo test signoff check clean
