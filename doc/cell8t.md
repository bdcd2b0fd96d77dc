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

`sevit size cell --spec spec/cell8t.toml` chose the sizes together with the row footer's and wrote them into xschem/cell8t.sch at commit 5ab2c04. doc/sizing.md gives the run. The layout reads the sizes from the netlist that xschem writes.

| device | model | W (um) | L (um) | drain, gate, source | what holds the size |
|---|---|---|---|---|---|
| PU1, PU2 | sky130_fd_pr__pfet_01v8 | 1.06 | 0.18 | Q, QB, VDD / QB, Q, VDD | read_disturb at sf: the pull-up restores QB while RD draws its channel charge from it. The width costs write margin and cell height |
| PD1, PD2 | sky130_fd_pr__nfet_01v8 | 0.67 | 0.15 | Q, QB, VSS / QB, Q, VSS | a wider pull-down raises the cell's height less than its gate area, and holds the write margin with PG |
| PG1, PG2 | sky130_fd_pr__nfet_01v8 | 1.06 | 0.15 | WBL, WWL, Q / WBLB, WWL, QB | write_margin_mc at fs_cold against the wide pull-up, the mean less three standard deviations of our samples |
| RA | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 | RBL, RWL, RX | the least W and L. The stack gives 17.35 uA at ss against the 1.94 uA floor of spec/cell8t.toml |
| RD | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 | RX, QB, VVSS | as RA, with which it shares its diffusion. A wider RD would draw more charge from QB |

Before read disturb joined the sizing, the cell had PU 0.42/0.18, PD 0.42/0.15 and PG 0.75/0.15 um (commit 6d8035d), 13.167 um2 at the array pitch. It dipped QB by 47.95 mV at sf on the extracted row with the plan's footer, 2 mV inside the bound, and the plan's footer could not serve the all-0 read or park VVSS at sf (doc/footer.md).

## Layout

The cell is drawn by sevit/layout/cell8t.py under the kit's ordinary logic rules. The latch occupies the left 2.85 um, with the n-diffusion of PG1, PD1, PD2 and PG2 in one strip and the two pull-ups in one strip above it. The cross-coupling is made in local interconnect through two poly contacts placed one above the other between the gates. The read stack is a separate low-threshold strip to the right of the latch, and RD takes QB through local interconnect.

The horizontal lines are on met2. From the bottom edge up they are the VSS rail, WWL, RWL, a VSS shield track, VVSS and the VDD rail on the top edge. The shield is tied to the VSS rail by a met1 strap in the middle of the cell. It holds the coupling between RWL and VVSS to 0.011 fF a cell, against 0.389 fF when the two ran side by side, and doc/footer.md gives the read-disturb figures of both.

The p-tap runs along the bottom edge and the n-tap along the top edge, so that a cell mirrored about either edge shares the tap, the supply rail and the well. The left and right edges carry no shared shapes, and every layer keeps half its spacing rule to them. build/gds/cell8t_2x2.gds repeats the cell in a 2x2 array mirrored about both edges, and signoff checks that array as a cell of its own.

| figure | value |
|---|---|
| boundary, the array pitch | 4.20 x 4.025 um, 16.91 um2 |
| bounding box, with the shared tap implant and well | 19.28 um2 (signoff's cell8t.area_um2) |

The stretch row cell_area asks for at most 8 um2 and is missed. Placing the read stack beside the latch costs 1.35 um of width, and the taps, the poly contacts of the word line, the stacked cross-coupling contacts and the 1.06 um pull-up set the height. The QB line runs over the WBLB contacts of PG2 to the gate of RD, and the generator keeps it 0.17 um of li clear of them, which sets the height of a cell with a wide PG and a narrow PD. A compacted layout is left for later and is listed in signoff/pending.

Each dimension of the boundary is held by a rule or a device, as the generator places them:

| dimension | held by |
|---|---|
| width, latch part (2.85 um) | half of difftap.3 at each edge, the contacted diffusion ends (licon.5c, licon.1, licon.11), the PG and PD gate lengths, poly.4 and poly.7 between the PG gate and the PD gate, and the cross-coupling poly contacts between the PD gates (poly.2, licon.8a) |
| width, read stack (1.35 um) | difftap.3 to the latch diffusion, the two contacted ends of the stack, RA and RD lengths and poly.2 between their gates |
| height (4.025 um, the array pitch) | the p-tap and n-tap strips shared with the neighbours (0.26 um each, half inside), licon.9 and licon.14 around the WWL poly contact, the PD width, the two stacked cross-coupling contacts (licon.8, poly.2), licon.9 to the pull-up diffusion, the PU width, and difftap.3 from it to the n-tap |
| PG width | up to 1.0 um inside the n-diffusion strip's room, so 0.75 um costs no height |
| read stack width | the spec's menu stops at 0.67 um, because the cell of the plan's sizes has no room for the RWL contact under the stack from 0.75 um on. Today's taller cell has room up to 0.94 um |

## Figures

All figures come from `signoff run signoff/sram8t.toml` at commit 5ab2c04 on eight cores (2026-12-26), on the extracted cell with resistance and capacitance. The hold SNM is the side of the largest square in the smaller closed lobe of the butterfly, with WWL and RWL low. The write margin is VDD minus the word-line voltage at which the cell flips, taken from the harder of the two writes (Q from 1 to 0 and Q from 0 to 1). The retention voltage is described in its own section below.

| corner | process | VDD (V) | temperature (C) | hold SNM (mV) | write margin (mV) | retention (mV) |
|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | 530.17 | 376.80 | 120 |
| ss | ss | 1.08 | 85 | 470.75 | 281.29 | 160 |
| ff | ff | 1.32 | 85 | 551.66 | 457.82 | 200 |
| sf | sf | 1.08 | -40 | 397.89 | 429.79 | 150 |
| fs | fs | 1.08 | 85 | 412.36 | 221.30 | 330 |
| fs_cold | fs | 1.08 | -40 | 463.66 | 231.28 | 200 |

| mismatch row | corner | samples | least (mV) | mean (mV) | standard deviation (mV) | greatest (mV) | bound (mV) |
|---|---|---|---|---|---|---|---|
| hold_snm_mc | tt | 40 | 492.88 | 518.3 | 10.3 | 534.05 | at least 150 |
| hold_snm_mc | sf | 40 | 346.96 | 383.6 | 15.7 | 418.07 | at least 150 |
| write_margin_mc | fs_cold | 40 | 188.28 | 222.8 | 12.9 | 252.28 | at least 150 |

The read-disturb row is held on a row of sixteen cells with the footer, and doc/footer.md gives its figures (39.04 mV at sf against 50 mV in the same run).

The cell keeps 38.3 mV over the bound in signoff's worst write sample at fs_cold, and its mean less three standard deviations there is 184.1 mV. Every other row of the cell keeps at least 71 mV. The equations and the schematic benches agree with these figures to within 3 mV at the nominal corners (doc/sizing.md). A fourfold pull-up, the planted fault pullup_4x (4.24/0.18 um), leaves 127.3 mV at fs and 142.8 mV in the worst sample at fs_cold, so both of its fault entries are caught. With the pull-up of 6d8035d neither was.

The wider devices leak less than those of 6d8035d, so the nominal retention voltage at fs fell from 430 to 330 mV. The first sized cell had given up 46 mV of nominal write margin for 12 % less gate area against the plan's starting cell, and the pull-up of today's cell costs about as much again at fs (221.3 mV against 244.3 mV at 6d8035d).

## Retention and the crossings of the ranges

The data retention voltage is the lowest supply at which the cell still holds both states. benches/retention.sp lowers VDD from the corner's supply to 50 mV in 10 mV steps within one run, with both word lines low and the write bit lines, RBL and VVSS following VDD. At every step it writes the hold butterfly, and `python3 -m sevit.retention` measures the closed lobes with the code of the hold SNM. A step holds if the curves cross at least three times and both closed lobes hold a square of at least 1 mV. A half whose read node ends no lower than it starts has no gain, and its step holds nothing. On the extracted cell this happened at 50 mV in one sample at sf (seed 20022), where the read node falls by about 2 mV and solver noise of 3 mV at the first points made it end higher than it started. drv_mv is the lowest supply of the unbroken run of holding steps from the top, and a cell that holds at 50 mV or fails at its own supply gives no figure and fails the run.

Near the retention voltage the devices carry femtoamperes at -40 C, and three settings of the bench follow from that.

- gmin is 1e-15 S, the value of the fit tables. ngspice's default of 1 pS puts a plateau into each inverter curve. With the default, the extracted cell's figure at sf rose from 380 to 450 mV in a run at commit 48001fb, when the free node was still loaded as described next.
- The free node of each half is tied to its source through 1e18 ohm. Until commit 647870d this was the 1 Tohm of hold.sp, which draws 1 pA at 1 V, more than the devices carry at -40 C. It held the schematic's figure at sf at 380 mV where the cell holds down to 220 mV, and the one at fs_cold at 160 mV against 230 mV. The cell equations of doc/fit.md, which have no such resistor, gave the right figures first.
- ngspice takes a hundred gmin steps and a hundred source steps. On the extracted cell at sf and fs_cold the operating point at the start of each sweep fails Newton's method and both kinds of stepping, and ngspice finds it by its transient fallback, which signoff notes. Points inside a sweep fail as well. With the default ten steps the free node jumped by up to 96 mV within one sweep and the curves crossed up to 111 times, so the figures (310 mV at sf, 210 mV at fs_cold) followed the noise. A tighter reltol and vntol, a larger itl2, a finer sweep, pivtol and rshunt did not help in copies of the deck at commit 647870d. The hundred steps leave the schematic's figures where they were.

The 1 mV square is far above the numerical noise of the butterfly. On the schematic at tt we ran the bench from 0.12 V down with reltol from 1e-3 to 1e-6 and with four times the sweep points, and the lobes at 0.12, 0.11 and 0.10 V moved by less than 1 uV. The square is not a noise margin, so drv_mv is a dc figure.

At the starting sizes the extracted figures at sf and fs_cold stood 20 mV above the schematic's (240 against 220 mV, and 250 against 230 mV). In each, one step fails with five to eight crossings where its neighbours hold smooth lobes. At sf the extracted lobes are 12.6 mV at 0.24 V, then the step at 0.23 V fails, and 3.9 mV follow at 0.22 V. The schematic's lobes there are 12.58, 8.03 and 3.89 mV. We take the failed steps as numerical. They err towards a higher retention voltage, and the stretch row was set by fs at 350 mV, where the extracted and schematic figures agreed and no operating point needed the fallback. The mismatch samples at sf and at -40 C below may carry the same roughness.

On the schematic of the starting cell at tt the lobes are 21.24 mV at 0.15 V, 7.24 mV at 0.12 V, 3.09 mV at 0.11 V and 0.09 mV at 0.10 V, and the curves cross once at 0.09 V, so drv_mv is 110 mV (`sevit bench retention` at commit ec7a3ae). tests/test_retention_bench.py holds this, on the starting sizes, against a transient of two cells, one storing 0 and one storing 1 (tests/cases/retention_transient.sp, with the same gmin). VDD is lowered in 10 us, held for 60 ms and restored in 1 ms. The rows below were run at commit ec7a3ae. At 100 mV both cells kept their values as well, so the 1 mV square of the bench places drv_mv one step above the lowest supply that a slow transient survives.

| low supply (mV) | cell storing 0, Q and QB at the end of the hold (mV) | cell storing 1, Q and QB (mV) | after the restore |
|---|---|---|---|
| 130, drv_mv + 20 | 20.2, 129.7 | 129.7, 20.2 | both values kept |
| 110, drv_mv | 40.1, 108.8 | 108.8, 40.1 | both values kept |
| 100, drv_mv - 10 | 69.2, 93.2 | 93.3, 68.8 | both values kept |
| 90, drv_mv - 20 | 76.5, 76.6 | 76.6, 76.5 | the nodes had met, and both cells came back with Q high |

The restore matters as well. In a copy of the deck with the restore shortened to 10 us (commit 8d6ed40), both cells came back with the opposite value from 0.11 V, and the cell storing 0 came back as 1 from 0.10 V, while from 0.12 V both kept their values. A supply switch that restores a retained array must therefore ramp slowly, and 1 ms was enough at tt.

<!-- begin: written by doc/cell8t_corners.py at commit 5ab2c04 with local changes; do not edit -->
Retention voltage over mismatch, 40 samples a corner:

| process | VDD (V) | temperature (C) | samples | seeds | least (mV) | mean (mV) | standard deviation (mV) | greatest (mV) | seed of the greatest |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 40 | 20001 to 20040 | 90 | 143.5 | 23.3 | 180.0 | 20002 |
| sf | 1.08 | -40 | 40 | 20001 to 20040 | 130 | 193.2 | 23.1 | 240.0 | 20020 |
| fs | 1.08 | 85 | 40 | 20001 to 20040 | 300 | 358.8 | 25.4 | 400.0 | 20002 |
| ss | 1.08 | -40 | 40 | 20001 to 20040 | 90 | 147.5 | 18.8 | 180.0 | 20023 |

Hold, write and retention at the crossings of the supply and temperature ranges:

| process | VDD (V) | temperature (C) | hold SNM (mV) | hold crossings | write margin (mV) | retention (mV) |
|---|---|---|---|---|---|---|
| ss | 1.08 | -40 | 479.2 | 3 | 302.3 | 140.0 |
| ff | 1.08 | 85 | 449.0 | 3 | 307.3 | 200.0 |
| ff | 1.32 | -40 | 559.5 | 3 | 480.3 | 70.0 |
| sf | 1.08 | 85 | 439.4 | 3 | 379.8 | 80.0 |
| sf | 1.32 | -40 | 489.2 | 3 | 545.3 | 150.0 |
| fs | 1.32 | -40 | 600.7 | 3 | 374.8 | 200.0 |
<!-- end: written by doc/cell8t_corners.py -->

![retention voltage over mismatch](cell8t_retention.png)

The mismatch and crossing runs are outside CI. `python doc/cell8t_corners.py --jobs 5` ran them on the tree of commit 5ab2c04 on five of eight cores, beside other runs, in about 47 minutes, one ngspice process and run folder a job under build/corners/, on the cell that `signoff run signoff/sram8t.toml` extracted with resistance and capacitance at the same commit. The samples use the kit's mismatch sections with seeds 20001 to 20040, apart from the seeds 1 to 40 of signoff's samples and the 30001 on of `sevit size`. Every run uses the typical resistor and capacitor models, and every bench here is a dc sweep.

The retention voltage of an array is that of its worst cell. Sizing does not bind it, but the wider devices of today's cell leak less than those of 6d8035d, so fs at 85 C moved from 430 to 330 mV nominal and its samples from a mean of 461 mV to 359 mV. The worst sample needs 400 mV (seed 20002), under the 500 mV of the stretch row, where 6 of 40 samples of the cell of 6d8035d needed more. With a normal spread of 25.4 mV, a cell exceeds 500 mV with a chance of about 1e-8, so a 16x16 tile would hold one with a chance of a few in a million. That estimate extrapolates from 40 samples and was not simulated. The other corners stand well under the row: the worst samples need 180 mV at tt, 240 mV at sf and 180 mV at ss at -40 C. We sample ss at -40 C as well, a crossing that the limits file does not run, for comparison with the earlier runs.

At the crossings every binding row holds. The least hold SNM is 439.4 mV (sf, 85 C, 1.08 V) and the least write margin 302.3 mV (ss, -40 C, 1.08 V), against 150 mV each. Cold raises the retention voltage at sf (150 mV at -40 C against 80 mV at 85 C) and lowers it at ss and ff (140 and 70 mV at -40 C against 160 and 200 mV at 85 C).

## Read, N-curve, read current and leakage

These benches carry no row of the specification, so signoff does not run them. `sevit bench read ncurve` runs them at every corner of the limits file, and doc/cell8t_figures.py runs them together with the two decks of tests/cases and writes the tables below and the plots beside this file. The tables and plots here were written by `python doc/cell8t_figures.py` on 2026-12-25, at the commit that the block names. All of them run on the schematic netlist, in ngspice's HSPICE mode as signoff runs its benches.

The read butterfly is the hold butterfly with RWL at VDD, VVSS at 0 and RBL at VDD. The read stack only sees QB on the gate of RD, which draws no current at dc, so the read SNM equals the hold SNM. On the schematic the two agree to the printed 0.01 mV at all six corners. A 6T cell would lose its read margin here, and that is the point of the decoupled read.

The N-curve is taken with WWL at VDD and both write bit lines at VDD, the state of a cell on a written row whose column is not written. Q is swept from 0 to VDD by a source, and the current is the current that the source pushes into Q. The curve crosses zero at the stable state A (Q low), the metastable point B and the stable state C (Q high). At sf it crosses five times, because it turns positive once more between B and C. A is then the first crossing, B the first later crossing where the current falls through zero, and C the last crossing (design review R-5).

| figure | definition | sign |
|---|---|---|
| svnm_mv | B - A, the static voltage noise on Q that flips a cell holding Q low | positive |
| sinm_ua | the largest current into Q between A and B, the static current noise that flips a cell holding Q low | positive |
| wtv_mv | C - B, the voltage by which a write of 0 must pull Q down from C | positive |
| wti_ua | the least current into Q between B and C. A write of 0 must draw more than this out of Q | negative |
| crossings | zero crossings of the current, currents under 10 pA counted as zero | |

The read current is the current that RBL delivers with RWL at VDD, VVSS at 0 and Q at 0, so that QB holds RD on. RX is the node between RA and RD. The leakage is the current that one cell returns through VSS in standby, with WWL and RWL low and the bit lines, RBL and VVSS at VDD. It is all the cell draws from those lines and VDD together. The leakage deck lowers gmin to 1e-15 S, because ngspice's default of 1 pS puts 1.2 pA across every reverse-biased junction at 1.2 V. That would make the tt figure about 10 pA, against 1.13 pA of device leakage in the sized cell.

<!-- begin: written by doc/cell8t_figures.py at commit 5ab2c04 with local changes; do not edit -->
Read and hold SNM, same netlist and corner:

| corner | VDD (V) | temperature (C) | hold SNM (mV) | read SNM (mV) | read - hold (mV) | read crossings |
|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 522.23 | 522.23 | +0.00 | 3 |
| ss | 1.08 | 85 | 467.32 | 467.32 | +0.00 | 3 |
| ff | 1.32 | 85 | 537.79 | 537.79 | +0.00 | 3 |
| sf | 1.08 | -40 | 393.92 | 393.92 | +0.00 | 3 |
| fs | 1.08 | 85 | 409.31 | 409.31 | +0.00 | 3 |
| fs_cold | 1.08 | -40 | 462.12 | 462.12 | +0.00 | 3 |

N-curve with the write port half-selected:

| corner | VDD (V) | temperature (C) | crossings | A (mV) | B (mV) | C (mV) | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 3 | 205.4 | 583.8 | 1200.0 | 378.4 | 76.48 | 616.2 | -4.223 |
| ss | 1.08 | 85 | 3 | 159.8 | 554.5 | 1080.0 | 394.7 | 38.93 | 525.5 | -3.556 |
| ff | 1.32 | 85 | 3 | 280.9 | 667.0 | 1320.0 | 386.1 | 114.22 | 653.0 | -13.649 |
| sf | 1.08 | -40 | 5 | 159.0 | 410.5 | 1080.0 | 251.5 | 63.90 | 669.5 | -0.150 |
| fs | 1.08 | 85 | 3 | 155.6 | 630.6 | 1080.0 | 474.9 | 35.33 | 449.4 | -7.569 |
| fs_cold | 1.08 | -40 | 3 | 129.4 | 579.9 | 1080.0 | 450.5 | 30.63 | 500.1 | -1.594 |

Read current of the RA-RD stack (tests/cases/read_current.sp):

| corner | VDD (V) | temperature (C) | read current (uA) | RX (mV) |
|---|---|---|---|---|
| tt | 1.20 | 27 | 41.47 | 197.0 |
| ss | 1.08 | 85 | 17.35 | 149.7 |

Standby leakage of one cell, VVSS at VDD (tests/cases/leakage.sp):

| corner | VDD (V) | temperature (C) | Q = 0 (pA) | Q = 1 (pA) |
|---|---|---|---|---|
| tt | 1.20 | 27 | 1.51 | 1.5 |
| ff | 1.32 | 85 | 973 | 973 |
| fs | 1.08 | 85 | 602 | 602 |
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

The benches added with the N-curve were checked the same way on the schematic, by the tests named in the table. The figures come from runs at commit 0f85abe, those of the SINM and WTI row from a run at commit bab0f58, and those of the RX row from the steps of that test, run at commit bc6562c, where it was added.

| figure | bench | second method | agreement |
|---|---|---|---|
| read SNM, tt | 514.44 mV in both lobes | series noise sources in the closed latch with RWL at VDD and VVSS at 0 flip it at 514.25 mV (tests/test_snm_benches.py) | within 5 % |
| N-curve A, B, C, tt | 228.0, 580.3 and 1200.0 mV | the points where the two halves of the butterfly with WWL at VDD meet: 228.0, 580.3 and 1200.0 mV (tests/test_ncurve_bench.py) | within 5 mV |
| N-curve A, B, C, sf | 174.2, 364.9 and 1080.0 mV, five crossings | 174.2, 364.9 and 1080.0 mV, five meeting points | within 5 mV |
| N-curve SINM and WTI, tt and sf | 45.53 and -0.815 uA at tt, 40.30 and -0.690 uA at sf | the current of PD1 less those of PG1 and PU1, from the fit tables at the bench's Q and QB: 45.53 and -0.814 uA at tt, 40.30 and -0.690 uA at sf | within 5 % |
| read current, tt and ss | 41.47 and 17.35 uA | I_RA I_RD / (I_RA + I_RD) from the saturation currents of the fit tables: 40.66 and 19.34 uA (tests/test_cell_currents.py) | within 20 % |
| RX, tt and ss | 196.95 and 149.69 mV | the node where the currents of RA (source raised by RX) and RD (in its linear region) from the fit tables are equal: 196.94 and 149.69 mV, carrying 41.47 and 17.35 uA (tests/test_cell_currents.py) | within 5 % |
| leakage, tt, ff and fs | 0.239, 60.3 and 88.7 pA with Q = 0 | the off currents of PU1, PD2 and PG1 from the fit tables: 0.227, 58.2 and 86.5 pA, and the same for Q = 1 with PU2, PD1 and PG2 | within 25 % |

The stack estimate treats both read devices as saturated. In the cell RD runs in its linear region with RX at 197 mV (tt), and RA runs with its source raised by that much, so the simulated current is 2 % above the estimate at tt and 10 % below it at ss. The leakage of the cell is 2 to 5 % above the sum of the three off currents, and the rest is the leakage of the junctions that hold VDD against the substrate.
