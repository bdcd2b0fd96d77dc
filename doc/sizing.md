# Sizing of cell8t

`sevit size cell --spec spec/cell8t.toml` chooses the W and L of the eight devices of cell8t from the size menu, writes them into xschem/cell8t.sch and confirms them on the benches. The spec file names the rows that the cell is sized for. Their bounds and corners are read from signoff/sram8t.limits.toml by name, and the spec adds a guard band to each, the sizes that each device may take, a read-current floor, and the search.

## How a choice is made

Optuna's TPE sampler, seeded, draws 600 candidates from the device menus of the spec. The latch halves move together, and RA and RD share one width because the generator draws them on one diffusion. The first candidate is the plan's starting cell, so the choice is never worse than it. Each candidate is drawn in memory by sevit/layout/cell8t.py first. A size that the generator refuses or would draw at another W or L is infeasible. A candidate whose drawn area and total gate area cannot beat the best feasible one so far is not predicted. The others are predicted by the cell equations on the fit tables (doc/fit.md) at every corner that a row names, the write rows first and the mismatch row among them before the nominal one, and the first figure that misses its bound plus guard band rejects the candidate. The least drawn area at the array pitch wins, and among equal areas the least total gate area (the sum of W times L of the eight devices).

The choice is then confirmed on the schematic netlist with the chosen sizes, one ngspice process and run folder a run under build/size/. The hold and write benches run at all six corners, tests/cases/leakage.sp at tt, ss and ff, tests/cases/read_current.sp at ss, and each mismatch row takes 40 samples with seeds 30001 to 30040 at its corners. signoff's samples use seeds 1 to 40. A nominal row must hold its bound on the bench. A mismatch row must hold it in its least sample and at its mean less three standard deviations. The second condition is there because signoff draws other samples than ours. With a normal spread, 40 samples of other seeds all lie above the mean less three standard deviations with a chance of about 95 %.

A row that misses grows its guard band by the shortfall plus 5 mV, and the search runs again, for three rounds at most. The growth is written into the row's `grown` list in spec/cell8t.toml with its round and shortfall, so `--predict-only` on a clean clone repeats the choice. When every row holds, the call writes the W and L lines of the schematic and nothing else in it, writes tests/faults/pullup_4x.patch again for the new pull-up width and runs `make all`. After a third round that misses, it fails with the figures and writes nothing.

## Guard bands

| row | bound | corners | model guard (mV) | mismatch guard (mV) | grown (mV) |
|---|---|---|---|---|---|
| hold_snm | at least 150 mV | all six | 10 | 0 | 0 |
| hold_snm_mc | at least 150 mV | tt, sf, 40 samples | 10 | 125 | 0 |
| write_margin | at least 150 mV | all six | 10 | 0 | 0 |
| write_margin_mc | at least 150 mV | fs_cold, 40 samples | 10 | 61 | 0 |
| leakage | at most 2 nA a cell | tt, ss, ff | 1 nA | 0 | 0 |

The model guard covers the equations against the benches (within 1.5 % for hold, write and leakage in doc/fit.md) and the schematic against the extracted cell. The mismatch guards come from a confirmation of the starting cell with our own samples (`python doc/sizing_confirm.py --PU 0.42/0.25 --PG 0.84/0.15` at commit 70cff00), where the mean less three standard deviations lay 122 mV under the nominal hold SNM at sf and 61 mV under the nominal write margin at fs_cold. The spread grows as the devices narrow, which the rounds are there to catch. The leakage row belongs to the tile, which adds its footers, precharge devices and amplifiers, so half of it is kept for them. The read floor is 1.70 uA at ss: 16 cells of 0.94 fF each on RBL (0.650 fF of wiring from the extracted cell and the RA drain) and 2 fF of periphery, discharged by 100 mV in 1 ns.

## The run that chose today's sizes

`bin/sevit size cell --spec spec/cell8t.toml` ran on 2026-12-25 at commit 51a056d, on the 8-core machine of this session, and wrote commit 6d8035d. It needed one round. The search took 28 s for 600 trials, 86 of which were predicted, and the confirmation ran 136 ngspice runs in 17 s. The whole call, with `make all`, took 52 s.

| device | model | start W/L (um) | chosen W/L (um) |
|---|---|---|---|
| PU1, PU2 | pfet_01v8 | 0.42/0.25 | 0.42/0.18 |
| PD1, PD2 | nfet_01v8 | 0.42/0.15 | 0.42/0.15 |
| PG1, PG2 | nfet_01v8 | 0.84/0.15 | 0.75/0.15 |
| RA, RD | nfet_01v8_lvt | 0.42/0.15 | 0.42/0.15 |
| drawn area at the array pitch | | 13.167 um2 | 13.167 um2 |
| total gate area | | 0.714 um2 | 0.628 um2 |

Predicted by the equations and confirmed on the schematic benches, at the chosen sizes:

| row | corner | predicted | bench | bound with guard | bench margin to the bound |
|---|---|---|---|---|---|
| hold_snm | sf | 374.9 mV | 375.0 mV | 160 mV | 225.0 mV |
| hold_snm_mc | sf | 374.9 mV (nominal) | least 283.0 mV, mean 364.8 mV, sigma 37.0 mV | 285 mV | 103.7 mV (mean - 3 sigma 253.7 mV) |
| write_margin | fs | 245.1 mV | 244.8 mV | 160 mV | 94.8 mV |
| write_margin | fs_cold | 232.4 mV | 232.3 mV | 160 mV | 82.3 mV |
| write_margin_mc | fs_cold | 232.4 mV (nominal) | least 185.8 mV, mean 218.3 mV, sigma 18.8 mV | 221 mV | 11.8 mV (mean - 3 sigma 161.8 mV) |
| leakage | ff | 0.376 nA | 0.376 nA | at most 1 nA | 1.624 nA |

The write margin at fs_cold binds. The pull-up length and the access-device width trade against each other there. The chosen pair clears the bound plus guard band by 11.4 mV in the equations. The next cheaper candidate of the same area, PU 0.42/0.25 with PG 0.53/0.15 (gate area 0.621 um2), predicts 220.3 mV and misses the 221 mV line by 0.7 mV.

That neighbour also shows why a mismatch row is judged at its mean less three standard deviations. `python doc/sizing_confirm.py --PU 0.42/0.25 --PG 0.53/0.15` at commit 70cff00 gives a least sample of 154.8 mV at fs_cold, which holds the bound, but a mean of 199.7 mV and a standard deviation of 24.9 mV. With a normal spread, one of signoff's 40 samples would fall under 150 mV with a chance of about 60 %.

## Check of the search

`python doc/sizing_enumeration.py` judges every pull-up length and every access-device size of the spec's menu (5 x 11 x 3 = 165 candidates), with the pull-up width, the pull-downs and the read stack at the chosen sizes. We ran it on the tree of commit 6d8035d with the script as committed in 70cff00, in 265 s of one core. 119 candidates are feasible, all at 13.167 um2, and the least gate areas among them are:

| PU L (um) | PG W (um) | PG L (um) | gate area (um2) |
|---|---|---|---|
| 0.18 | 0.75 | 0.15 | 0.6282 |
| 0.25 | 0.59 | 0.15 | 0.6390 |
| 0.18 | 0.84 | 0.15 | 0.6552 |
| 0.25 | 0.67 | 0.15 | 0.6630 |

The first is the one that the search chose. The pass covers only this part of the menu. The pull-up width, the pull-downs and the read stack sit at the least sizes of their menus, and the search was not checked against an exhaustive pass over them.
