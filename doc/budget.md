# CI budget

CI must end within 60 minutes on a machine with two cores. The times below were measured with `taskset -c 0,1 .ci/run` on a clean clone of commit 4d398d6 (the retention bench), with an empty HOME and a venv that did not exist yet, on 2026-12-25, while other work ran on the machine's other six cores. The run ended with SIGNOFF OPEN in 827 s. The times of each step are the differences between the clock times that .ci/run prints, and the signoff lines name their own.

| step | what runs | time |
|---|---|---|
| install | Debian package check, new venv with klayout, pytest, numpy, scipy and matplotlib | 16 s |
| build | xschem netlist of cell8t, netlist of the 2x2 array, both layouts | under 1 s |
| fit | `make fit`, six corners of 225 sizes, six ngspice processes on two cores | 383 s |
| test | pytest, 197 tests, with two more fits of tt side by side | 141 s |
| signoff: drc | KLayout deck and Magic on cell8t and the 2x2 array | 4 s |
| signoff: lvs and pex | Magic and Netgen on both cells, rc extraction | 3 s |
| signoff: spec | hold, write and retention at 6 corners, 40 hold samples at tt and 40 at sf, 40 write samples at fs_cold (138 runs) | 230 s |
| signoff: faults | pullup_4x (6 runs), pullup_4x_mc (40 runs), q_qb_short (lvs), poly_spacing (drc), each rebuilt with `make all` | 57 s |
| total | | 827 s |

The fit is the largest step, and it varies from run to run. At b8bca31 it took 571 s, and at 0a99b07 (the run before the retention bench) the spec step took 114 s. The difference of 116 s is the six retention runs, each of which sweeps the butterfly at 104 to 128 supply steps and costs about 39 s of one core on the extracted cell. A hold or write run costs about 2.4 s. The two pull-up entries repeat 46 of the spec runs, and each of the four fault entries also copies the project and rebuilds it. How the 57 s of the faults split between these was not measured.

## Planned growth

The plan adds the footer, the amplifier and the tile. At the measured cost per cell run, the disturb bench at 6 corners adds 6 runs, and the offset bench at 40 samples with about 17 decisions each adds 40 longer runs. The tile runs are the unknown part, because their length depends on the extracted tile, and they will be timed when the tile lands. Each new row that a fault re-runs counts twice.
