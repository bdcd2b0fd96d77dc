# CI budget

CI must end within 60 minutes on a machine with two cores. The times below replace the estimate of the plan, which was 48 minutes of one core. They were measured with `taskset -c 0,1 .ci/run` on a clean clone of commit b8bca31 (the read and N-curve benches), with an empty HOME and a venv that did not exist yet, on 2026-12-25. The run ended with SIGNOFF OPEN in 1060 s. The times of each step are the differences between the clock times that .ci/run prints, and the signoff lines name their own.

| step | what runs | time |
|---|---|---|
| install | Debian package check, new venv with klayout, pytest, numpy, scipy and matplotlib | 20 s |
| build | xschem netlist of cell8t, netlist of the 2x2 array, both layouts | under 1 s |
| fit | `make fit`, six corners of 225 sizes, six ngspice processes on two cores | 571 s |
| test | pytest, 164 tests, with two more fits of tt side by side | 203 s |
| signoff: drc | KLayout deck and Magic on cell8t and the 2x2 array | 5 s |
| signoff: lvs and pex | Magic and Netgen on both cells, rc extraction | 3 s |
| signoff: spec | hold and write at 6 corners, 40 hold samples at tt and 40 at sf, 40 write samples at fs_cold (132 runs) | 160 s |
| signoff: faults | pullup_4x (6 runs), pullup_4x_mc (40 runs), q_qb_short (lvs), poly_spacing (drc), each rebuilt with `make all` | 104 s |
| total | | 1060 s |

The fit is the largest step. On six free cores of this machine each corner took 147 to 154 s (`make fit` at b8bca31), so six corners on two cores need about 450 s of wall time. In CI they took 571 s, 120 s more. The CI run of f5d8b72, before the fit lowered gmin, took 508 s. Neither difference was broken down. The test step includes the reproduction test, which runs two tt fits side by side. Its own share of the 203 s was not timed in CI. A bench run on the extracted cell costs about 2.4 s of one core, since the 132 spec runs took 160 s on two cores. The two pull-up entries repeat 46 of the spec runs, and each of the four fault entries also copies the project and rebuilds it. How the 104 s of the faults split between these was not measured.

## Planned growth

The plan adds the footer, the amplifier and the tile. At the measured cost per cell run, the disturb and retention benches at 6 corners add about 12 runs, and the offset bench at 40 samples with about 17 decisions each adds 40 longer runs. The tile runs are the unknown part, because their length depends on the extracted tile, and they will be timed when the tile lands. Each new row that a fault re-runs counts twice.
