# sevit

sevit sizes, draws and signs off a read-decoupled 8T SRAM on SKY130 at 1.2 V. The bitcell is a 6T latch with a two-transistor read stack on a row virtual ground, read by a trimmed single-ended sense amplifier. The cells are drawn in schematic with xschem, laid out with KLayout's Python API from our own primitives, and simulated with ngspice on the kit's combined models.

## Getting started

On a fresh machine with the tools below, these two commands do every set-up step. The first builds the netlists and layouts and runs the whole sign-off, the second runs the tests.

```
.ci/install && make signoff-extracted
.ci/install && make test
```

To type `sevit` as a command, put the tree's bin/ folder on PATH, for example with `export PATH="$PWD/bin:$PATH"` in the project folder. The launcher runs the package of the sevit tree that holds the current folder, from any folder inside it, and refuses to run outside one.

`.ci/install` installs the Debian packages it needs and a Python venv outside the tree (`/tmp/sevit-venv`, or `$SEVIT_VENV`). The package itself is never installed into it, and the Makefile runs `python -m sevit` from the tree it is in. `.ci/run` is what CI runs: the install, `make all`, `make fit`, `make test`, a whole `signoff run signoff/sram8t.toml`, then the pending list.

`make test` first makes the fit tables and the extraction of cell8t and the footer under build/extracted, which the tests read and never write. pytest then runs with pytest-xdist, one worker for each core that the process may use. All the ngspice runs of a test session, those of subprocesses included, share one pool of as many tokens as there are such cores, so that no more runs go at once than there are cores. A module whose fixture simulates for several tests is kept in one worker, and a check fails the session when such a fixture runs in a second worker. Each pool of ngspice runs in sevit takes its size from the same count, or from `--jobs`. doc/budget.md gives the times of CI.

`python tests/plant_bugs.py` plants each deliberate bug of tests/cases/planted in a copy of the tree, one at a time, runs the tests of the changed module there, and prints the bugs that no test catches. It runs outside CI, after `make all fit extracted`.

## Tools

| tool | used for |
|---|---|
| xschem | schematics and netlists (batch mode) |
| KLayout and its Python module | layouts of the cell, the row footer and two 2x2 mirrored arrays |
| ngspice | benches, run in HSPICE compatibility mode as `signoff` runs them |
| Magic, Netgen | DRC, extraction and LVS, run by `signoff` |
| `signoff` | the project's sign-off |

The kit is `sky130A` under `$PDK_ROOT` (default `/opt/pdk`).

## Sign-off

`signoff` is a tool this project needs and does not contain. `signoff run signoff/sram8t.toml` runs DRC, LVS, extraction, the benches of that file at every corner and mismatch sample, and the planted faults. The read and N-curve benches carry no row of the specification and are not in it. The 2x2 arrays, one of them with a footer at the end of each row, are listed as cells of their own, so that DRC and LVS see the junctions between mirrored cells and between a cell and its footer. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

| command | does |
|---|---|
| `sevit fit --corners tt,ss,ff,sf,fs --vdd 1.2` | sweeps every size of spec/sizes.toml at each corner into build/fit/, one table per corner (`make fit-menu`) |
| `sevit fit ... --used-by spec/cell8t.toml --also tests/cases/fit_sizes.toml` | sweeps only the sizes that the sizing spec and the tests read (`make fit`, which `make test` needs) |
| `sevit bench read ncurve` | runs cell benches (hold, read, ncurve, write, retention, disturb) on the schematic netlists at every corner of the limits file (`--corners tt,sf` for some) and prints their figures; run folders under build/bench/ |
| `sevit size cell` | chooses the sizes of cell8t and of the row footer from the menus by the cell and row equations under the rows of spec/cell8t.toml, confirms them with the benches, read disturb and the all-0 read on the extracted row of each round (run folders under build/size/), writes them into xschem/cell8t.sch, xschem/footer.sch and the pullup_4x fault patch, then runs `make all` |
| `sevit size cell --predict-only` | prints the choice of the equations with every row's margin, and every figure of the equations at the chosen sizes, and writes nothing |
| `sevit layout cell` | writes build/gds/cell8t.gds from build/netlist/cell8t.spice |
| `sevit layout array` | writes build/gds/cell8t_2x2.gds, four cells mirrored about their shared edges |
| `sevit netlist cell8t_2x2` | writes build/netlist/cell8t_2x2.spice, the schematic of that array |
| `sevit layout footer` | writes build/gds/footer.gds from build/netlist/footer.spice, at the row height of the drawn cell |
| `sevit layout cell8t_2x2_footer` | writes build/gds/cell8t_2x2_footer.gds, the 2x2 array with a footer at the end of each row; `sevit netlist cell8t_2x2_footer` writes its schematic |
| `sevit signoff` | `signoff run signoff/sram8t.toml --only drc,lvs`, output and exit code passed through |
| `sevit signoff --extracted` | the whole run |

Inside the tree, `python -m sevit` stands for `sevit`. doc/fit.md describes the tables and the cell and row equations on them (doc/row_waveforms.py and doc/row_predictions.py compare the row with the bench, and doc/wiring_fit.py fits the wiring that the sizer gives each candidate), doc/sizing.md the sizing call and its last run, doc/cell8t.md the cell and its bench figures, and doc/footer.md the row footer and the read-disturb figures.

## Layout of the tree

| folder | contains |
|---|---|
| xschem/ | schematics and symbols |
| bin/ | the `sevit` launcher |
| sevit/ | the package, with sevit/layout/ for the cell generators |
| spec/ | the size menu of the fit, and the sizing spec of the cell (guard bands, device menus, search) |
| benches/ | ngspice benches |
| signoff/ | configuration, the specification's limits (a copy) and the pending list |
| doc/ | datasheet, device tables, design review table, CI budget |
| tests/ | pytest, with cases/ and faults/, and the planted-bug check plant_bugs.py |
