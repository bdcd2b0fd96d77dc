# Row footer datasheet

Every row of the tile has one footer, an inverter from RWL to the row's virtual ground VVSS. While RWL is high the pull-down FOOT holds VVSS at VSS, so that the read stacks of the row can discharge their read bit lines. While RWL is low the parking device PARK holds VVSS at VDD, so that the read stacks of the idle rows have VDD at both ends and neither leak from RBL nor load it.

## Ports

| port | direction | layer | meaning |
|---|---|---|---|
| RWL | in | met2, horizontal, on the cell's RWL track | read word line of the row |
| VVSS | out | met2, horizontal, on the cell's VVSS track | virtual ground of the row |
| VDD | supply | met2 rail on the top edge | also the n-well, through the n-tap on that edge |
| VSS | supply | met2 rail on the bottom edge | also the substrate, through the p-tap on that edge |

## Devices

The sizes are the plan's starting sizes, in the attributes of xschem/footer.sch. They are not sized under disturb yet (signoff/pending, sevit:size:disturb).

| device | model | W (um) | L (um) | nf | drain, gate, source |
|---|---|---|---|---|---|
| FOOT | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.50 | 1 | VVSS, RWL, VSS |
| PARK | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 | VVSS, RWL, VDD |

## Layout

sevit/layout/footer.py draws the footer from the project's primitives. It takes the row height, the met2 tracks and the implant bands from the drawn cell (`cell8t.row_geometry`), so a change of the cell's sizes reaches the footer through `make all`. The footer abuts the left edge of the last cell of a row, which is a mirrored cell in a row of even length. Its implant bands and n-well run to that edge at the cell's heights and merge with the cell's, and its diffusion and taps keep 0.14 um from it as the cell does. FOOT sits in the n-implant band and PARK in the p-implant band inside the n-well. Both gates join one poly bar between the bands, which takes RWL through a single contact. The p-tap on the bottom edge and the n-tap on the top edge tie the wells inside the cell.

A device wider than its band is split into nf fingers of W/nf each. A FOOT finger may be up to 0.90 um and a PARK finger up to 0.42 um at today's cell. The generator measures every drawn gate and refuses a netlist whose W/nf or L it would draw at another value. tests/test_footer_layout.py builds every size of [menu.FOOT] and [menu.PARK] in spec/cell8t.toml and reads each gate back.

| figure | value |
|---|---|
| boundary | 1.35 x 3.135 um, 4.23 um2 |
| bounding box (signoff's footer.area_um2, with the well and tap implants past the boundary) | 4.995 um2 |
| cell8t_2x2_footer, two rows of two mirrored cells with a footer each | 9.75 x 6.27 um |
| extracted resistance, VVSS port to the FOOT drain and to the PARK drain | 255 and 660 ohm |
| extracted resistance, VDD rail to the PARK source | 690 to 826 ohm |

The resistance figures are from build/extracted/footer.spice (`signoff extract signoff/sram8t.toml footer` at f0f60c7). A 0.42 um finger has room for one contact in each diffusion column, so most of that resistance is in the contacts.

signoff checks the footer and cell8t_2x2_footer in DRC, LVS and rc extraction. The array shows the junction between the last cell and the footer in both flips of the row.

## RWL and VVSS in the cell

In the first cell layout RWL and VVSS ran side by side on met2, and the extracted cell held 0.389 fF between them, so each RWL edge kicked VVSS. We put a VSS track between them and moved VVSS above it, in the same cell outline (4.20 x 3.135 um). The shield is tied to the VSS rail by a met1 strap in the middle of the cell. The coupling fell to 0.011 fF a cell (build/extracted/cell8t.spice at f0f60c7). The hold, write and retention rows kept the figures of doc/cell8t.md to the printed digits (hold 378.33 mV at sf, write 232.28 mV at fs_cold, retention 430 mV at fs).

The choice was made on the disturb bench on the extracted row. The figures with the shield are from `signoff run signoff/sram8t.toml` at 03f44ff. Those without it are from the same run's fault entry vvss_shield_missing, whose patch takes the shield out of sevit/layout/cell8t.py and rebuilds the footer around the old tracks.

| corner | excursion, shielded (mV) | excursion, side by side (mV) | VVSS before the 32nd read, shielded (V) | VVSS before the 32nd read, side by side (V) |
|---|---|---|---|---|
| tt | 26.10 | 55.18 | 1.199 | 1.199 |
| ss | 25.08 | 55.76 | 1.076 | 1.076 |
| ff | 25.45 | 51.54 | 1.319 | 1.319 |
| sf | 47.95 | 72.83 | 0.284 | 0.077 |
| fs | 22.14 | 48.40 | 1.079 | 1.079 |
| fs_cold | 23.63 | 52.43 | 1.079 | 1.079 |

The shield meets read_disturb at every corner, and the tracks side by side miss it at five. At sf the shield also lets VVSS recover further between reads, but the 0.42/0.15 um parking device still returns VVSS to only 0.28 V in the 5.9 ns between the end of the RWL fall and the next read. That stays open with the sizing of the footer.

## Read-disturb bench

benches/disturb.sp holds one row of sixteen cell8t on one footer, which signoff replaces by their extracted netlists. Cell 15 is next to the footer and cell 0 at the far end, with 2 ohm of met2 between neighbours on VVSS. Each read bit line has a 2/0.15 um precharge pfet gated by PRE_N and 13.9 fF for the read ports of the other 15 rows of the column (15 times the 0.93 fF that RBL of one extracted cell holds at tt, with RBL at VDD and the read port idle). tests/test_disturb.py extracts the cell afresh, repeats that ac run and fails when the deck's value is more than 10 % off, and it also compares the ac figure with the sum of the wiring capacitors on RBL and the device part of the schematic, within 5 %.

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

A run of four words takes about 40 s on the extracted row. A 100 ps time step holds the worst dip at sf within 0.01 mV of a 10 ps step, and a 1 ns step reads it 0.46 mV low (word 1 on the extracted row at f0f60c7).

## Disturb figures

From `signoff run signoff/sram8t.toml` at 03f44ff, on the extracted netlists, with the schematic figures of `signoff sim signoff/sram8t.toml disturb --schematic` at the same commit beside them.

| corner | excursion (mV) | dip (mV) | lift (mV) | worst word, cell | VVSS before the 32nd read (V) | schematic excursion (mV) |
|---|---|---|---|---|---|---|
| tt | 26.10 | 26.10 | 24.57 | 3, 1 | 1.199 | 39.38 |
| ss | 25.08 | 25.08 | 24.19 | 3, 2 | 1.076 | 25.55 |
| ff | 25.45 | 25.45 | 24.01 | 3, 0 | 1.319 | 42.22 |
| sf | 47.95 | 47.95 | 29.94 | 2, 0 | 0.284 | 75.74 |
| fs | 22.14 | 22.14 | 21.86 | 3, 0 | 1.079 | 22.06 |
| fs_cold | 23.63 | 23.63 | 22.73 | 3, 0 | 1.079 | 22.97 |

The worst storage node is the QB of a cell that stores 0 at every corner. The row holds with 2.05 mV to spare at sf, the corner with the fast NMOS footer and the slow PMOS pull-up. The schematic misses the row at sf by 25.7 mV. The extracted cell adds wiring capacitance to QB, and the extracted VVSS falls more slowly through its wiring, so the extracted row dips less than the schematic.

## Crossings of the ranges

These were run once outside CI, on the extracted cell and footer of f0f60c7 (the layout of 03f44ff), with benches/disturb.sp at 03f44ff through `sevit.benches.run_deck`.

| process | VDD (V) | temp (C) | excursion (mV) | dip (mV) | lift (mV) | worst word | VVSS before the 32nd read (V) |
|---|---|---|---|---|---|---|---|
| sf | 1.32 | -40 | 35.60 | 35.60 | 28.50 | 2 | 1.316 |
| ff | 1.08 | 85 | 23.96 | 23.96 | 23.18 | 3 | 1.079 |
| ss | 1.08 | -40 | 27.26 | 27.26 | 27.05 | 3 | 0.647 |

## Pull-up width at sf

On copies of the project with both pull-ups of xschem/cell8t.sch widened (L 0.18 um as now), each rebuilt with `make all` and extracted with `signoff extract`, and run as the crossings were. The row of today's pull-up repeats the signoff figures above. The cell grows taller with the pull-up, and the footer follows it.

| pull-up W (um) | cell height (um) | extracted excursion (mV) | schematic excursion (mV) | extracted VVSS before the 32nd read (V) |
|---|---|---|---|---|
| 0.42 (today) | 3.135 | 47.95 | 75.74 | 0.284 |
| 0.84 | 3.555 | 31.14 | 49.83 | 0.287 |
| 1.26 | 3.975 | 23.38 | 37.61 | 0.289 |

The wider pull-up restores QB faster and leaves more margin, at the cost of cell height and of write margin at fs_cold, which these runs did not measure. VVSS before the last read does not depend on the pull-up, because it is set by the parking device.

## Open items

- The footer's two devices and the pull-up are not sized under disturb, access and write together yet. The parking device must return VVSS to VDD before the next read at sf, -40 C on the extracted row, and at 0.42/0.15 um it does not.
- The cell equations give no disturb dip or lift yet.
- The bench's precharge device stands for the tile's, which is not drawn yet, so signoff notes a kit device in the deck that is in no layout.
