PYTHON ?= python3
SIZING := designs/gilbert/sizing.json
NETLIST := build/netlist/gilbert.spice
GDS := build/gds/gilbert.gds
TIMED := tools/timed
# The package is run from this tree, so a copy of the project runs its own code.
GLAMIX := $(PYTHON) -m glamix.cli
TABLES := build/tables/manifest.json

.PHONY: all install tables plot table-excerpt size sizing reach proof proof-doc bench-time netlist views layout pytest signoff test firstcut clean

all: install netlist layout signoff

install: build/.installed

build/.installed: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet -e '.[test,plot]'
	touch $@

# TABLES
tables: install
	$(TIMED) tables $(GLAMIX) characterise --out build/tables

$(TABLES): glamix/characterise.py glamix/templates/sweep.sp.j2 | build/.installed
	$(TIMED) tables $(GLAMIX) characterise --out build/tables

# Committed charts and unit-test excerpt, made from a full table build.
plot: $(TABLES)
	$(GLAMIX) plot --tables build/tables --out doc/figures

table-excerpt: $(TABLES)
	$(PYTHON) tests/cases/make_table_excerpt.py

# SIZING AND PROOF
# glamix size writes build/sizing/gilbert.json, checks its design targets and runs its Monte Carlo.
size: $(TABLES)
	$(TIMED) size $(GLAMIX) size designs/gilbert/targets.toml --out build/sizing/gilbert.json

# Not part of CI: the reach of the dc error over quad fingers and load width (doc/gilbert.md, "Reach").
reach: $(TABLES)
	$(GLAMIX) reach designs/gilbert/targets.toml --out build/reach/reach.md

# Committed copy of the sizing that glamix size writes; the netlist and layout are made from it.
sizing: size
	cp build/sizing/gilbert.json $(SIZING)

proof: $(TABLES)
	$(TIMED) proof $(GLAMIX) proof --doc build/proof/proof.md

# Committed copy of the proof's table.
proof-doc: $(TABLES)
	$(GLAMIX) proof --doc doc/proof.md

# BENCHMARK
# Wall time of one mix run on the extracted netlist of the last signoff run; not part of CI.
bench-time: install
	$(PYTHON) benches/gilbert/bench_time.py

# NETLIST
netlist: install
	$(TIMED) netlist $(GLAMIX) netlist $(SIZING) --out $(NETLIST)

# Committed copy of the generated netlist; signoff's rebuilt check compares the two.
views: netlist
	cp $(NETLIST) designs/gilbert/gilbert.spice

# LAYOUT
layout: install
	$(TIMED) layout $(GLAMIX) layout $(SIZING) --out $(GDS)

pytest: install $(TABLES)
	$(TIMED) pytest $(PYTHON) -m pytest -q

signoff: netlist layout
	$(TIMED) signoff bash -c 'set -o pipefail; signoff run signoff/gilbert.toml | tee build/signoff.txt && tail -n 1 build/signoff.txt | grep -Eq "^SIGNOFF (PASS|OPEN)( |$$)"'

test: tables size netlist layout pytest proof signoff

# Not part of CI: the first cut is committed as sizing.json.
firstcut: install
	$(PYTHON) designs/gilbert/firstcut.py --jobs 4

clean:
	rm -rf build
