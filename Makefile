PYTHON ?= python3
SIZING := designs/gilbert/sizing.json
NETLIST := build/netlist/gilbert.spice
SCHEMATIC := build/schematic
XSCHEM := build/xschem
BENCHES := build/benches
GDS := build/gds/gilbert.gds
TIMED := tools/timed
# The package is run from this tree, so a copy of the project runs its own code.
GLAMIX := $(PYTHON) -m glamix.cli
TABLES := build/tables/manifest.json
# Cores this make may use, as its CPU affinity allows. nproc is not used, because it
# answers OMP_NUM_THREADS, which .ci/run sets to 1.
JOBS := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

.PHONY: all install tables plot table-excerpt size sizing reach proof proof-doc bench-time netlist schematic xschem views layout checks extracted pytest signoff test clean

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
# The layout is drawn again first, so its area per gate is that of the committed sizing.
reach: $(TABLES) layout
	$(GLAMIX) reach designs/gilbert/targets.toml --gds $(GDS) --sizing $(SIZING) --out build/reach/reach.md

# Committed copy of the sizing that glamix size writes; the netlist and layout are made from it.
sizing: size
	cp build/sizing/gilbert.json $(SIZING)

proof: $(TABLES)
	$(TIMED) proof $(GLAMIX) proof --doc build/proof/proof.md

# Committed copy of the proof's table.
proof-doc: $(TABLES)
	$(GLAMIX) proof --doc doc/proof.md

# BENCHMARK
# Wall time of one ft run and one mix run on the extracted netlist; not part of CI.
bench-time: extracted
	$(PYTHON) benches/gilbert/bench_time.py

# NETLIST
netlist: install schematic
	$(TIMED) netlist $(GLAMIX) netlist $(SIZING) --out $(NETLIST)
	$(GLAMIX) benches $(SIZING) --out $(BENCHES)

# Schematic, symbol and testbench for xschem, drawn from the same sizing.json.
schematic: install
	$(GLAMIX) schematic $(SIZING) --out $(SCHEMATIC)

# The committed schematics netlisted by xschem in batch mode. The cell's netlist is the LVS schematic.
xschem: install
	$(TIMED) xschem $(GLAMIX) xschem designs/gilbert/gilbert.sch --out $(XSCHEM)/gilbert.spice --svg $(XSCHEM)/gilbert.svg
	$(GLAMIX) xschem designs/gilbert/gilbert_tb.sch --bench --out $(XSCHEM)/gilbert_tb.spice --svg $(XSCHEM)/gilbert_tb.svg

# Committed copies of the generated views and bench decks; signoff's rebuilt check compares each with its rebuild.
views: netlist
	cp $(NETLIST) designs/gilbert/gilbert.spice
	cp $(SCHEMATIC)/gilbert.sch $(SCHEMATIC)/gilbert.sym $(SCHEMATIC)/gilbert_tb.sch designs/gilbert/
	cp $(BENCHES)/*.sp benches/gilbert/
	$(MAKE) xschem

# LAYOUT
layout: install
	$(TIMED) layout $(GLAMIX) layout $(SIZING) --out $(GDS)

# CHECKS
# Centroids, dummies, load order and guard rings, proved from the drawn GDS alone, then LU.b and the
# wide-metal spaces as margins; the kit's deck in signoff stays the sign-off.
checks: layout
	$(TIMED) matching $(GLAMIX) check matching $(GDS) --report build/checks/matching.txt
	$(TIMED) margins $(GLAMIX) check margins $(GDS) --cell gilbert --report build/checks/margins.txt

# The layout extracted as signoff extracts it, for the tests that hold two benches against each other.
extracted: layout xschem
	$(TIMED) extract signoff extract signoff/gilbert.toml gilbert

# One pytest worker per core. Each test file stays on one worker, so a module's fixtures run once.
pytest: install $(TABLES) extracted
	$(TIMED) pytest $(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

# size comes first, because signoff holds the committed sizing.json equal to the one it writes.
signoff: size netlist layout xschem
	$(TIMED) signoff bash -c 'set -o pipefail; signoff run signoff/gilbert.toml | tee build/signoff.txt && tail -n 1 build/signoff.txt | grep -Eq "^SIGNOFF (PASS|OPEN)( |$$)"'

test: tables size netlist layout checks pytest proof signoff

clean:
	rm -rf build
