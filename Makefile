VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
BIRSA = $(PYTHON) -m birsa.cli
DESIGN = design/sa_cross.toml
SIZING = --bitline-cap 0.3p --precharge 0.5 --yield-sigma 3 --read-current 50u
WORKERS =
RUNS_AT_ONCE = $(if $(WORKERS),--workers $(WORKERS))
SIZED = build/design/mismatch.toml build/design/sa_cross.toml build/design/sa_mirror.toml
CHOSEN = design/sa_cross.chosen.toml
CELLS = sa_cross sa_cross_pair sa_cross_load

# The current-mirror amplifier, whose pair cells alone are drawn so far
MIRROR = design/sa_mirror.toml
MIRROR_CHOSEN = design/sa_mirror.chosen.toml
MIRROR_CELLS = sa_mirror sa_mirror_pair sa_mirror_load
MIRROR_DRAWN = sa_mirror_pair sa_mirror_load
MIRROR_BENCHES = $(patsubst benches/%,build/benches/sa_mirror/%,$(wildcard benches/*.sp))

NETLISTS = $(CELLS:%=cells/%.spice) $(MIRROR_CELLS:%=cells/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds) $(MIRROR_DRAWN:%=build/gds/%.gds)
SOURCES = $(wildcard birsa/*.py birsa/layout/*.py birsa/sizing/*.py)
VARIANTS = sa_cross late_enable nor_output short_enable bitline_input

.PHONY: all views netlists layout benches sizing search search-mirror pair-starts design wiring variants test check-layout \
  extract study \
  mirror-study layout-study clean

all: sizing views benches

# VIRTUAL ENVIRONMENT, NEW WHEN MISSING OR OLDER THAN pyproject.toml
$(INSTALLED): pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e .
	touch $@

# SIZING, INTO build/design/ FOR SIGNOFF TO COMPARE WITH design/
sizing: $(SIZED)

build/design/mismatch.toml: birsa/mismatch.py birsa/spice.py signoff/sa_cross.toml signoff/sa_cross.limits.toml | $(INSTALLED)
	$(BIRSA) mismatch --out $@

# The build measures the sizes that the last search chose again: it sizes
# no role, so it takes minutes and CI can run it on every commit
build/design/sa_cross.toml: build/design/mismatch.toml $(CHOSEN) design/sa_cross.wiring.toml \
  $(wildcard benches/*.sp) signoff/sa_cross.toml signoff/pending $(SOURCES) | $(INSTALLED)
	$(BIRSA) size sa_cross $(SIZING) --start $(CHOSEN) --mismatch build/design/mismatch.toml --out $@ \
	  --pending signoff/pending

# The search, outside CI: every role that design/sa_cross.start.toml lists
# in sized, on the committed wiring file. It evaluates some 490 designs of
# 21 runs each, 20 to 24 minutes on 8 cores (sa_cross sizing report, Joint
# pair step). Its record and its choice, a start file that sizes no role,
# go to build/design/; a choice is taken into $(CHOSEN) with any size that
# differs from it named in that file's header (sa_cross layout study,
# Closing the loop).
search: build/design/mismatch.toml | $(INSTALLED)
	$(BIRSA) size sa_cross $(SIZING) --start design/sa_cross.start.toml \
	  --mismatch build/design/mismatch.toml --out build/design/sa_cross.search.toml \
	  --chosen build/design/sa_cross.chosen.toml --pending signoff/pending $(RUNS_AT_ONCE)

# The same two steps for sa_mirror, on the estimate of its wiring: the
# search, outside CI, takes 19 minutes with two runs at once (sa_mirror
# sizing report, Searches), and the build measures $(MIRROR_CHOSEN) again
build/design/sa_mirror.toml: build/design/mismatch.toml $(MIRROR_CHOSEN) design/sa_mirror.wiring.toml \
  $(wildcard benches/*.sp) signoff/sa_mirror.toml signoff/pending $(SOURCES) | $(INSTALLED)
	$(BIRSA) size sa_mirror $(SIZING) --start $(MIRROR_CHOSEN) --mismatch build/design/mismatch.toml --out $@ \
	  --pending signoff/pending

search-mirror: build/design/mismatch.toml | $(INSTALLED)
	$(BIRSA) size sa_mirror $(SIZING) --mismatch build/design/mismatch.toml \
	  --out build/design/sa_mirror.search.toml --chosen build/design/sa_mirror.chosen.toml --pending signoff/pending \
	  $(RUNS_AT_ONCE)

# The joint pair step from starts whose pairs already hold the target, outside
# CI: the chosen sizes of each amplifier with only the pairs to size, which
# must end with no more energy and no row lost that the start met
pair-starts: build/design/mismatch.toml | $(INSTALLED)
	for cell in sa_cross sa_mirror; do \
	  $(BIRSA) size $$cell $(SIZING) --start tests/cases/start_$${cell}_pairs.toml \
	    --mismatch build/design/mismatch.toml --out build/design/$$cell.pairs.toml --pending signoff/pending \
	    $(RUNS_AT_ONCE) || exit 1; \
	done

# Takes the build's measurement of both chosen files into the committed design files
design: $(SIZED)
	cp build/design/mismatch.toml design/mismatch.toml
	cp build/design/sa_cross.toml design/sa_cross.toml
	cp build/design/sa_mirror.toml design/sa_mirror.toml

# Wiring of the drawn cell, from signoff's extraction of the present layout.
# Outside CI: run after a change of the layout, then size and commit both.
wiring: layout | $(INSTALLED)
	signoff extract signoff/sa_cross.toml sa_cross
	$(BIRSA) wiring sa_cross

# Variant study of the sizing report, outside CI: each variant of the enable
# and output path sized in every role on an estimate of its own wiring
variants: build/design/mismatch.toml | $(INSTALLED)
	for variant in $(VARIANTS); do \
	  $(BIRSA) wiring sa_cross --estimate --circuit $$variant --out design/variants/$$variant.wiring.toml || exit 1; \
	  $(BIRSA) size sa_cross $(SIZING) --circuit $$variant --start design/variants/$$variant.start.toml \
	    --wiring design/variants/$$variant.wiring.toml --mismatch build/design/mismatch.toml \
	    --out design/variants/$$variant.toml --pending signoff/pending || exit 1; \
	done
	$(BIRSA) variants $(VARIANTS:%=design/variants/%.toml) --out build/study/sa_cross-variants.md

views: netlists layout

netlists: $(NETLISTS)

layout: $(LAYOUTS)

cells/%.spice: $(DESIGN) $(SOURCES) | $(INSTALLED)
	$(BIRSA) netlist $* --design $(DESIGN)

build/gds/%.gds: $(DESIGN) $(SOURCES) | $(INSTALLED)
	$(BIRSA) layout $* --design $(DESIGN)

$(MIRROR_CELLS:%=cells/%.spice): cells/%.spice: $(MIRROR) $(SOURCES) | $(INSTALLED)
	$(BIRSA) netlist $* --design $(MIRROR)

$(MIRROR_DRAWN:%=build/gds/%.gds): build/gds/%.gds: $(MIRROR) $(SOURCES) | $(INSTALLED)
	$(BIRSA) layout $* --design $(MIRROR)

# signoff's decks of sa_mirror: the benches of sa_cross with the cell's name
# in the title and instance lines
benches: $(MIRROR_BENCHES)

build/benches/sa_mirror/%.sp: benches/%.sp
	mkdir -p $(@D)
	sed -e '1s/^\* sa_cross /* sa_mirror /' -e 's/^\(Xdut BL BLB SAE DOUT VDD VSS\) sa_cross$$/\1 sa_mirror/' $< > $@
	grep -q '^Xdut BL BLB SAE DOUT VDD VSS sa_mirror$$' $@

# UNIT TESTS, OWN CHECKS OF THE BUILT VIEWS, SIGN-OFF, THE CHECKS OF ITS REPORT AND EXTRACTED NETLISTS
test: all | $(INSTALLED)
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(BIRSA) check mismatch || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(BIRSA) energy sa_cross --corner ff_125C_3v63 --tedge 500p || status=1; \
	signoff run signoff/sa_cross.toml || status=1; \
	signoff run signoff/sa_mirror.toml || status=1; \
	$(BIRSA) check offset sa_cross || status=1; \
	$(BIRSA) check offset sa_mirror || status=1; \
	$(MAKE) --no-print-directory extract || status=1; \
	$(BIRSA) check wiring sa_cross || status=1; \
	exit $$status

# Guard ring, dummies and common centroid of the latch cells, read from the GDS
check-layout: layout | $(INSTALLED)
	$(BIRSA) check layout sa_cross

extract: layout
	signoff extract signoff/sa_cross.toml $(CELLS)

# The table names the commit, so the run must be of the committed tree
study: | $(INSTALLED)
	$(BIRSA) study --config signoff/sa_cross.toml --values build/signoff/sa_cross/spec/values.csv \
	  --source "signoff run signoff/sa_cross.toml at commit $$(git rev-parse --short HEAD)" \
	  --out build/study/sa_cross-schematic-table.md

mirror-study: | $(INSTALLED)
	$(BIRSA) study --config signoff/sa_mirror.toml --values build/signoff/sa_mirror/spec/values.csv \
	  --source "signoff run signoff/sa_mirror.toml at commit $$(git rev-parse --short HEAD)" \
	  --out build/study/sa_mirror-schematic-table.md

# Layout study, outside CI: SCHEMATIC and EXTRACTED are the spec/ folders of
# a signoff run on the schematic and one on the extracted netlist, and
# SCHEMATIC_RUN and EXTRACTED_RUN name those runs in the table's header
layout-study: build/gds/sa_cross.gds | $(INSTALLED)
	test -n "$(SCHEMATIC)" && test -n "$(EXTRACTED)" && test -n "$(SCHEMATIC_RUN)" && test -n "$(EXTRACTED_RUN)"
	$(BIRSA) plot-layout sa_cross --out doc/sa_cross-layout.png
	$(BIRSA) study --config signoff/sa_cross.toml --values $(SCHEMATIC)/values.csv --source "$(SCHEMATIC_RUN)" \
	  --compare $(EXTRACTED)/values.csv --compare-source "$(EXTRACTED_RUN)" --compare-runs $(EXTRACTED) \
	  --out build/study/sa_cross-layout-table.md

clean:
	rm -rf build
