# Sizing of cell8t and the row footer

`sevit size cell --spec spec/cell8t.toml` chooses the W and L of the eight devices of cell8t and of the footer's two devices from their menus, confirms them on the benches, and writes them into xschem/cell8t.sch and xschem/footer.sch. The spec file names the rows that the cell is sized for. Their bounds and corners are read from signoff/sram8t.limits.toml by name, and the spec adds a guard band to each, the sizes that each device may take, a read-current floor, the all-0 read and the parking of VVSS, and the search.

## How a choice is made

Optuna's TPE sampler, seeded, draws 600 candidates from the device menus of the spec. The latch halves move together, and RA and RD share one width because the generator draws them on one diffusion. FOOT and PARK take a whole width from their menus, which is split into the fewest fingers of a width on the fit menu that sevit/layout/footer.py draws beside the candidate's cell. The first candidate is the spec's start, so the choice is never worse than it. After the sampler, a local pass moves every size of the best candidate one menu step each way, takes the first move that ranks better, and repeats until no move does (at most 40 passes). The sampler leaves such neighbours untried in a menu of fourteen sizes. Before the local pass, a search that was given the previous call's choice among its first trials found a cheaper cell next to it twice in a row.

Each candidate is drawn in memory first, the cell by sevit/layout/cell8t.py and the footer at that cell's row height. A size that a generator refuses or would draw at another W or L is infeasible. The area of a candidate is the cell's area at the array pitch plus a sixteenth of its footer's, because one footer serves a row of sixteen cells, and the gate area counts the footer the same way. A candidate whose area and gate area cannot beat the best feasible one so far is not predicted. The others are predicted at every corner that a check names, and the first figure that misses its bound plus guard band rejects the candidate. The order is the write rows, the mismatch row first, then the hold and leakage rows, the read floor, the all-0 read, and read_disturb, with sf first because it binds and the parking check reads its run. The cell equations and the row equations on the fit tables are described in doc/fit.md. Read disturb costs about 2 s a corner, against well under a second for the cell's rows.

The choice is confirmed in a round folder under build/size/. The hold and write benches run on the schematic netlist at all six corners, tests/cases/leakage.sp at tt, ss and ff, tests/cases/read_current.sp at ss, and each mismatch row takes 40 samples with seeds 30001 to 30040 at its corners. signoff's samples use seeds 1 to 40. The round draws the cell and the footer at the chosen sizes and extracts them with `signoff extract` in the round folder (sevit/extraction.py). benches/disturb.sp then runs on the extracted row at the six corners of read_disturb, and benches/allzero.sp at ss. A nominal row must hold its bound on the bench. A mismatch row must hold it in its least sample and at its mean less three standard deviations, because signoff draws other samples than ours. With a normal spread, 40 samples of other seeds all lie above the mean less three standard deviations with a chance of about 95 %.

A row that misses grows its guard band by the shortfall plus 5 mV, and the search runs again, for three rounds at most. The growth is written into the row's `grown` list in spec/cell8t.toml, so `--predict-only` on a clean clone repeats the choice. The read floor, the all-0 floor and the parking have no guard band to grow, and a round that misses one of them on the bench fails. When every check holds, the call writes the W, L and nf lines of the two schematics and nothing else in them, writes tests/faults/pullup_4x.patch again for the new pull-up width and runs `make all`. After a third round that misses, it fails with the figures and writes nothing.

## Guard bands and floors

| check | bound | corners | model guard | mismatch guard | grown |
|---|---|---|---|---|---|
| hold_snm | at least 150 mV | all six | 10 mV | 0 | 0 |
| hold_snm_mc | at least 150 mV | tt, sf, 40 samples | 10 mV | 125 mV | 0 |
| write_margin | at least 150 mV | all six | 10 mV | 0 | 0 |
| write_margin_mc | at least 150 mV | fs_cold, 40 samples | 10 mV | 61 mV | 0 |
| leakage | at most 2 nA a cell | tt, ss, ff | 1 nA | 0 | 0 |
| read_disturb | at most 50 mV | all six, on the extracted row | 3 mV | 0 | 0 |
| read floor | at least 1.94 uA | ss | none | | |
| all-0 read | at least 100 mV in 3 ns on the weak column | ss | 20 mV | | |
| parking | VVSS within 50 mV of VDD before the 32nd read | sf (-40 C) | 10 mV | | |

The model guards of the cell's rows cover the equations against the benches (within 1.5 % for hold, write and leakage in doc/fit.md) and the schematic against the extracted cell. The mismatch guards come from a confirmation of the plan's starting cell with our own samples (`python doc/sizing_confirm.py --PU 0.42/0.25 --PG 0.84/0.15` at commit 70cff00), where the mean less three standard deviations lay 122 mV under the nominal hold SNM at sf and 61 mV under the nominal write margin at fs_cold. The leakage row belongs to the tile, which adds its footers, precharge devices and amplifiers, so half of it is kept for them.

read_disturb is judged on the extracted row, so its equations take the wiring of each candidate's drawn cell and footer from the fit in spec/cell8t.toml (doc/fit.md). At the sizes of 11316e8 the repaired equations came within -13 % to +8 % of the extracted bench at the six corners. They over-predict sf, which binds, by 3.3 mV, and fall short by 3.0 mV at fs and 4.2 mV at ff, where the bench keeps 12 mV or more to the bound. The 3 mV guard stays, because the confirmation on the extracted row of each round judges every corner and grows the guard where a corner misses.

The read floor is the stack alone discharging a 16-row bit line by 100 mV in 1 ns at ss: 16 cells of 1.09 fF each on RBL (0.80 fF of wiring from the extracted cell and the RA drain) and 2 fF of periphery. The all-0 floor follows from the access row, at most 5 ns at ss from RWL to a valid output. The bit line gets 3 ns from RWL at half VDD to the sense enable, and 2 ns are kept for the amplifier to resolve and its output latch to settle. At the sense enable the weakest column must have fallen by the 100 mV of the read floor, with all 16 cells of the row storing 0 and that column's RA and RD 40 mV weaker than the rest (about 2.9 sigma of the read stack). Its bit line is the other 15 rows and the periphery of the read floor, 18.4 fF, besides its own port and precharge pfet. The parking check asks that VVSS come back within 50 mV of VDD before the next read of the 10 ns cycle at sf and -40 C, where the PMOS is slowest, so that every read starts from the parked row and the read stacks of idle rows keep RD far below threshold.

## The run that chose today's sizes

`bin/sevit size cell --jobs 6` ran on 2026-12-26 on the eight-core machine of this session, with the spec and code of commit cf46746 (the repaired row equations), and wrote the sizes of 11316e8. It needed one round. The search took 858 s for 622 candidates (600 sampled and 22 in the local pass), 185 of which were predicted, and the confirmation, with the drawing and extraction of the round, ran 143 ngspice runs in 137 s. The whole call, with `make all`, took 17 min 23 s. A second call on the written tree (`--jobs 2`, with the read-stack tables kept across rows) chose the same sizes, confirmed them in one round and left every file as it was, in 15 min 43 s (search 527 s).

| device | model | plan's start W/L (um) | start of the search (um) | 5ab2c04 (um) | chosen W/L (um) |
|---|---|---|---|---|---|
| PU1, PU2 | pfet_01v8 | 0.42/0.25 | 1.18/0.18 | 1.06/0.18 | 0.94/0.25 |
| PD1, PD2 | nfet_01v8 | 0.42/0.15 | 0.47/0.18 | 0.67/0.15 | 0.59/0.15 |
| PG1, PG2 | nfet_01v8 | 0.84/0.15 | 1.18/0.15 | 1.06/0.15 | 0.75/0.15 |
| RA, RD | nfet_01v8_lvt | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| FOOT | nfet_01v8_lvt | 0.42/0.50, 1 finger | 1.68/0.50, 2 fingers | 0.84/0.15, 1 finger | 0.84/0.25, 1 finger |
| PARK | pfet_01v8 | 0.42/0.15, 1 finger | 1.68/0.15, 2 fingers | 1.68/0.15, 2 fingers | 3.36/0.15, 4 fingers |
| cell at the array pitch | | 4.20 x 3.135 um | 4.26 x 4.175 um | 4.20 x 4.025 um | 4.20 x 3.825 um |
| area, cell and a sixteenth of the footer | | 13.432 um2 | 18.341 um2 | 17.285 um2 | 16.632 um2 |
| gate area, the same | | 0.731 um2 | 1.142 um2 | 1.050 um2 | 1.043 um2 |

The area is 3.8 % under the 17.285 um2 of 5ab2c04, which the equations chose when they over-predicted read disturb. The start of the search is the cell that an earlier call under read disturb chose (commit 166374c). The first such call found a feasible cell in the sampler's 600 trials from the plan's starting cell. With the read floor and the disturb bit line of later commits a call from the plan's start found none, because the plan's cell misses read_disturb at sf, the all-0 floor and the parking together, and the feasible part of the menu is small.

Predicted by the equations and confirmed on the benches, at the chosen sizes:

| check | corner | predicted | bench | bound with guard | bench margin to the bound |
|---|---|---|---|---|---|
| hold_snm | sf | 373.1 mV | 373.1 mV | 160 mV | 223.1 mV |
| hold_snm_mc | sf | 373.1 mV (nominal) | least 316.7 mV, mean 366.8 mV, sigma 22.4 mV | 285 mV | 149.6 mV (mean - 3 sigma 299.6 mV) |
| write_margin | fs | 230.6 mV | 229.8 mV | 160 mV | 79.8 mV |
| write_margin_mc | fs_cold | 237.4 mV (nominal) | least 191.3 mV, mean 222.0 mV, sigma 16.3 mV | 221 mV | 23.1 mV (mean - 3 sigma 173.1 mV) |
| leakage | ff | 0.030 nA | 0.030 nA | at most 1 nA | 1.970 nA |
| read_disturb | sf | 46.81 mV | 43.52 mV, extracted row | at most 47 mV | 6.48 mV |
| read_disturb | ff | 33.38 mV | 37.66 mV, extracted row | at most 47 mV | 12.34 mV |
| read_disturb | fs_cold | 23.97 mV | 22.42 mV, extracted row | at most 47 mV | 27.58 mV |
| all-0 read | ss | 162.8 mV | 157.9 mV, extracted row | at least 100 mV (120 mV in the equations) | 57.9 mV |
| parking | sf | 0.4 mV under VDD | 0.4 mV under VDD, extracted row | at most 50 mV (40 mV in the equations) | 49.6 mV |

read_disturb at sf binds in the equations, with 0.19 mV to spare, and write_margin_mc at fs_cold comes next, 16.4 mV over its line. With read disturb no longer over-predicted by 8 to 29 mV, the search traded the 1.06/0.18 um pull-up for a 0.94/0.25 um one, a narrower pass gate and a four-finger PARK, and the cell came out 0.2 um shorter. The longer pull-up cuts its leakage at ff from 0.973 to 0.030 nA. The all-0 floor keeps 57.9 mV and the parking nearly all of its room.

`signoff run signoff/sram8t.toml` on a clone of 11316e8 (cores 0 to 2) met read_disturb at 43.52 mV at sf and caught pullup_4x and pullup_4x_mc with the rewritten patch (pull-ups of 3.76 um): write_margin fell to 142.79 mV at fs and write_margin_mc to 148.27 mV in sample 14 at fs_cold, under the 150 mV bound. Both are caught by a few millivolts only. vvss_shield_missing is still not caught, with 46.93 mV at sf against 43.52 mV with the shield, and its row in signoff/pending gives the figures.

## Check of the search

`python doc/sizing_seeds.py` runs the search of the committed spec with seeds 11 to 14, side by side. We ran it on a clone of 11316e8 on three cores of the eight-core machine, each search in 398 to 533 s.

| seed | feasible candidates | area (um2) | gate area (um2) | PU | PD | PG | FOOT | PARK |
|---|---|---|---|---|---|---|---|---|
| 11 (the spec's) | 9 of 622 | 16.6316 | 1.0426 | 0.94/0.25 | 0.59/0.15 | 0.75/0.15 | 0.84/0.25 | 3.36/0.15 |
| 12 | 8 of 633 | 16.3575 | 0.9538 | 1.06/0.18 | 0.42/0.15 | 0.84/0.15 | 1.68/0.50 | 1.68/0.15 |
| 13 | 8 of 633 | 16.3575 | 0.9538 | 1.06/0.18 | 0.42/0.15 | 0.84/0.15 | 1.68/0.50 | 1.68/0.15 |
| 14 | 11 of 631 | 16.3830 | 0.9392 | 1.06/0.18 | 0.42/0.15 | 0.94/0.15 | 0.84/0.15 | 1.68/0.15 |

Every seed keeps RA and RD at 0.42/0.15 um. Seeds 12 to 14 find cells 1.4 to 1.6 % smaller than seed 11, with the 1.06/0.18 um pull-up of 5ab2c04 and the narrowest pull-down, which seed 11 and its local pass did not reach. Still only 8 to 11 candidates of each search are feasible. The seeds do not agree, and the choice is trusted only as far as the exhaustive pass below goes. The cells of seeds 12 to 14 were not confirmed on the benches. The spec keeps seed 11, so that `--predict-only` repeats the written choice.

`python doc/sizing_row_enumeration.py` ranks every pull-up width and every footer size of the menus, with PD, PG, RA and RD at the chosen sizes, by area and gate area, and judges them in that order until it has found five feasible ones, so its first is the least of that part of the menu. On the tree of 5ab2c04 it drew and ranked the 12000 candidates in 71 s, but judging them in order had not reached a feasible one after 35 minutes of one core, and we stopped it. The pass over the row's variables therefore stays open, with the disagreement of the seeds, in the pending row `sevit:study:sizing`.

## Earlier calls

The first call, before read disturb joined the rows, ran at commit 51a056d and wrote commit 6d8035d: PU 0.42/0.18, PD 0.42/0.15, PG 0.75/0.15, RA and RD 0.42/0.15 um, 13.167 um2 at the array pitch. On the extracted row that cell dipped QB by 47.95 mV at sf with the plan's footer, and its parking device brought VVSS back only to 0.28 V before the next read there (doc/footer.md). Three calls under read disturb followed, each confirmed in one round on the extracted row, and a fourth after the row equations were repaired (the run above).

| commit written | PU | PD | PG | RA, RD | FOOT | PARK | area (um2) | read_disturb at sf, extracted (mV) |
|---|---|---|---|---|---|---|---|---|
| 166374c | 1.18/0.18 | 0.67/0.18 | 1.18/0.15 | 0.42/0.18, 0.42/0.15 | 1.68/0.35, 2 fingers | 2.52/0.15, 3 fingers | 18.321 | 38.58 |
| 161c005 | 1.18/0.18 | 0.47/0.18 | 1.18/0.15 | 0.42/0.15 | 1.68/0.50, 2 fingers | 1.68/0.15, 2 fingers | 17.595 | 36.98 |
| 5ab2c04 | 1.06/0.18 | 0.67/0.15 | 1.06/0.15 | 0.42/0.15 | 0.84/0.15, 1 finger | 1.68/0.15, 2 fingers | 17.285 | 39.04 |
| 11316e8 | 0.94/0.25 | 0.59/0.15 | 0.75/0.15 | 0.42/0.15 | 0.84/0.25, 1 finger | 3.36/0.15, 4 fingers | 16.632 | 43.52 |

The second call had the first call's choice among its first trials and no local pass. signoff's DRC found li spacing errors in the cell of 161c005, where the QB line passed 0.045 um over the WBLB contacts of PG2, and the generator now keeps it clear (5ab2c04).
