# Glamix

Glamix sizes analog blocks on IHP SG13G2 from ngspice operating points, gm/ID tables and design equations. Its first block is a four-quadrant CMOS Gilbert-cell multiplier at 1.2 V, which the project sizes, netlists and draws itself, and which `signoff` judges from layout to extracted benches.

## Set-up

On a fresh machine, from the project root:

```
make          # netlist, layout and signoff run of the multiplier, installing what it needs
make tables   # gm/ID tables of sg13_lv_nmos and sg13_lv_pmos under build/tables
make size     # build/sizing/gilbert.json from designs/gilbert/targets.toml, with its design targets and Monte Carlo
make sizing   # the same, copied to designs/gilbert/sizing.json, the cell that is netlisted, drawn and signed off
make views    # netlist, xschem schematic, symbol and testbench from sizing.json, copied to designs/gilbert
make proof    # ten sizings of Glamix's own choice against ngspice operating points
make checks   # layout checks of build/gds/gilbert.gds: matching and rings, then LU.b and wide-metal spaces as margins
make test     # tables, sizing, netlist, layout and its checks, then pytest, the proof and the whole signoff run
```

`make xschem` netlists the committed schematic and testbench with xschem in batch mode and exports both as SVG under build/xschem. The cell's netlist from xschem is the schematic that LVS compares with the layout. `make reach` scans quad size and load width for the least dc error that a sizing reaches (doc/gilbert.md). `python3 -m glamix.cli op` prints the ngspice operating point of every device of sizing.json at a corner of the limits file (`--corner`) and in the balanced or an exclusive-OR state (`--state`). `make extracted` writes build/extracted/gilbert.spice with `signoff extract`, which the tests that hold the ft bench against the mix bench read, and `make bench-time` prints the run time of one ft run and one mix run on it. `make plot` redraws the charts of doc/tables.md from a table build, `make table-excerpt` rewrites the small table excerpt that the unit tests read, and `make proof-doc` rewrites doc/proof.md.

CI extracts the cell with capacitance only. `signoff run signoff/gilbert.toml -D parasitics=rc` runs every check on the netlist extracted with wire resistance as well, which takes several times longer, and `python3 -m glamix.cli paths` prints the extracted resistance of the cell's matched supply, ground and source paths from such a netlist.

`make pytest` runs one pytest worker per core that the process may use (its CPU affinity), and keeps each test file on one worker, so a module's fixtures run once. `glamix size`, `glamix proof` and `signoff run` also run as many ngspice processes as there are such cores, each with one thread.

`.ci/run` does what CI does: it installs the Python package with its test extra, runs `make test`, prints the time of each step and prints `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches on the extracted netlist |
| ngspice 45 | operating points and benches, always with `PDK=ihp-sg13g2` and one thread per run, set by `set num_threads=1` in every copied .spiceinit and in the [spice] init of signoff/gilbert.toml, because ngspice 45 ignores OMP_NUM_THREADS |
| xschem 3.4 | the schematic, symbol and testbench that Glamix writes, netlisted in batch mode with the kit's xschemrc and symbols |
| KLayout | the layout generator, run as `klayout -zz -r` with the kit's SG13_dev PCells |
| Python 3.11 | the `glamix` package; spicelib, numpy, scipy, pandas, jinja2 and klayout come from PyPI, matplotlib for the charts (extra `plot`), and pytest with pytest-xdist for the tests (extra `test`) |

The kit is `ihp-sg13g2` under `$PDK_ROOT`. The machine's default PDK is sky130A, so every run sets `PDK=ihp-sg13g2`.

## Sign-off

`signoff run signoff/gilbert.toml` ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which names each row that is not met or not built yet and why. `make test` fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

The specification is `signoff/gilbert.limits.toml` with `spec/proof.toml`, copied unchanged from the project's lock. `signoff/gilbert.toml` adds the cell, its layout and schematic, the benches and the project's own rows. Its rebuilt check holds the committed sizing.json, views and bench decks equal to the ones that `make test` builds again, so a sizing that `glamix size` no longer writes fails CI.

## Layout of the repository

| path | contents |
|---|---|
| glamix/ | the package: kit and ngspice runs, characterisation and gm/ID tables, charts, design equations, the offset budget, the schematic Monte Carlo, the sizing proof, netlist, bench and schematic writers, the bench measures, the netlist comparison, the extracted path resistances, command line |
| glamix/sizing/ | sizing of the Gilbert cell from targets, tables and the limits' corners, its design targets, its trim DAC and the reach scan |
| glamix/layout/ | the KLayout generator of build/gds/gilbert.gds |
| glamix/checks/ | the layout checks that read the GDS: matching and rings, LU.b and wide-metal margins |
| designs/gilbert/ | the design targets of Glamix, the sizing.json that `glamix size` writes from them, the generated netlist, the generated xschem schematic, symbol and testbench |
| benches/gilbert/ | ngspice benches that signoff runs (supply, dc, mix, ft, ifbw, pd, noise), generated by `glamix benches` from sizing.json and glamix/templates/benches, their post scripts, and the studies of run time, convergence and trim codes |
| signoff/ | signoff configuration, locked limits, pending list, crossing corners |
| doc/ | design note, notes on the tables, equations and sizing, the generated proof table, and the project's design review table |
| tests/ | pytest cases; inputs written here live in tests/cases, with the table excerpt and its generator, and planted faults in tests/faults |
