# CI budget

CI must end within 60 minutes on a machine with two cores. The times below were measured with `taskset -c 0,1 .ci/run` on a clean clone of commit a3bf1df (the cell equations, issue 10), with an empty HOME and a venv that did not exist yet, on 2026-12-25, while the machine's other six cores were idle. The run ended with SIGNOFF OPEN in 1044 s. The times of each step are the differences between the clock times that .ci/run prints, and the signoff lines name their own.

| step | what runs | time |
|---|---|---|
| install | Debian package check, new venv with klayout, pytest, numpy, scipy and matplotlib | 17 s |
| build | xschem netlist of cell8t, netlist of the 2x2 array, both layouts | under 1 s |
| fit | `make fit`, six corners of 225 sizes, six ngspice processes on two cores | 427 s |
| test | pytest, 339 tests, with two more fits of tt side by side and the 56 bench runs that hold the cell equations against ngspice | 273 s |
| signoff: drc | KLayout deck and Magic on cell8t and the 2x2 array | 4 s |
| signoff: lvs and pex | Magic and Netgen on both cells, rc extraction | 2 s |
| signoff: spec | hold, write and retention at 6 corners, 40 hold samples at tt and 40 at sf, 40 write samples at fs_cold (138 runs) | 265 s |
| signoff: faults | pullup_4x (6 runs), pullup_4x_mc (40 runs), q_qb_short (lvs), poly_spacing (drc), each rebuilt with `make all` | 62 s |
| total | | 1044 s |

The fit is the largest step, and it varies from run to run: 383 s at 4d398d6 and 571 s at b8bca31. The test step grew from 141 s at 4d398d6 by the bench runs of tests/test_predictions_bench.py. The spec step grew from 230 s because the retention bench now takes a hundred gmin and source steps (commit ec7a3ae). From the times of the files in the run folders, the six retention runs took 36 s (fs) to 67 s (sf) of one core each, 279 s in all, against about 39 s each before. A hold or write run costs about 2.4 s. The two pull-up entries repeat 46 of the spec runs, and each of the four fault entries also copies the project and rebuilds it. How the 62 s of the faults split between these was not measured.

## Planned growth

The plan adds the footer, the amplifier and the tile. At the measured cost per cell run, the disturb bench at 6 corners adds 6 runs, and the offset bench at 40 samples with about 17 decisions each adds 40 longer runs. The tile runs are the unknown part, because their length depends on the extracted tile, and they will be timed when the tile lands. Each new row that a fault re-runs counts twice.
