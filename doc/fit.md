# Device tables

The sizing equations read the kit's devices from tables, not from ngspice. `sevit fit` sweeps every size of a menu at every corner of the limits file and writes one table per corner under build/fit/. sevit/model.py reads a table and gives the drain current and the gate and drain capacitances of a menu size at any bias inside it.

```
sevit fit --corners tt,ss,ff,sf,fs --vdd 1.2     # the whole menu, or: make fit-menu
make fit                                         # the sizes that sizing and the tests read
```

`--corners` takes processes or corner names of signoff/sram8t.limits.toml. A process gives every corner that uses it, so fs gives fs (85 C) and fs_cold (-40 C). `--vdd` is the nominal supply that the tables are labelled with. The sweep itself always runs to 1.45 V.

`make fit`, which `make test` and CI use, adds `--used-by spec/cell8t.toml --also tests/cases/fit_sizes.toml`. It then sweeps only the sizes that `sevit size` may read under that spec and the few that the tests read besides. The spec's sizes are every size of its device menus, every finger width into which a footer width splits, and the precharge pfet of [disturb]. That is 131 sizes, and the tests add the nfet_01v8 2.00/0.50 of the gate-capacitance check, so 132 of the 225 are swept. doc/fit_accuracy.py draws from the whole menu and needs the tables of `make fit-menu`. The header of a table names the files that chose its sizes (`chosen_by`, empty for the whole menu). tests/test_fit.py fails when a table lacks a size that the spec or the list reads, and a look-up of any size that a table lacks raises an error that names the size.

## The size menu

Sizing chooses every W and L from spec/sizes.toml, and the fit sweeps each size as an instance of its own. We do not interpolate in W or L. At tt the current of a 0.42 um nfet_01v8 is not monotonic in L (20.5, 24.6 and 21.3 uA at L 0.18, 0.25 and 0.30 um, VGS 1.0 V, VDS 0.6 V), and interpolating between widths 15 % apart misses by up to 12 % at VGS 0.3 V (design review, R-2).

| device | widths (um) | lengths (um) |
|---|---|---|
| nfet_01v8, pfet_01v8, nfet_01v8_lvt | 0.42 0.47 0.53 0.59 0.67 0.75 0.84 0.94 1.06 1.18 1.34 1.50 1.68 1.88 2.00 | 0.15 0.18 0.25 0.35 0.50 |

Neighbouring widths are at most 14 % apart. Every value lies on the 10 nm grid, because the layout generator centres each gate and a 5 nm value of the wrong parity is drawn at another size (R-1). The menu loader refuses a value off that grid and a value below the least W or L of the kit's model bins, which it reads from the kit's model file (0.42 um and 0.15 um for all three types). The menu holds every size of xschem/cell8t.sch.

## What is swept

Each corner is one ngspice process that loads the corner's section of the combined models once and sets its temperature with `.temp`. No `reset` and no `option temp` is used, because `reset` restores the netlist temperature (R-4). The processes run side by side, one thread each and one run folder each under build/fit/run/.

All 225 instances share one gate, drain and source node, and each drain has its own zero-volt source. The p-channel devices sit in a mirror of the n-channel frame below their n-well, so the same three sources drive both types and the p-channel tables are in magnitudes (VSG, VSD, VBS). The body is on its rail.

| axis | range | step |
|---|---|---|
| gate above the body rail | 0 to 1.45 V | 25 mV |
| VDS | 0 to 1.45 V less the source raise | 10 mV up to 50 mV, then 50 mV |
| source raise | 0 to 1.45 V | 25 mV up to 0.6 V, then 50 mV |

The fit runs with gmin lowered from ngspice's default of 1 pS to 1e-15 S, and the direct operating points that the tests compare against run the same way. With the default, ngspice places 1 pS across every junction, and the drain junction of a device that is off added 1.2 pA at 1.2 V to currents that are smaller than that at 27 C. At tt the off current of a pfet_01v8 0.42/0.25 at 1.2 V was 1.29 pA with the default and is 0.095 pA now, and that of an nfet_01v8 0.42/0.15 fell from 1.22 to 0.021 pA. At ff, 1.32 V and 85 C the pfet fell from 32.2 to 30.9 pA. tests/test_cell_currents.py holds the sum of these off currents against the leakage of a whole cell.

A bias point that would put a terminal above 1.45 V is left out. Because the gate axis is the gate voltage above the rail, VGS runs from minus the source raise to 1.45 V less it, so a gate at 0 over a raised source is in the table. A first version took the logarithm along VDS as well, on 50 mV steps, and missed by up to 99 % at a VDS of 15 mV (a pfet_01v8 0.59/0.18 at tt, VSG 0.76 V). The finer steps near zero came with the change to the current itself along VDS.

Besides the current, each table holds the gate capacitance over gate voltage and VDS with the source on the rail, and the drain junction capacitance over VDS (capbd). The gate capacitance is the sum of ngspice's cgg, cgso, cgdo and cgbo. In the linear region and below threshold that sum equals the gate capacitance from an ac analysis to 0.01 %. In saturation it ran above it, by 2.6 % for an nfet_01v8 0.84/0.15 at VGS = VDS = 1.0 V and by 4.1 % for a pfet_01v8 0.42/0.25 at VSG 1.2 V and VSD 1.0 V. The cause was not traced.

The drain junction capacitance is checked against an operating point of PG1 as xschem writes it into build/netlist/cell8t.spice, because a reference built with the fit's own instance line would share any error in its diffusion geometry. For the nfet_01v8 0.84/0.15 at tt and a drain at 0.625 V both give 0.436 fF (the steps of tests/test_fit.py, run at commit bc6562c). With the drain and source areas of the fit's instance line doubled and the tt table fitted again, the table gave 0.686 fF and the test failed.

## Interpolation

sevit/model.py interpolates in bias only, with monotone cubic (Fritsch-Carlson) steps along VDS, then the source raise, then the gate. Along the gate and the source raise it works on the logarithm of the current wherever the four points of a step are positive. Along VDS it works on the current itself, because the current falls to zero at VDS = 0. The plan asked for the logarithm below threshold only. On the 18 off-grid points of tests/test_fit.py at fs_cold, switching to the current above 100 nA per square left a 6.1 % error on an nfet_01v8_lvt 0.42/0.15 at VGS 0.81 V on a 0.625 V source raise, and the logarithm everywhere left 1.8 %. The model never extrapolates. A size off the menu, a corner that the limits file does not name, a temperature other than the corner's, a table fitted for another process, temperature or corner supply than the limits file gives, and a bias outside the table each raise an error that names it. A query needs the whole grid cell around it, so at the top of the table the drain must stay one grid step below 1.45 V. Every bias of a cell at 1.32 V is inside.

## Accuracy

doc/fit_accuracy.md compares the interpolated current with direct ngspice operating points at 120 random biases per region and corner, with the p-channel devices biased under a real n-well instead of the fit's mirrored frame. In the table written at commit 0f85abe the largest errors were 1.4 % at VGS of 0.8 V and above and 1.2 % between 0.28 and 0.32 V. The worst point overall, 2.7 %, is a pfet_01v8 1.68/0.50 at sf below threshold with a VDS of 15 mV. Before gmin was lowered, at commit 02d2461, the same point was 5.1 % off. tests/test_fit.py holds fixed off-grid points of each type at tt and fs_cold to 3 % above VGS 0.8 V and to 10 % near 0.3 V.

## Size and time

| item | figure |
|---|---|
| one table | 77.7 MB, float32, 225 sizes by 42 raise by 59 gate by 34 VDS points |
| all six tables | 466 MB |
| one corner | 144 to 148 s of one core, with the model load |
| `make fit-menu`, 6 corners on 8 cores | 147 s |
| one corner of the 132 sizes of `make fit` | 88 to 96 s of one core, six side by side on six cores of the 8-core machine, 2026-12-26, with the code of commit 32cc9f2 |

The whole-menu times come from `make fit` on 2026-12-25 on the 8-core machine of this session, at the code of commit 02d2461. On 2 cores in CI the six corners took 508 s (doc/budget.md). Two fits of the same corner write the same bytes, because each entry of the npz file has a fixed date and the header names only the table's own corner, process, temperature, supply, model file, menu, the files that chose its sizes, simulator and simulator options (R-6).

## Cell equations

sevit/cell.py works out the figures of the cell benches from the tables, for cell8t at any corner of the limits file and any sizes on the menu. A size off the menu or a corner that the limits file does not name fails with the model's message. `sevit size cell --predict-only` runs the sizing search on them (doc/sizing.md) and prints every figure at every corner for the sizes that it chooses, which are those of xschem/cell8t.sch once the call has written them.

```
sevit size cell --predict-only
```

Each storage node is solved by current balance. With one node forced, the other settles where the current of its pull-up equals that of its pull-down plus the current that its write access device draws toward the bit line. Each of these currents moves one way with the free node, so the node has one root between 0 and the supply. It is found for all forced points at once, with four halvings of the bracket and four Illinois steps. The counts are fixed, so an evaluation always does the same work. A symmetric latch under a symmetric bias solves one half and mirrors it.

The table gives the drain current of a device, which holds the junction of its drain diffusion. That is right for the pull-up and the pull-down, whose drain is the storage node. For an access device whose bit line stands above the node, the table reads the bit line as the drain. The equations then take off the junction of the bit-line diffusion, which leaks to the body and never reaches the node, and the junction of the node's own diffusion. The junction is the table's current at VDS = 0 on a source raised to the bias, sampled every 1 mV. At the corner's supply these currents are too small to matter. At a 50 mV supply at ss and 85 C, the lowest step of the retention search, the junction of the 0.84 um access device carries 0.33 pA and the 0.42 um pull-down 0.21 pA with its gate low, so without the correction the free node is pushed to the supply and the two halves share no range.

| function | figures | how |
|---|---|---|
| hold | snm_mv, snm_low_mv, snm_high_mv, crossings | the butterfly with both word lines low, 121 points a half, measured by sevit/snm.py as the hold bench is |
| read | the same | RD touches the latch only at its gate, and the kit's models carry no gate current (igcmod = 0), so the read butterfly is the hold butterfly |
| write | trip_q1_mv, trip_q0_mv, trip_mv, margin_mv, margin_q1_mv, margin_q0_mv | the stored state lasts while the butterfly with the write bias crosses three times. Four rounds of seven tries close the word-line bracket to VDD / 4096. A symmetric latch works out one direction |
| ncurve | svnm_mv, sinm_ua, wtv_mv, wti_ua, a_mv, b_mv, c_mv, crossings | Q forced at 241 points, QB solved with the write port half-selected, the current into Q measured by sevit/ncurve.py |
| retention | drv_mv, drv_snm_low_mv, drv_snm_high_mv | the retention bench's 10 mV steps and its rule for a holding step. Rounds of up to seven steps narrow the run of holding steps from the top, on the assumption that a cell that fails at one supply fails at every lower one |
| read_current | iread_ua, rx_mv | RX where RA and RD carry the same current, with QB at VDD |
| leakage | leak_q0_pa, leak_q1_pa | the three devices off with the full supply across them, two junctions of the other access device, and the read stack, whose middle node floats where the currents of RA and RD leave through its junctions |

The searches for the write trip and the retention voltage use 41 points a half, because there only the crossings and lobes of a few mV count. Against 121 points the trips moved by less than 1 mV and the retention voltages not at all, at tt, ss, sf and fs_cold.

A cell that cannot hold is handled as the benches handle it. A butterfly with one crossing has an SNM of zero. A cell that holds no state with the word line low, or keeps it with the word line at VDD, has no write trip, and one that fails at its own supply or still holds at 50 mV has no retention voltage. Those figures are NaN.

The equations found a fault in the retention bench. Its free storage node was tied through 1 Tohm to 0 V, and at -40 C that resistor draws more current than the devices carry. The equations gave 220 mV at sf where the bench gave 380 mV, and with the same 1 pS added to the equations they gave the bench's figures at every corner. The bench now leaves the node on 1e18 ohm, and on the schematic it gives the equations' figures (commit 647870d). On the extracted cell the free node then needed a hundred gmin and source steps to converge at sf and fs_cold (commit ec7a3ae), as doc/cell8t.md describes.

tests/test_predictions_bench.py holds every figure against its bench on the schematic netlist, for the sizes of xschem/cell8t.sch at the six corners and for a second set at tt and fs (PU 1.68/0.25, PD 0.84/0.15, PG 0.42/0.15, RA and RD 0.84/0.15 um), which moves every device. A prediction more than 20 % from its bench is a miss. A miss does not fail CI, but it must stand in signoff/pending as `sevit:predict:SIZES:FUNCTION:CORNER` with both numbers, and a listed row that no longer misses fails. The table below is written by doc/fit_predictions.py from one run of the same cases.

<!-- begin: written by doc/fit_predictions.py at commit 5ab2c04 with local changes; do not edit -->
Predictions against the benches on the schematic netlist, 96 cases:

| sizes | function | corner | predicted | simulated | error | state |
|---|---|---|---|---|---|---|
| cell | hold_snm | tt | 521.6 mV | 522.2 mV | -0.12 % |  |
| cell | hold_snm | ss | 467.1 mV | 467.3 mV | -0.05 % |  |
| cell | hold_snm | ff | 537.5 mV | 537.8 mV | -0.06 % |  |
| cell | hold_snm | sf | 393.7 mV | 393.9 mV | -0.05 % |  |
| cell | hold_snm | fs | 409.1 mV | 409.3 mV | -0.05 % |  |
| cell | hold_snm | fs_cold | 461 mV | 462.1 mV | -0.25 % |  |
| cell | read_snm | tt | 521.6 mV | 522.2 mV | -0.12 % |  |
| cell | read_snm | ss | 467.1 mV | 467.3 mV | -0.05 % |  |
| cell | read_snm | ff | 537.5 mV | 537.8 mV | -0.06 % |  |
| cell | read_snm | sf | 393.7 mV | 393.9 mV | -0.05 % |  |
| cell | read_snm | fs | 409.1 mV | 409.3 mV | -0.05 % |  |
| cell | read_snm | fs_cold | 461 mV | 462.1 mV | -0.25 % |  |
| cell | write_margin_q1 | tt | 376.9 mV | 376.3 mV | +0.16 % |  |
| cell | write_margin_q1 | ss | 281.2 mV | 280.8 mV | +0.15 % |  |
| cell | write_margin_q1 | ff | 456.8 mV | 456.8 mV | -0.00 % |  |
| cell | write_margin_q1 | sf | 429.7 mV | 429.3 mV | +0.08 % |  |
| cell | write_margin_q1 | fs | 220.8 mV | 220.8 mV | +0.01 % |  |
| cell | write_margin_q1 | fs_cold | 231.4 mV | 231.3 mV | +0.04 % |  |
| cell | write_margin_q0 | tt | 376.9 mV | 376.3 mV | +0.16 % |  |
| cell | write_margin_q0 | ss | 281.2 mV | 280.8 mV | +0.15 % |  |
| cell | write_margin_q0 | ff | 456.8 mV | 456.8 mV | -0.00 % |  |
| cell | write_margin_q0 | sf | 429.7 mV | 429.3 mV | +0.08 % |  |
| cell | write_margin_q0 | fs | 220.8 mV | 220.8 mV | +0.01 % |  |
| cell | write_margin_q0 | fs_cold | 231.4 mV | 231.3 mV | +0.04 % |  |
| cell | svnm | tt | 378.6 mV | 378.4 mV | +0.04 % |  |
| cell | svnm | ss | 394.9 mV | 394.7 mV | +0.06 % |  |
| cell | svnm | ff | 386.3 mV | 386.1 mV | +0.05 % |  |
| cell | svnm | sf | 252.2 mV | 251.5 mV | +0.26 % |  |
| cell | svnm | fs | 475 mV | 474.9 mV | +0.00 % |  |
| cell | svnm | fs_cold | 450.8 mV | 450.5 mV | +0.08 % |  |
| cell | sinm | tt | 76.48 uA | 76.48 uA | -0.00 % |  |
| cell | sinm | ss | 38.93 uA | 38.93 uA | +0.00 % |  |
| cell | sinm | ff | 114.2 uA | 114.2 uA | +0.00 % |  |
| cell | sinm | sf | 63.92 uA | 63.9 uA | +0.02 % |  |
| cell | sinm | fs | 35.33 uA | 35.33 uA | -0.00 % |  |
| cell | sinm | fs_cold | 30.63 uA | 30.63 uA | +0.00 % |  |
| cell | wtv | tt | 616 mV | 616.2 mV | -0.03 % |  |
| cell | wtv | ss | 525.3 mV | 525.5 mV | -0.05 % |  |
| cell | wtv | ff | 652.8 mV | 653 mV | -0.03 % |  |
| cell | wtv | sf | 668.8 mV | 669.5 mV | -0.11 % |  |
| cell | wtv | fs | 449.4 mV | 449.4 mV | -0.01 % |  |
| cell | wtv | fs_cold | 499.7 mV | 500.1 mV | -0.08 % |  |
| cell | wti | tt | -4.225 uA | -4.223 uA | +0.04 % |  |
| cell | wti | ss | -3.559 uA | -3.556 uA | +0.06 % |  |
| cell | wti | ff | -13.65 uA | -13.65 uA | -0.02 % |  |
| cell | wti | sf | -0.1479 uA | -0.1501 uA | -1.49 % |  |
| cell | wti | fs | -7.572 uA | -7.569 uA | +0.03 % |  |
| cell | wti | fs_cold | -1.588 uA | -1.594 uA | -0.37 % |  |
| cell | retention | tt | 120 mV | 120 mV | +0.00 % |  |
| cell | retention | ss | 160 mV | 160 mV | +0.00 % |  |
| cell | retention | ff | 200 mV | 200 mV | +0.00 % |  |
| cell | retention | sf | 170 mV | 170 mV | +0.00 % |  |
| cell | retention | fs | 330 mV | 330 mV | +0.00 % |  |
| cell | retention | fs_cold | 190 mV | 190 mV | +0.00 % |  |
| cell | read_current | tt | 41.47 uA | 41.47 uA | +0.00 % |  |
| cell | read_current | ss | 17.35 uA | 17.35 uA | +0.00 % |  |
| cell | read_current | ff | 67.47 uA | 67.47 uA | -0.00 % |  |
| cell | read_current | sf | 43.06 uA | 43.06 uA | +0.01 % |  |
| cell | read_current | fs | 17.23 uA | 17.23 uA | +0.01 % |  |
| cell | read_current | fs_cold | 17.64 uA | 17.65 uA | -0.03 % |  |
| cell | leakage_q0 | tt | 1.506 pA | 1.506 pA | -0.00 % |  |
| cell | leakage_q0 | ss | 21.32 pA | 21.32 pA | +0.00 % |  |
| cell | leakage_q0 | ff | 973 pA | 973 pA | +0.00 % |  |
| cell | leakage_q0 | sf | 0.01402 pA | 0.01402 pA | +0.00 % |  |
| cell | leakage_q0 | fs | 602.4 pA | 602.4 pA | +0.00 % |  |
| cell | leakage_q0 | fs_cold | 0.01829 pA | 0.01829 pA | +0.00 % |  |
| cell | leakage_q1 | tt | 1.504 pA | 1.504 pA | +0.00 % |  |
| cell | leakage_q1 | ss | 21.22 pA | 21.22 pA | +0.00 % |  |
| cell | leakage_q1 | ff | 973 pA | 973 pA | +0.00 % |  |
| cell | leakage_q1 | sf | 0.0123 pA | 0.0123 pA | -0.01 % |  |
| cell | leakage_q1 | fs | 602.2 pA | 602.2 pA | +0.00 % |  |
| cell | leakage_q1 | fs_cold | 0.01671 pA | 0.01671 pA | +0.00 % |  |
| second | hold_snm | tt | 499.4 mV | 501 mV | -0.30 % |  |
| second | hold_snm | fs | 462.2 mV | 463.1 mV | -0.20 % |  |
| second | read_snm | tt | 499.4 mV | 501 mV | -0.30 % |  |
| second | read_snm | fs | 462.2 mV | 463.1 mV | -0.20 % |  |
| second | write_margin_q1 | tt | 280.8 mV | 279.8 mV | +0.37 % |  |
| second | write_margin_q1 | fs | 77.92 mV | 76.79 mV | +1.47 % |  |
| second | write_margin_q0 | tt | 280.8 mV | 279.8 mV | +0.37 % |  |
| second | write_margin_q0 | fs | 77.92 mV | 76.79 mV | +1.47 % |  |
| second | svnm | tt | 455.2 mV | 455.1 mV | +0.04 % |  |
| second | svnm | fs | 511.2 mV | 511 mV | +0.04 % |  |
| second | sinm | tt | 98.26 uA | 98.26 uA | -0.00 % |  |
| second | sinm | fs | 46.69 uA | 46.69 uA | -0.00 % |  |
| second | wtv | tt | 653.5 mV | 653.7 mV | -0.03 % |  |
| second | wtv | fs | 510.8 mV | 511.1 mV | -0.07 % |  |
| second | wti | tt | -7.672 uA | -7.68 uA | -0.10 % |  |
| second | wti | fs | -10.67 uA | -10.67 uA | -0.04 % |  |
| second | retention | tt | 100 mV | 100 mV | +0.00 % |  |
| second | retention | fs | 130 mV | 130 mV | +0.00 % |  |
| second | read_current | tt | 90.66 uA | 90.65 uA | +0.01 % |  |
| second | read_current | fs | 43.58 uA | 43.58 uA | +0.00 % |  |
| second | leakage_q0 | tt | 0.1497 pA | 0.1497 pA | -0.00 % |  |
| second | leakage_q0 | fs | 7.416 pA | 7.416 pA | +0.00 % |  |
| second | leakage_q1 | tt | 0.1478 pA | 0.1478 pA | -0.00 % |  |
| second | leakage_q1 | fs | 7.315 pA | 7.315 pA | -0.00 % |  |

The largest error is -1.49 % (sevit:predict:cell:wti:sf), and 0 cases miss by more than 20 %. The 56 bench runs took 50 s on 8 processes.

Time of one evaluation of every figure at the six corners:

| item | seconds |
|---|---|
| cell equations, first evaluation after loading the tables | 2.21 |
| cell equations, median of the next 5 | 2.19 |
| the 42 ngspice runs that it stands for (7 benches at 6 corners), summed one process each | 242 |
| ratio of the ngspice runs to one evaluation | 111 |
<!-- end: written by doc/fit_predictions.py -->

## Row equations

sevit/disturb.py works out the row of the disturb bench on the same tables: sixteen cells on one footer, read at the tile's 10 ns cycle, for the sizes of the cell and of the footer's two devices. It gives the figures that benches/disturb.sp prints (excursion, dip and lift of the storage nodes, VVSS before the first and the last read) and, for every one of the 32 reads of each word, VVSS before the read and the dip and lift of QB in it. It also gives the all-0 read of benches/allzero.sp, the time and the fall of a bit line when every cell of the row stores 0 and one column's read stack is weaker. `sevit size cell` judges read_disturb, the all-0 floor and the parking of VVSS with it (doc/sizing.md).

The row is a small transient on four kinds of node.

| node | what moves it |
|---|---|
| VVSS, one node for the row | FOOT and PARK over RWL and VVSS, the read current of every cell storing 0, the kick of RWL through the overlaps of FOOT and PARK and the wiring, and a capacitance of the diffusions, the RD gates and the wiring of every cell and of the footer |
| RX of a cell storing 0 | RA from RBL with its gate at RWL and RD into VVSS, its half of each device's diffusion and its wiring, the kick of RWL through RA's gate, and the bench's gmin |
| QB of a cell storing 0 | its pull-up and pull-down, the gate charge of RD, and its wiring to VVSS and RWL |
| RBL of a column that reads 0 | RA, over the bit line, the read port and the precharge pfet |

Q of such a cell, both nodes of a cell storing 1 and RX of a cell storing 1 are taken as held. The bench watches every node, and on every extracted run so far its worst node was the QB of a cell storing 0. Words 1 and 2 of the bench differ only in where their 0 sits, which one VVSS node cannot tell apart, so the equations run three words (one, eight and sixteen cells storing 0).

The gate charge of RD is split between VVSS and RX, and that of RA between RX and RBL. The least gate capacitance of the table's sweep at VDS = 0 is a fixed part, a third of which is taken to each diffusion and the rest to the body. The channel above it follows the long-channel partition 2/3 (a² + ab + b²) / (a + b), where a and b are the charges a channel would hold at VDS = 0 with the gate at VGS and at VGD. Each end then holds half the channel at VDS = 0, and a pinched-off drain holds none, so RX falling from above QB couples little into QB until RD's drain end turns on. RA's current is tabulated at 25 levels of RWL, so that it turns on and off with its gate on the word-line edges.

Every step is a linearised backward Euler step of VVSS and the RX nodes together, because RD ties them with a time constant of a few picoseconds while it conducts. QB and the bit lines follow the step. The step is 2.5 ps on the word-line edges and up to 50 ps elsewhere, and it is shortened so that no node moves more than 10 mV in one step. A node at the bench's measuring point is interpolated between the two steps around it. Once a read starts within 10 uV of the read before it on every node, the later reads repeat it.

Where a bias leaves the tables, the equations stay inside them. VVSS kicked below VSS, and QB lifted above VDD in the frame of the pull-up, move all three terminals of the device up by the depth below the rail, which leaves out a forward bias of the body by that depth (74 mV in the all-0 word at fs_cold on the extracted row). RX kicked above the tables' reach (1.345 V at tt, 1.385 V at ff) is held there. That happens only while RD is off. The fit's range was not extended.

`sevit size cell` takes the wiring of each candidate from the fit in spec/cell8t.toml, on the height and width of the cell and footer that the generators draw for it (`size.wiring`). `python doc/wiring_fit.py` extracted twelve cells and footers across the menus and fitted every term, and the cell of 57a86bc, which the fit left out, lay within 5 % of it on every term but the RX wiring, which was 0.004 fF (24 %) under it. On the cell of 11316e8 the fit puts the footer's VVSS wiring 10.4 % under the extraction, because that wiring follows the finger counts more than the footer's outline. tests/test_size_footer.py holds each term against today's extraction, within 5 % for the large terms, and lists that miss in signoff/pending. The tests read the wiring of an extracted netlist with `disturb.wiring`. A capacitor between two pieces of one net counts for neither.

The 32 reads of the three words take about 1.4 s of one core a corner, against about 40 s a corner for the bench on the extracted row. Making RA's tables at 25 RWL levels takes about 1 s more for each corner, read stack and shift, and the last 24 of them are kept across rows, because a search meets the same read stack at the same corner many times.

### What the repair of 2026-12-26 found

Before the repair the equations put read_disturb at fs_cold at 45.74 mV on the sizer's path against 17.16 mV on the extracted row, and 14 cases at the other corners missed the bench by 22 to 39 %. We ran the bench circuit on the extracted row with a 10 ps step at sf and fs_cold, at the sizes of 57a86bc, beside the equations, and compared VVSS, RX and QB of a cell storing 0 through the first two reads of words 1 and 3 (`python doc/row_waveforms.py`). Where they parted, a cell alone was run in ngspice with VVSS, QB and RBL held, to measure the capacitance of RX and the kick of RWL on it by an ac run at 1 GHz and by the transient of one edge. Six faults came out.

- **RX held too little junction.** The equations took 0.36 of RD's drain junction, as if RX were one device's share of the shared diffusion. The extraction gives RA and RD each half of it, and each half is 0.47 to 0.53 of the table's drain, so RX now holds 0.49 of both junctions, 2.7 times as much.
- **RWL kicked RX through half of RA's gate capacitance.** That is 0.154 fF at sf, where the ac run of the extracted cell gives 0.095 fF with RWL low and 0.112 fF with it high. RA now couples through a third of its fixed gate capacitance (0.105 fF) while it is off, and through its share of the channel as it turns off at the falling edge. With both changes the rising edge lifts RX by 286 mV at sf against 292 mV on the bench, where it lifted it by 533 mV before.
- **RA conducted by RWL's share of VDD.** Its current on an edge was a blend of the tables at gate 0 and gate VDD in proportion to RWL, so RA still drove RX from RBL with RWL at half VDD. In the all-0 word at fs_cold that held VVSS up as RWL fell, by 21 mV against the bench's 72 mV. RA now takes the table at the RWL of each step.
- **A gate capacitance that dips made the partition blow up.** At fs_cold the gate capacitance of RD and RA falls about 2 % below its value at VGS = 0 in depletion. Taking the fixed part at -0.3 V gave the channel a negative charge there, the partition's shares reached -70, and in the second read of the all-0 word QB jumped 42 mV in one step. That jump was the 45.74 mV at fs_cold. It came with the spec's wiring of f0f60c7, which has 0.12 fF less on the footer's VVSS than today's cell, and not with the extracted wiring that the tests took, so no test saw it. The fixed part is now the least value, and the channel starts where it is reached.
- **RX rested 0.24 V too high before the first read.** The bench runs at ngspice's default gmin, 1 pS across each junction, which holds RX at 0.831 V at sf against 1.07 V from the junctions and RD alone. The equations now add it, and RX rests within 1 mV of the bench's operating point.
- **VVSS before a read was read at the next step.** With steps of up to 50 ps that moved the rate at which PARK recovers VVSS at sf by 16 % in the hand check below. Every node at a measuring point is now interpolated.

The tables at fs_cold are fitted at -40 C, as their header records and tests/test_disturb_row.py checks. The body of RD, forward biased by up to 74 mV when VVSS falls below VSS, was not changed, because the reads where it happens now come within 10 % of the bench.

![VVSS, RX and QB of a cell storing 0 in the second read at sf and fs_cold, bench solid, equations dashed](row_waveforms.svg)

Per read, at the sizes of 57a86bc with the repaired equations on the spec's wiring (`python doc/row_waveforms.py` at cf46746, which also drew the figure):

| corner | word | read | dip, bench | dip, equations | lift, bench | lift, equations | RX rise on the edge, bench | RX rise, equations |
|---|---|---|---|---|---|---|---|---|
| sf | 1 | 1 | 39.3 mV | 42.8 mV (+9 %) | 15.4 mV | 17.0 mV (+10 %) | | |
| sf | 1 | 2 | 35.7 mV | 38.4 mV (+8 %) | 16.6 mV | 18.1 mV (+9 %) | 292 mV | 286 mV |
| sf | 3 | 1 | 27.5 mV | 30.6 mV (+11 %) | 15.5 mV | 17.0 mV (+10 %) | | |
| sf | 3 | 2 | 24.1 mV | 26.7 mV (+11 %) | 16.6 mV | 18.1 mV (+9 %) | 292 mV | 286 mV |
| fs_cold | 1 | 1 | 17.3 mV | 18.8 mV (+8 %) | 12.4 mV | 12.8 mV (+3 %) | | |
| fs_cold | 1 | 2 | 15.3 mV | 16.3 mV (+7 %) | 13.2 mV | 13.4 mV (+1 %) | 233 mV | 237 mV |
| fs_cold | 3 | 1 | 14.1 mV | 14.9 mV (+5 %) | 12.4 mV | 12.8 mV (+3 %) | | |
| fs_cold | 3 | 2 | 14.1 mV | 14.9 mV (+5 %) | 13.1 mV | 13.4 mV (+2 %) | 233 mV | 237 mV |

### Against the bench

tests/test_disturb_predictions.py holds the row as `sevit size cell` works it out, `size.Equations(spec).row` with the fitted wiring, against the bench on the extracted cell and footer at all six corners, every read of words 1, 3 and 4 included, under the 20 % rule of the cell equations, and the all-0 read at tt and ss and as the sizer judges it. It lists its misses in signoff/pending as `sevit:predict:row:FUNCTION:CORNER`. VVSS before each read is held within 20 mV instead, because VDD less VVSS is 0 before the first read. The same file holds the rate at which PARK alone recharges VVSS after RWL falls at sf against the table current of PARK over the row's VVSS capacitance, within 10 %. tests/test_disturb_row.py holds RX at rest and its rise on the rising edge against ngspice on the extracted cell, within 10 mV and 10 %. tests/test_disturb_pacing.py holds the bench's 100 ps step with its pacing source against a 10 ps step, within 1 mV. The table below is written by `python doc/row_predictions.py`.

<!-- begin: written by doc/row_predictions.py at commit 9c5af4c; do not edit -->
The row equations on the sizer's path against the benches on the extracted row, 51 cases:

| figure | corner | predicted | simulated | error | worst read | state |
|---|---|---|---|---|---|---|
| excursion | tt | 31.03 mV | 28.91 mV | +7.3 % |  |  |
| excursion | ss | 23.62 mV | 22.19 mV | +6.4 % |  |  |
| excursion | ff | 33.38 mV | 37.62 mV | -11.3 % |  |  |
| excursion | sf | 46.81 mV | 43.52 mV | +7.6 % |  |  |
| excursion | fs | 19.33 mV | 22.29 mV | -13.3 % |  |  |
| excursion | fs_cold | 23.97 mV | 22.41 mV | +7.0 % |  |  |
| dip | tt | 31.03 mV | 28.91 mV | +7.3 % |  |  |
| dip | ss | 23.62 mV | 22.19 mV | +6.4 % |  |  |
| dip | ff | 29.8 mV | 32.65 mV | -8.7 % |  |  |
| dip | sf | 46.81 mV | 43.52 mV | +7.6 % |  |  |
| dip | fs | 19.15 mV | 18.02 mV | +6.3 % |  |  |
| dip | fs_cold | 23.97 mV | 22.41 mV | +7.0 % |  |  |
| lift | tt | 24.07 mV | 26.98 mV | -10.8 % |  |  |
| lift | ss | 18.02 mV | 20.67 mV | -12.9 % |  |  |
| lift | ff | 33.38 mV | 37.62 mV | -11.3 % |  |  |
| lift | sf | 22.7 mV | 23.54 mV | -3.5 % |  |  |
| lift | fs | 19.33 mV | 22.29 mV | -13.3 % |  |  |
| lift | fs_cold | 17.88 mV | 17.5 mV | +2.2 % |  |  |
| read_dip | tt | 24.71 mV | 22.36 mV | +10.5 % | word 4, read 1 |  |
| read_dip | ss | 23.62 mV | 22.19 mV | +6.4 % | word 1, read 1 |  |
| read_dip | ff | 29.8 mV | 32.65 mV | -8.7 % | word 1, read 1 |  |
| read_dip | sf | 32.92 mV | 29.36 mV | +12.1 % | word 3, read 1 |  |
| read_dip | fs | 19.15 mV | 18.02 mV | +6.3 % | word 1, read 1 |  |
| read_dip | fs_cold | 23.97 mV | 22.41 mV | +7.0 % | word 1, read 1 |  |
| read_lift | tt | 24.07 mV | 26.98 mV | -10.8 % | word 1, read 3 |  |
| read_lift | ss | 18.02 mV | 20.67 mV | -12.9 % | word 1, read 12 |  |
| read_lift | ff | 33.38 mV | 37.62 mV | -11.3 % | word 1, read 16 |  |
| read_lift | sf | 22.7 mV | 19.98 mV | +13.6 % | word 3, read 4 |  |
| read_lift | fs | 19.33 mV | 22.29 mV | -13.3 % | word 1, read 12 |  |
| read_lift | fs_cold | 17.14 mV | 16.58 mV | +3.4 % | word 3, read 1 |  |
| vvss | tt | 0.1235 mV | 0.13 mV | -0.01 mV | word 3, read 2 |  |
| vvss | ss | 0.2028 mV | 0.21 mV | -0.01 mV | word 3, read 2 |  |
| vvss | ff | 0.006175 mV | 0.01 mV | -0.00 mV | word 1, read 3 |  |
| vvss | sf | 0.4478 mV | 0.39 mV | +0.06 mV | word 3, read 3 |  |
| vvss | fs | 0.1543 mV | 0.16 mV | -0.01 mV | word 3, read 2 |  |
| vvss | fs_cold | 0.1374 mV | 0.14 mV | -0.00 mV | word 3, read 2 |  |
| allzero_nominal | tt | 796.8 mV | 779.4 mV | +2.2 % |  |  |
| allzero_nominal | ss | 317.2 mV | 311.5 mV | +1.8 % |  |  |
| allzero_weak | tt | 558.2 mV | 530.5 mV | +5.2 % |  |  |
| allzero_weak | ss | 317.2 mV | 311.5 mV | +1.9 % |  |  |
| allzero_vvss | tt | 295.2 mV | 301.9 mV | -2.2 % |  |  |
| allzero_vvss | ss | 230.3 mV | 232.8 mV | -1.1 % |  |  |
| allzero_nominal_time | tt | 0.7905 ns | 0.7853 ns | +0.7 % |  |  |
| allzero_nominal_time | ss | 1.093 ns | 1.072 ns | +2.0 % |  |  |
| allzero_weak_time | tt | 1.058 ns | 1.07 ns | -1.1 % |  |  |
| allzero_weak_time | ss | 1.093 ns | 1.072 ns | +2.0 % |  |  |
| sizer_allzero_nominal | ss | 286.1 mV | 280.8 mV | +1.9 % |  |  |
| sizer_allzero_weak | ss | 162.8 mV | 157.9 mV | +3.1 % |  |  |
| sizer_allzero_vvss | ss | 229.4 mV | 232 mV | -1.1 % |  |  |
| sizer_allzero_nominal_time | ss | 1.623 ns | 1.621 ns | +0.2 % |  |  |
| sizer_allzero_weak_time | ss | 2.281 ns | 2.31 ns | -1.2 % |  |  |

The largest relative error is +13.6 % (sevit:predict:row:read_lift:sf), and 0 cases miss. The benches took 529 s.
<!-- end: written by doc/row_predictions.py -->
