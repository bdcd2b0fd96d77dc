# cell8t datasheet

cell8t is the read-decoupled 8T bitcell of the sevit tile. A 6T latch stores the bit and is written through PG1 and PG2 from the write bit lines. The read stack RA and RD discharges the precharged read bit line when Q is 0, through the row virtual ground VVSS, and leaves it high when Q is 1. The latch and write devices are thin-oxide 1.8 V devices, and the read stack uses the low-threshold NMOS.

## Ports

| port | direction | layer | meaning |
|---|---|---|---|
| WWL | in | met2, horizontal | write word line, active high |
| RWL | in | met2, horizontal | read word line, active high |
| VVSS | in | met2, horizontal | row virtual ground from the footer |
| WBL, WBLB | inout | met1, vertical | write bit lines |
| RBL | out | met1, vertical | read bit line, precharged high |
| Q, QB | test | met1 pads | storage nodes, driven only by the static benches and left open in the array |
| VDD | supply | met2 rail on the top edge | also the n-well, through the n-tap on that edge |
| VSS | supply | met2 rail on the bottom edge | also the substrate, through the p-tap on that edge |

## Devices

`sevit size cell --spec spec/cell8t.toml` chose the sizes together with the row footer's and wrote them into xschem/cell8t.sch at commit 11316e8. doc/sizing.md gives the run. The layout reads the sizes from the netlist that xschem writes.

| device | model | W (um) | L (um) | drain, gate, source |
|---|---|---|---|---|
| PU1, PU2 | sky130_fd_pr__pfet_01v8 | 0.94 | 0.25 | Q, QB, VDD / QB, Q, VDD |
| PD1, PD2 | sky130_fd_pr__nfet_01v8 | 0.59 | 0.15 | Q, QB, VSS / QB, Q, VSS |
| PG1, PG2 | sky130_fd_pr__nfet_01v8 | 0.75 | 0.15 | WBL, WWL, Q / WBLB, WWL, QB |
| RA | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 | RBL, RWL, RX |
| RD | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 | RX, QB, VVSS |

In the equations of that run, read_disturb at sf binds with 0.19 mV to spare, and write_margin_mc at fs_cold comes next, 16.4 mV over its line (doc/sizing.md). The pull-up restores QB while RD draws its channel charge from it, which ties its width to read disturb, and a wider pull-up costs write margin and cell height. Its 0.25 um length holds down its off current, and the cell leaks 30 pA at ff (the leakage table below). RA and RD take the least W and L of their menu and share one diffusion. The stack carries 17.35 uA at ss against the 1.94 uA read floor of spec/cell8t.toml, and a wider RD would draw more charge from QB.

## Layout

The cell is drawn by sevit/layout/cell8t.py under the kit's ordinary logic rules. The latch occupies the left 2.85 um, with the n-diffusion of PG1, PD1, PD2 and PG2 in one strip and the two pull-ups in one strip above it. The cross-coupling is made in local interconnect through two poly contacts placed one above the other between the gates. The read stack is a separate low-threshold strip to the right of the latch, and RD takes QB through local interconnect.

The horizontal lines are on met2. From the bottom edge up they are the VSS rail, WWL, RWL, a VSS shield track, VVSS and the VDD rail on the top edge. The shield is tied to the VSS rail by a met1 strap in the middle of the cell. It holds the coupling between RWL and VVSS to 0.011 fF a cell, against 0.389 fF when the two ran side by side, and doc/footer.md gives the read-disturb figures of both.

The p-tap runs along the bottom edge and the n-tap along the top edge, so that a cell mirrored about either edge shares the tap, the supply rail and the well. The left and right edges carry no shared shapes, and every layer keeps half its spacing rule to them. build/gds/cell8t_2x2.gds repeats the cell in a 2x2 array mirrored about both edges, and signoff checks that array as a cell of its own.

| figure | value |
|---|---|
| boundary, the array pitch | 4.20 x 3.825 um, 16.07 um2 |
| bounding box, with the shared tap implant and well | 4.20 x 4.39 um, 18.44 um2 (signoff's cell8t.area_um2) |

The boundary is that of build/gds/cell8t.gds written by `make all` at fef1c71, and the bounding box is the figure of `signoff run signoff/sram8t.toml` at the same commit.

The stretch row cell_area asks for at most 8 um2 and is missed. Placing the read stack beside the latch costs 1.35 um of width, and the taps, the poly contacts of the word line, the stacked cross-coupling contacts and the 0.94 um pull-up set the height. The QB line runs over the WBLB contacts of PG2 to the gate of RD, and the generator keeps it 0.17 um of li clear of them, which sets the height of a cell with a wide PG and a narrow PD. A compacted layout is left for later and is listed in signoff/pending.

Each dimension of the boundary is held by a rule or a device, as the generator places them. The widths that fit in the last two rows were found by asking `cell8t.footprint` for every width of the menu with the other devices at today's sizes, at fef1c71.

| dimension | held by |
|---|---|
| width, latch part (2.85 um) | half of difftap.3 at each edge, the contacted diffusion ends (licon.5c, licon.1, licon.11), the PG and PD gate lengths, poly.4 and poly.7 between the PG gate and the PD gate, and the cross-coupling poly contacts between the PD gates (poly.2, licon.8a) |
| width, read stack (1.35 um) | difftap.3 to the latch diffusion, the two contacted ends of the stack, RA and RD lengths and poly.2 between their gates |
| height (3.825 um, the array pitch) | the p-tap and n-tap strips shared with the neighbours (0.26 um each, half inside), licon.9 and licon.14 around the WWL poly contact, the PD width, the two stacked cross-coupling contacts (licon.8, poly.2), licon.9 to the pull-up diffusion, the PU width, and difftap.3 from it to the n-tap |
| PG width | up to 1.06 um fits in the n-diffusion strip, so 0.75 um costs no height. 1.18 um adds 0.11 um of height |
| read stack width | up to 0.59 um beside today's latch. From 0.67 um the RWL track has no room above the WWL track, and at 0.94 um the RWL contact has no room under the stack, so the generator refuses both. The spec's menu stops at 0.67 um |

## Figures

All figures come from `signoff run signoff/sram8t.toml` at commit fef1c71 on eight cores (2026-12-27), on the extracted cell with resistance and capacitance. The cell is that of 11316e8. The hold SNM is the side of the largest square in the smaller closed lobe of the butterfly, with WWL and RWL low. The write margin is VDD minus the word-line voltage at which the cell flips, taken from the harder of the two writes (Q from 1 to 0 and Q from 0 to 1). The retention voltage is described in its own section below.

| corner | process | VDD (V) | temperature (C) | hold SNM (mV) | write margin (mV) | retention (mV) |
|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | 517.35 | 396.29 | 90 |
| ss | ss | 1.08 | 85 | 475.00 | 301.79 | 90 |
| ff | ff | 1.32 | 85 | 561.68 | 488.32 | 90 |
| sf | sf | 1.08 | -40 | 376.51 | 462.79 | 320 |
| fs | fs | 1.08 | 85 | 452.25 | 230.30 | 180 |
| fs_cold | fs | 1.08 | -40 | 486.46 | 235.77 | 170 |

| mismatch row | corner | samples | least (mV) | mean (mV) | standard deviation (mV) | greatest (mV) | bound (mV) |
|---|---|---|---|---|---|---|---|
| hold_snm_mc | tt | 40 | 464.56 | 502.0 | 15.5 | 532.02 | at least 150 |
| hold_snm_mc | sf | 40 | 319.80 | 360.3 | 17.5 | 397.54 | at least 150 |
| write_margin_mc | fs_cold | 40 | 175.27 | 224.0 | 18.0 | 262.77 | at least 150 |

The read-disturb row is held on a row of sixteen cells with the footer, and doc/footer.md gives its figures (43.52 mV at sf against 50 mV in the same run).

After read disturb, the write rows keep the least margin. The worst write sample at fs_cold (sample 14) keeps 25.27 mV over the bound, and its mean less three standard deviations there is 169.9 mV. The nominal write margin at fs keeps 80.30 mV, and the hold rows keep at least 169.8 mV. At the corners that bind, the equations and the schematic bench of `sevit size cell` gave a hold SNM of 373.1 mV at sf, against 376.51 mV here, and a write margin of 230.6 mV (equations) and 229.8 mV (bench) at fs, against 230.30 mV (doc/sizing.md). The planted fault pullup_4x widens both pull-ups fourfold (3.76/0.25 um). In the same run it leaves 142.79 mV at fs and 148.27 mV in sample 14 at fs_cold, so both of its fault entries are caught, by a few millivolts.

## Retention and the crossings of the ranges

The data retention voltage is the lowest supply at which the cell still holds both states. benches/retention.sp lowers VDD from the corner's supply to 50 mV in 10 mV steps within one run, with both word lines low and the write bit lines, RBL and VVSS following VDD. At every step it writes the hold butterfly, and `python3 -m sevit.retention` measures the closed lobes with the code of the hold SNM. A step holds if the curves cross at least three times and both closed lobes hold a square of at least 1 mV. A half whose read node ends no lower than it starts has no gain, and its step holds nothing. On the extracted cell this happened at 50 mV in one sample at sf (seed 20022), where the read node falls by about 2 mV and solver noise of 3 mV at the first points made it end higher than it started. drv_mv is the lowest supply of the unbroken run of holding steps from the top, and a cell that holds at 50 mV or fails at its own supply gives no figure and fails the run.

Near the retention voltage the devices carry femtoamperes at -40 C, and three settings of the bench follow from that.

- gmin is 1e-15 S, the value of the fit tables. ngspice's default of 1 pS puts a plateau into each inverter curve. With the default, the extracted cell's figure at sf rose from 380 to 450 mV in a run at commit 48001fb, when the free node was still loaded as described next.
- The free node of each half is tied to its source through 1e18 ohm. Until commit 647870d this was the 1 Tohm of hold.sp, which draws 1 pA at 1 V, more than the devices carry at -40 C. It held the schematic's figure at sf at 380 mV where the cell holds down to 220 mV, and the one at fs_cold at 160 mV against 230 mV. The cell equations of doc/fit.md, which have no such resistor, gave the right figures first.
- ngspice takes a hundred gmin steps and a hundred source steps. On the extracted cell at sf and fs_cold the operating point at the start of each sweep fails Newton's method and both kinds of stepping, and ngspice finds it by its transient fallback, which signoff notes. Points inside a sweep fail as well. With the default ten steps the free node jumped by up to 96 mV within one sweep and the curves crossed up to 111 times, so the figures (310 mV at sf, 210 mV at fs_cold) followed the noise. A tighter reltol and vntol, a larger itl2, a finer sweep, pivtol and rshunt did not help in copies of the deck at commit 647870d. The hundred steps leave the schematic's figures where they were.

The 1 mV square is far above the numerical noise of the butterfly. On the schematic at tt we ran the bench from 0.12 V down with reltol from 1e-3 to 1e-6 and with four times the sweep points, and the lobes at 0.12, 0.11 and 0.10 V moved by less than 1 uV. The square is not a noise margin, so drv_mv is a dc figure.

At the starting sizes the extracted figures at sf and fs_cold stood 20 mV above the schematic's (240 against 220 mV, and 250 against 230 mV). In each, one step fails with five to eight crossings where its neighbours hold smooth lobes. At sf the extracted lobes are 12.6 mV at 0.24 V, then the step at 0.23 V fails, and 3.9 mV follow at 0.22 V. The schematic's lobes there are 12.58, 8.03 and 3.89 mV. We take the failed steps as numerical. They err towards a higher retention voltage, and the stretch row was set by fs at 350 mV, where the extracted and schematic figures agreed and no operating point needed the fallback. The mismatch samples at sf and at ss at -40 C below carry the same roughness.

Today's cell shows the same pattern at sf, where `signoff run` at fef1c71 gives 320 mV. Read step by step with `sevit.retention.series`, the extracted butterfly holds lobes of 19.2 mV at 0.32 V, the step at 0.31 V fails with eight crossings and one lobe of zero, and the steps below hold again with five crossings and 9.9 mV at 0.30 V and three crossings down to 0.28 V (3.4 and 2.0 mV). No step holds from 0.27 V down. drv_mv takes the unbroken run from the top, so the figure is 320 mV, and without the failed step it would be 280 mV. Both lie far under the 500 mV of the stretch row.

On the schematic of the starting cell at tt the lobes are 21.24 mV at 0.15 V, 7.24 mV at 0.12 V, 3.09 mV at 0.11 V and 0.09 mV at 0.10 V, and the curves cross once at 0.09 V, so drv_mv is 110 mV (`sevit bench retention` at commit ec7a3ae). tests/test_retention_bench.py holds this, on the starting sizes, against a transient of two cells, one storing 0 and one storing 1 (tests/cases/retention_transient.sp, with the same gmin). VDD is lowered in 10 us, held for 60 ms and restored in 1 ms. The rows below were run at commit ec7a3ae. At 100 mV both cells kept their values as well, so the 1 mV square of the bench places drv_mv one step above the lowest supply that a slow transient survives.

| low supply (mV) | cell storing 0, Q and QB at the end of the hold (mV) | cell storing 1, Q and QB (mV) | after the restore |
|---|---|---|---|
| 130, drv_mv + 20 | 20.2, 129.7 | 129.7, 20.2 | both values kept |
| 110, drv_mv | 40.1, 108.8 | 108.8, 40.1 | both values kept |
| 100, drv_mv - 10 | 69.2, 93.2 | 93.3, 68.8 | both values kept |
| 90, drv_mv - 20 | 76.5, 76.6 | 76.6, 76.5 | the nodes had met, and both cells came back with Q high |

The restore matters as well. In a copy of the deck with the restore shortened to 10 us (commit 8d6ed40), both cells came back with the opposite value from 0.11 V, and the cell storing 0 came back as 1 from 0.10 V, while from 0.12 V both kept their values. A supply switch that restores a retained array must therefore ramp slowly, and 1 ms was enough at tt.

<!-- begin: written by doc/cell8t_corners.py at commit fef1c71; do not edit -->
Retention voltage over mismatch, 40 samples a corner:

| process | VDD (V) | temperature (C) | samples | seeds | least (mV) | mean (mV) | standard deviation (mV) | greatest (mV) | seed of the greatest |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 40 | 20001 to 20040 | 80 | 122.2 | 22.0 | 160.0 | 20014 |
| sf | 1.08 | -40 | 40 | 20001 to 20040 | 270 | 319.5 | 21.9 | 360.0 | 20014 |
| fs | 1.08 | 85 | 40 | 20001 to 20040 | 150 | 208.2 | 27.8 | 260.0 | 20007 |
| ss | 1.08 | -40 | 40 | 20001 to 20040 | 210 | 238.2 | 16.5 | 280.0 | 20008 |

Hold, write and retention at the crossings of the supply and temperature ranges:

| process | VDD (V) | temperature (C) | hold SNM (mV) | hold crossings | write margin (mV) | retention (mV) |
|---|---|---|---|---|---|---|
| ss | 1.08 | -40 | 461.9 | 3 | 324.8 | 240.0 |
| ff | 1.08 | 85 | 458.1 | 3 | 341.3 | 90.0 |
| ff | 1.32 | -40 | 542.9 | 3 | 499.8 | 170.0 |
| sf | 1.08 | 85 | 407.5 | 3 | 421.8 | 180.0 |
| sf | 1.32 | -40 | 471.2 | 3 | 569.3 | 320.0 |
| fs | 1.32 | -40 | 612.5 | 3 | 373.8 | 170.0 |
<!-- end: written by doc/cell8t_corners.py -->

![retention voltage over mismatch](cell8t_retention.png)

The mismatch and crossing runs are outside CI. `python doc/cell8t_corners.py --jobs 5` ran them on the tree of commit fef1c71 on eight cores, beside a signoff run and a CI run, in 63 minutes, one ngspice process and run folder a job under build/corners/. Its netlist was a copy of the cell that `signoff run signoff/sram8t.toml` extracted with resistance and capacitance at the same commit (`--netlist`). The samples use the kit's mismatch sections with seeds 20001 to 20040, apart from the seeds 1 to 40 of signoff's samples and the 30001 on of `sevit size`. Every run uses the typical resistor and capacitor models, and every bench here is a dc sweep.

The retention voltage of an array is that of its worst cell. Sizing does not bind it. The cold corners with the slow PMOS give the highest figures: sf at -40 C has a mean of 319.5 mV and a worst sample of 360 mV (seed 20014), and ss at -40 C, a crossing that the limits file does not run, 238.2 and 280 mV. tt and fs at 85 C stand lower, with worst samples of 160 and 260 mV. The 500 mV of the stretch row lies 8.2 standard deviations above the mean at sf. That distance extrapolates from 40 samples, and no larger sample was run.

At sf and at ss at -40 C, 13 of the 40 samples each hold again at some step below the first step that fails, as the nominal cell does at sf. Between the two lie 1 to 20 failed steps at sf and 1 or 2 at ss. Where those steps fail for numerical reasons the figure errs high, and no sample was examined for that. tt and fs have no such sample. We counted them by reading the step files of the same run with `sevit.retention.series`.

At the crossings every binding row holds. The least hold SNM is 407.5 mV (sf, 85 C, 1.08 V) and the least write margin 324.8 mV (ss, -40 C, 1.08 V), against 150 mV each. Against the nominal corners of `signoff run` at fef1c71, cold raises the retention voltage at sf (320 mV at -40 C against 180 mV at 85 C, both at 1.08 V), at ss (240 against 90 mV at 1.08 V) and at ff (170 against 90 mV at 1.32 V). At fs it moves little (170 mV at -40 C and 1.32 V, 180 mV at 85 C and 1.08 V).

## Read, N-curve, read current and leakage

These benches carry no row of the specification, so signoff does not run them. `sevit bench read ncurve` runs them at every corner of the limits file, and doc/cell8t_figures.py runs them together with the two decks of tests/cases and writes the tables below and the plots beside this file. The tables and plots here were written by `python doc/cell8t_figures.py` on 2026-12-27, at the commit that the block names. All of them run on the schematic netlist, in ngspice's HSPICE mode as signoff runs its benches.

The read butterfly is the hold butterfly with RWL at VDD, VVSS at 0 and RBL at VDD. The read stack only sees QB on the gate of RD, which draws no current at dc, so the read SNM equals the hold SNM. On the schematic the two agree to the printed 0.01 mV at all six corners. A 6T cell would lose its read margin here, and that is the point of the decoupled read.

The N-curve is taken with WWL at VDD and both write bit lines at VDD, the state of a cell on a written row whose column is not written. Q is swept from 0 to VDD by a source, and the current is the current that the source pushes into Q. The curve crosses zero at the stable state A (Q low), the metastable point B and the stable state C (Q high). At sf it crosses five times, because it turns positive once more between B and C. A is then the first crossing, B the first later crossing where the current falls through zero, and C the last crossing (design review R-5).

| figure | definition | sign |
|---|---|---|
| svnm_mv | B - A, the static voltage noise on Q that flips a cell holding Q low | positive |
| sinm_ua | the largest current into Q between A and B, the static current noise that flips a cell holding Q low | positive |
| wtv_mv | C - B, the voltage by which a write of 0 must pull Q down from C | positive |
| wti_ua | the least current into Q between B and C. A write of 0 must draw more than this out of Q | negative |
| crossings | zero crossings of the current, currents under 10 pA counted as zero | |

The read current is the current that RBL delivers with RWL at VDD, VVSS at 0 and Q at 0, so that QB holds RD on. RX is the node between RA and RD. The leakage is the current that one cell returns through VSS in standby, with WWL and RWL low and the bit lines, RBL and VVSS at VDD. It is all the cell draws from those lines and VDD together. The leakage deck lowers gmin to 1e-15 S, because ngspice's default of 1 pS puts 1.2 pA across every reverse-biased junction at 1.2 V, several times the 0.17 pA that the cell leaks at tt.

<!-- begin: written by doc/cell8t_figures.py at commit fef1c71; do not edit -->
Read and hold SNM, same netlist and corner:

| corner | VDD (V) | temperature (C) | hold SNM (mV) | read SNM (mV) | read - hold (mV) | read crossings |
|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 507.05 | 507.05 | +0.00 | 3 |
| ss | 1.08 | 85 | 470.47 | 470.47 | +0.00 | 3 |
| ff | 1.32 | 85 | 544.86 | 544.86 | +0.00 | 3 |
| sf | 1.08 | -40 | 373.09 | 373.09 | +0.00 | 3 |
| fs | 1.08 | 85 | 449.30 | 449.30 | +0.00 | 3 |
| fs_cold | 1.08 | -40 | 484.48 | 484.48 | +0.00 | 3 |

N-curve with the write port half-selected:

| corner | VDD (V) | temperature (C) | crossings | A (mV) | B (mV) | C (mV) | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 3 | 185.0 | 569.8 | 1200.0 | 384.9 | 64.06 | 630.2 | -2.155 |
| ss | 1.08 | 85 | 3 | 145.8 | 526.7 | 1080.0 | 380.9 | 32.31 | 553.3 | -1.707 |
| ff | 1.32 | 85 | 3 | 253.8 | 634.6 | 1320.0 | 380.8 | 95.04 | 685.4 | -7.486 |
| sf | 1.08 | -40 | 5 | 147.4 | 382.0 | 1080.0 | 234.6 | 54.04 | 698.0 | -0.389 |
| fs | 1.08 | 85 | 3 | 137.3 | 589.6 | 1080.0 | 452.3 | 28.64 | 490.4 | -3.884 |
| fs_cold | 1.08 | -40 | 3 | 112.4 | 555.9 | 1080.0 | 443.5 | 24.02 | 524.1 | -0.724 |

Read current of the RA-RD stack (tests/cases/read_current.sp):

| corner | VDD (V) | temperature (C) | read current (uA) | RX (mV) |
|---|---|---|---|---|
| tt | 1.20 | 27 | 41.47 | 197.0 |
| ss | 1.08 | 85 | 17.35 | 149.7 |

Standby leakage of one cell, VVSS at VDD (tests/cases/leakage.sp):

| corner | VDD (V) | temperature (C) | Q = 0 (pA) | Q = 1 (pA) |
|---|---|---|---|---|
| tt | 1.20 | 27 | 0.173 | 0.171 |
| ff | 1.32 | 85 | 30 | 30 |
| fs | 1.08 | 85 | 9.1 | 8.98 |
<!-- end: written by doc/cell8t_figures.py -->

![hold butterfly at tt](cell8t_hold.png) ![read butterfly at tt](cell8t_read.png)

![N-curve at tt](cell8t_ncurve.png)

## Benches

| bench | figure | method |
|---|---|---|
| benches/hold.sp | snm_mv, snm_low_mv, snm_high_mv, crossings | Q and then QB forced through a switched 1 ohm resistor, one cell for both halves, squares found by `python3 -m sevit.snm` |
| benches/read.sp | the same, and rbl_ua | as hold.sp with RWL at VDD and VVSS at 0. rbl_ua is the RBL current at Q = 0 of the first sweep, which shows that the read port conducts |
| benches/ncurve.sp | svnm_mv, sinm_ua, wtv_mv, wti_ua, crossings, and the crossings a_mv, b_mv, c_mv | dc sweep of a source on Q in 1 mV steps, `python3 -m sevit.ncurve` on the current into Q |
| benches/write.sp | trip_q1_mv, trip_q0_mv, trip_mv, margin_mv | dc sweep of WWL for each write, the second after a reset that changes the stored state and bit lines, and a check that the resting supply current is unchanged across the resets |
| benches/retention.sp | drv_mv, drv_snm_low_mv, drv_snm_high_mv, steps | the hold butterfly at every 10 mV step of VDD from the corner's supply down to 50 mV in one run, the lines at VDD following it, and `python3 -m sevit.retention` on the steps |
| benches/disturb.sp | excursion_mv, dip_mv, lift_mv and where the worst was found | 32 reads of four words on a row of sixteen cells and one footer, described in doc/footer.md |
| tests/cases/read_current.sp | iread_ua, rx_mv | operating point with Q = 0 |
| tests/cases/leakage.sp | leak_q0_pa, leak_q1_pa | operating point of two cells, one for each stored value, each returning through its own VSS source |

The hold SNM is measured only inside closed lobes. sevit.snm finds where the two halves of the butterfly cross, and each lobe runs from the middle crossing to the outer crossing that closes it. Beyond the outer crossings the curves part again, and a square placed there would stand for a state that the cell cannot hold. A cell whose curves cross fewer than three times is monostable, so its SNM is zero. Where they cross more than three times, the first and the last closed lobe are measured, because those hold the two stored states. Gaps under 10 uV count as zero. A touch of the two curves is then no crossing, and a lobe that reaches the rail at the edge of the sweep is closed there.

At low supply the rule decides the figure. We ran benches/hold.sp on the schematic of the starting cell at tt and 27 C, as tests/test_snm_benches.py still runs it, at commit 9bdbac9. The butterfly crosses three times at 0.15 V, with lobes of 6.43 mV, and once at 0.12 V, where the SNM is zero. On the same curves the code of commit 531c428, which took the widest gap anywhere along the axis, gave 8.84 mV at 0.15 V and 14.81 mV at 0.12 V. hold.sp keeps ngspice's default gmin of 1 pS and its 1 Tohm loop cut, which bend the curves at such supplies. The retention bench, with neither, gives lobes of 21.24 mV at 0.15 V, and its curves cross three times down to 0.10 V.

The tests compare each bench at tt on the schematic netlist with a second method and require agreement within 5 %. At commit 0221b40 the butterfly gave 514.4 mV in both lobes and series noise sources in the closed latch flipped it at 514.2 mV. The dc sweep put the write trip at 748.2 mV in both directions, and a WWL ramp over 2 us flipped the cell at 750.8 mV (Q from 1 to 0) and 749.9 mV (Q from 0 to 1). tests/test_write_bench.py also widens one pull-up at a time and checks that margin_mv follows the harder write in either order.

The benches added with the N-curve were checked the same way on the schematic, by the tests named in the table. The figures come from runs at commit 0f85abe, those of the SINM and WTI row from a run at commit bab0f58, and those of the RX row from the steps of that test, run at commit bc6562c, where it was added. The leakage row is from today's cell, the bench figures from `python doc/cell8t_figures.py` at fef1c71 and the second method from the functions of tests/test_cell_currents.py on the fit tables of `make fit` at the same commit.

| figure | bench | second method | agreement |
|---|---|---|---|
| read SNM, tt | 514.44 mV in both lobes | series noise sources in the closed latch with RWL at VDD and VVSS at 0 flip it at 514.25 mV (tests/test_snm_benches.py) | within 5 % |
| N-curve A, B, C, tt | 228.0, 580.3 and 1200.0 mV | the points where the two halves of the butterfly with WWL at VDD meet: 228.0, 580.3 and 1200.0 mV (tests/test_ncurve_bench.py) | within 5 mV |
| N-curve A, B, C, sf | 174.2, 364.9 and 1080.0 mV, five crossings | 174.2, 364.9 and 1080.0 mV, five meeting points | within 5 mV |
| N-curve SINM and WTI, tt and sf | 45.53 and -0.815 uA at tt, 40.30 and -0.690 uA at sf | the current of PD1 less those of PG1 and PU1, from the fit tables at the bench's Q and QB: 45.53 and -0.814 uA at tt, 40.30 and -0.690 uA at sf | within 5 % |
| read current, tt and ss | 41.47 and 17.35 uA | I_RA I_RD / (I_RA + I_RD) from the saturation currents of the fit tables: 40.66 and 19.34 uA (tests/test_cell_currents.py) | within 20 % |
| RX, tt and ss | 196.95 and 149.69 mV | the node where the currents of RA (source raised by RX) and RD (in its linear region) from the fit tables are equal: 196.94 and 149.69 mV, carrying 41.47 and 17.35 uA (tests/test_cell_currents.py) | within 5 % |
| leakage, tt, ff and fs | 0.173, 29.96 and 9.10 pA with Q = 0 | the off currents of PU1, PD2 and PG1 and the junctions of both diffusions of PG2, RA and RD at VDD, from the fit tables: 0.173, 29.96 and 9.10 pA, and the same for Q = 1 with PU2, PD1 and PG2 off and PG1 idle (tests/test_cell_currents.py) | within 25 % |

The stack estimate treats both read devices as saturated. In the cell RD runs in its linear region with RX at 197 mV (tt), and RA runs with its source raised by that much, so the simulated current is 2 % above the estimate at tt and 10 % below it at ss. The three off currents alone fall 7 % short of the cell's leakage at tt and ff and 22 % at fs. The rest is the leakage of the idle diffusions that hold VDD against the substrate, and with it the sum comes within 1.4 % of the bench for both stored values.
