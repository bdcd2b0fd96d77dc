# Row footer datasheet

Every row of the tile has one footer, an inverter from RWL to the row's virtual ground VVSS. While RWL is high the pull-down FOOT holds VVSS at VSS, so that the read stacks of the row can discharge their read bit lines. While RWL is low the parking device PARK holds VVSS at VDD, so that the read stacks of the idle rows have VDD at both ends and neither leak from RBL nor load it.

A footer serves a row of exactly sixteen cells, and the figures here hold only there. A shorter row fails read_disturb, so the two-cell rows of cell8t_2x2_footer serve DRC and LVS only.

## Ports

| port | direction | layer | meaning |
|---|---|---|---|
| RWL | in | met2, horizontal, on the cell's RWL track | read word line of the row |
| VVSS | out | met2, horizontal, on the cell's VVSS track | virtual ground of the row |
| VDD | supply | met2 rail on the top edge | also the n-well, through the n-tap on that edge |
| VSS | supply | met2 rail on the bottom edge | also the substrate, through the p-tap on that edge |

## Devices

`sevit size cell` chose the sizes together with those of the cell (doc/sizing.md) and wrote them into the attributes of xschem/footer.sch at commit 11316e8. W is the whole width, drawn in nf fingers of W/nf.

| device | model | W (um) | L (um) | nf | drain, gate, source |
|---|---|---|---|---|---|
| FOOT | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.25 | 1 | VVSS, RWL, VSS |
| PARK | sky130_fd_pr__pfet_01v8 | 3.36 | 0.15 | 4 | VVSS, RWL, VDD |

FOOT trades the all-0 read against the dip. With every cell of a row storing 0, sixteen read stacks discharge into one footer, and a weak FOOT lets VVSS rise until the stacks starve. A fast VVSS fall, on the other hand, draws the channel charge of RD from QB before the pull-up can restore it. PARK must bring VVSS back within 50 mV of VDD before the next read at sf and -40 C, where the PMOS is slowest, and at ff a faster rise lifts QB further.

The plan's footer, FOOT 0.42/0.5 um and PARK 0.42/0.15 um, could not serve the row. With every cell storing 0 at ss it held VVSS near 0.31 V, where one read stack carries about 0.9 uA, and on the extracted row the bit line did not fall by 100 mV in the 4 ns of the read. At sf its parking device brought VVSS back only to 0.28 V before the next read.

## Layout

sevit/layout/footer.py draws the footer from the project's primitives. It takes the row height, the met2 tracks and the implant bands from the drawn cell (`cell8t.row_geometry`), so a change of the cell's sizes reaches the footer through `make all`. The footer abuts the left edge of the last cell of a row, which is a mirrored cell in a row of even length. Its implant bands and n-well run to that edge at the cell's heights and merge with the cell's, and its diffusion and taps keep 0.14 um from it as the cell does. FOOT sits in the n-implant band and PARK in the p-implant band inside the n-well. Both gates join one poly bar between the bands, which takes RWL through a single contact. The p-tap on the bottom edge and the n-tap on the top edge tie the wells inside the cell.

A device wider than its band is split into nf fingers of W/nf each. At today's cell a FOOT finger fits up to 1.06 um and a PARK finger up to 0.94 um of the fit menu (the generator asked for one finger of each width at fef1c71), and `sevit size cell` takes the fewest fingers of a width on that menu that the generator draws. The generator measures every drawn gate and refuses a netlist whose W/nf or L it would draw at another value. tests/test_footer_layout.py builds every size of [menu.FOOT] and [menu.PARK] in spec/cell8t.toml and reads each gate back.

| figure | value |
|---|---|
| boundary | 2.37 x 3.825 um, 9.07 um2 |
| cell8t_2x2_footer, two rows of two mirrored cells with a footer each | 10.77 x 7.65 um |
| extracted wiring on VVSS | 1.001 fF |

The boundaries are those of build/gds/footer.gds and build/gds/cell8t_2x2_footer.gds, drawn by `make all` at fef1c71. The wiring figure is the sum of the capacitors on VVSS in build/extracted/footer.spice (`make extracted`, which runs `signoff extract`, at fef1c71, read by `disturb.wiring`). signoff checks the footer and cell8t_2x2_footer in DRC, LVS and rc extraction. The array shows the junction between the last cell and the footer in both flips of the row.

## RWL and VVSS in the cell

In the first cell layout RWL and VVSS ran side by side on met2, and the extracted cell held 0.389 fF between them, so each RWL edge kicked VVSS. We put a VSS track between them and moved VVSS above it, in the same cell outline (4.20 x 3.135 um). The shield is tied to the VSS rail by a met1 strap in the middle of the cell. The coupling fell to 0.011 fF a cell (build/extracted/cell8t.spice at f0f60c7). The hold, write and retention figures of that cell did not move in the printed digits (hold 378.33 mV at sf, write 232.28 mV at fs_cold, retention 430 mV at fs).

The choice was made on the disturb bench on the extracted row. The figures with the shield are from `signoff run signoff/sram8t.toml` at 03f44ff. Those without it are from the same run's fault entry vvss_shield_missing, whose patch takes the shield out of sevit/layout/cell8t.py and rebuilds the footer around the old tracks.

| corner | excursion, shielded (mV) | excursion, side by side (mV) | VVSS before the 32nd read, shielded (V) | VVSS before the 32nd read, side by side (V) |
|---|---|---|---|---|
| tt | 26.10 | 55.18 | 1.199 | 1.199 |
| ss | 25.08 | 55.76 | 1.076 | 1.076 |
| ff | 25.45 | 51.54 | 1.319 | 1.319 |
| sf | 47.95 | 72.83 | 0.284 | 0.077 |
| fs | 22.14 | 48.40 | 1.079 | 1.079 |
| fs_cold | 23.63 | 52.43 | 1.079 | 1.079 |

At those sizes (the cell of 6d8035d and the plan's footer) the shield met read_disturb at every corner, and the tracks side by side missed it at five. At sf the shield also let VVSS recover further between reads, although the 0.42/0.15 um parking device still returned VVSS only to 0.28 V.

At today's sizes the row holds read_disturb without the shield as well. The 0.94 um pull-up restores QB, and PARK returns VVSS to VDD before the 32nd read, so the kick of RWL no longer accumulates. The shield still takes 3.4 to 14.3 mV off the excursion, as the fault entry vvss_shield_missing shows in `signoff run` at fef1c71:

| corner | excursion, shielded (mV) | excursion, side by side (mV) |
|---|---|---|
| tt | 28.91 | 34.45 |
| ss | 22.19 | 35.17 |
| ff | 37.66 | 42.62 |
| sf | 43.52 | 46.93 |
| fs | 22.29 | 29.86 |
| fs_cold | 22.42 | 36.69 |

read_disturb does not catch the fault (signoff/pending). The shield costs no area and stays in the cell.

## Read-disturb bench

benches/disturb.sp holds one row of sixteen cell8t on one footer, which signoff replaces by their extracted netlists. Cell 15 is next to the footer and cell 0 at the far end, with 2 ohm of met2 between neighbours on VVSS. Each read bit line has a 2/0.15 um precharge pfet gated by PRE_N and 15.9 fF for the read ports of the other 15 rows of the column (15 times the 1.06 fF that RBL of one extracted cell holds at tt, with RBL at VDD and the read port idle). tests/test_disturb.py extracts the cell afresh, repeats that ac run and fails when the deck's value is more than 10 % off, and it also compares the ac figure with the sum of the wiring capacitors on RBL and the device part of the schematic, within 5 %.

The reads run at the tile's read cycle of 10 ns. RWL is high for 4 ns, PRE_N releases the bit lines 0.2 ns before RWL rises and precharges them again 0.1 ns after it falls, and every edge takes 50 ps. Each of four words is read 32 times back to back:

1. one 0 next to the footer among fifteen 1s
2. the same 0 at the far end of the row
3. all 0
4. a checkerboard, 0 in the even cells

Every Q and QB is measured from its own level 0.3 ns before the first read, down and up, until the end of the 32nd cycle.

| figure | meaning |
|---|---|
| excursion_mv | the largest excursion of any storage node in any word, judged by read_disturb |
| dip_mv, lift_mv | the largest fall and the largest rise |
| worst_word, worst_cell, worst_qb | where the excursion was found (worst_qb is 1 for QB, 0 for Q) |
| word1_mv to word4_mv | the excursion of each word |
| vvss_first_v, vvss_last_v | the lowest VVSS of the four words 0.3 ns before the first and the last read |

The time step is 100 ps, and an unloaded source turns every 50 ps from 0.1 to 2 ns after RWL rises in each cycle, which holds the step short where RD's drain collapses and QB dips. Without it the bench read the excursion 2.7 mV low at tt on the extracted row, and with it the excursion is within 0.5 mV of a 10 ps step at tt, sf and ff (commit 161c005). A run of four words takes about 50 s on the extracted row.

## All-0 read bench

benches/allzero.sp reads a row whose sixteen cells all store 0 once, with the disturb bench's footer, bit-line load and timing. Column 0, at the far end from the footer, is a copy of the cell whose RA and RD gates are lowered by a set shift (`benches.weak_cell`), a column 40 mV weaker than the rest when the sizing runs it. It prints the time from RWL at half VDD until that column and a nominal one have fallen by the swing, their fall at the sense time, and VVSS then. `sevit size cell` runs it on the extracted row at ss, with 100 mV, 3 ns and the bit line of the read floor, and at the chosen sizes the weak column fell 157.9 mV (doc/sizing.md). tests/test_allzero.py holds the time to the swing at ss against the bit line's charge over the stack current of the same run.

## Disturb figures

From `signoff run signoff/sram8t.toml` at fef1c71, on the extracted netlists of the cell and footer of 11316e8.

| corner | excursion (mV) | dip (mV) | lift (mV) | worst word, cell | VVSS before the 32nd read (V) |
|---|---|---|---|---|---|
| tt | 28.91 | 28.91 | 26.99 | 1, 15 | 1.1999 |
| ss | 22.19 | 22.19 | 20.67 | 2, 0 | 1.0798 |
| ff | 37.66 | 32.65 | 37.66 | 2, 0 | 1.3199 |
| sf | 43.52 | 43.52 | 23.54 | 1, 15 | 1.0796 |
| fs | 22.29 | 18.02 | 22.29 | 1, 15 | 1.0798 |
| fs_cold | 22.42 | 22.42 | 17.52 | 2, 0 | 1.0799 |

The worst storage node is the QB of the cell that stores 0 at every corner. It dips at tt, ss, sf and fs_cold, and at ff and fs it is lifted further than it dips. The row holds with 6.48 mV to spare at sf, the corner with the fast NMOS footer and the slow PMOS pull-up, and VVSS is back within 0.4 mV of VDD before the 32nd read there.

## Pull-up width at sf, at earlier sizes

This probe guided the sizing. It ran on copies of the project at 03f44ff, with the cell of 6d8035d and the plan's footer, both pull-ups widened (L 0.18 um), each rebuilt with `make all`, extracted with `signoff extract` and run with `sevit.benches.run_deck`. The cell grows taller with the pull-up, and the footer follows it.

| pull-up W (um) | cell height (um) | extracted excursion (mV) | schematic excursion (mV) | extracted VVSS before the 32nd read (V) |
|---|---|---|---|---|
| 0.42 | 3.135 | 47.95 | 75.74 | 0.284 |
| 0.84 | 3.555 | 31.14 | 49.83 | 0.287 |
| 1.26 | 3.975 | 23.38 | 37.61 | 0.289 |

The wider pull-up restores QB faster and leaves more margin, at the cost of cell height and of write margin at fs_cold, which these runs did not measure. VVSS before the last read does not depend on the pull-up, because it is set by the parking device. tests/test_size_footer.py repeats the order on today's other devices, in the equations and on the extracted bench.

## Open items

- The bench's precharge device stands for the tile's, which is not drawn yet, so signoff notes a kit device in the deck that is in no layout.
- The fault entry vvss_shield_missing is not caught at today's sizes (signoff/pending).
- The disturb bench has not been run at the crossings of the supply and temperature ranges on today's cell and footer.
