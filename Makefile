PYTHON ?= .venv/bin/python
BIRSA = $(PYTHON) -m birsa.cli
DESIGN = design/sa_cross.toml
CELLS = sa_cross_pair sa_cross_load

NETLISTS = $(CELLS:%=cells/%.spice) cells/sa_cross.spice
LAYOUTS = $(CELLS:%=build/gds/%.gds)
SOURCES = $(wildcard birsa/*.py birsa/layout/*.py)

.PHONY: all views netlists layout test extract study clean

all: views

views: netlists layout

netlists: $(NETLISTS)

layout: $(LAYOUTS)

cells/%.spice: $(DESIGN) $(SOURCES)
	$(BIRSA) netlist $* --design $(DESIGN)

build/gds/%.gds: $(DESIGN) $(SOURCES)
	$(BIRSA) layout $* --design $(DESIGN)

# UNIT TESTS, SIGN-OFF AND EXTRACTED NETLISTS
test: views
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	signoff run signoff/sa_cross.toml || status=1; \
	$(MAKE) --no-print-directory extract || status=1; \
	exit $$status

extract: layout
	signoff extract signoff/sa_cross.toml $(CELLS)

# The table names the commit, so the run must be of the committed tree
study:
	$(BIRSA) study --config signoff/sa_cross.toml --values build/signoff/sa_cross/spec/values.csv \
	  --source "signoff run signoff/sa_cross.toml at commit $$(git rev-parse --short HEAD)" \
	  --out build/study/sa_cross-schematic-table.md

clean:
	rm -rf build
