# CI budget

CI must end within 60 minutes on a machine with two cores. The times below were measured with `taskset -c 0,1 .ci/run` on a clean clone of commit 6702cdc (the sized cell, issue 11), with an empty HOME and a venv that did not exist yet, on 2026-12-25. The run ended with SIGNOFF OPEN in 1728 s. The other six cores were not idle. They ran the retention samples of doc/cell8t_corners.py for most of the run and doc/fit_predictions.py near its end, so the times may stand higher than on an idle machine. The times of each step are the differences between the clock times that .ci/run prints, and the signoff lines name their own.

| step | what runs | time |
|---|---|---|
| install | Debian package check, new venv with klayout, pytest, numpy, scipy, matplotlib and optuna | 32 s |
| build | xschem netlist of cell8t, netlist of the 2x2 array, both layouts | under 1 s |
| fit | `make fit`, six corners of 225 sizes, six ngspice processes on two cores | 577 s |
| test | pytest, 391 tests, with two more fits of tt side by side, the 56 bench runs that hold the cell equations against ngspice, and four sizing searches | 613 s |
| signoff: drc | KLayout deck and Magic on cell8t and the 2x2 array | 4 s |
| signoff: lvs and pex | Magic and Netgen on both cells, rc extraction | 3 s |
| signoff: spec | hold, write and retention at 6 corners, 40 hold samples at tt and 40 at sf, 40 write samples at fs_cold (138 runs) | 392 s |
| signoff: faults | pullup_4x (6 runs), pullup_4x_mc (40 runs), q_qb_short (lvs), poly_spacing (drc), each rebuilt with `make all` | 113 s |
| total | | 1728 s |

The run at a3bf1df, on the starting sizes and an idle machine, took 1044 s. Three steps grew. The test step grew by 340 s. The sizing tests of tests/test_size.py took 204 s of it on two cores at 6702cdc, and most of that was one test that ran two searches from a spec whose starting cell is infeasible, so every trial was predicted. Commit 436649e cut that test to 40 trials a search and makes the search drop a candidate at the first write corner that it misses, and the whole file then took 52 s on one core of the 8-core machine. The spec step grew by 127 s. From the times of the files in the run folders, the six retention runs of the sized cell took 44 s (ss) to 121 s (sf) of one core each, 429 s in all, against 279 s at a3bf1df. How the 51 s more of the faults split between the pull-up entries and the rebuilds was not measured. The fit varies from run to run (383 s at 4d398d6, 571 s at b8bca31).

## Footer and disturb bench

The run of `taskset -c 0,1 .ci/run` on a clean clone of commit aad317d (issue 16), with an empty HOME and a new venv, ended with SIGNOFF OPEN and exit 0 in 1635 s. Other cores of the machine were nearly idle, apart from a short `sevit bench disturb` at two corners during the tests.

| step | what runs | time |
|---|---|---|
| install | as above | 20 s |
| build | netlists of cell8t, footer and both arrays, four layouts | 1 s |
| fit | `make fit` | 420 s |
| test | pytest, 457 tests, of which tests/test_disturb.py takes about 90 s | 465 s |
| signoff: drc, lvs, pex | four cells: cell8t, footer and both arrays | 8 s |
| signoff: spec | the earlier rows and disturb at 6 corners, whose six runs took about 135 s of the step | 446 s |
| signoff: faults | the earlier four entries and vvss_shield_missing, which re-runs disturb at 6 corners after `make all` | 283 s |
| total | | 1635 s |

The last measured run before the footer, at f3942f2, took 1206 s (install 22 s, fit 428 s, test 364 s with 433 tests, signoff 392 s). The footer and the disturb bench added about 100 s of tests and 340 s of signoff. A disturb run of four words takes about 40 s of one core on the extracted row at a 100 ps step.

## Planned growth

The plan adds the amplifier and the tile. At the measured cost per cell run, the offset bench at 40 samples with about 17 decisions each adds 40 longer runs. The tile runs are the unknown part, because their length depends on the extracted tile, and they will be timed when the tile lands. Each new row that a fault re-runs counts twice.
