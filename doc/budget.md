# CI budget

CI must end within 60 minutes on a machine with two cores, against CI's hard limit of 120 minutes. Before the amplifier and the tile are added, the target is 35 minutes on two idle cores, which leaves 25 minutes for them. Today CI takes 51 minutes, so the target is missed, and the row sevit:ci:budget of signoff/pending gives the best time and what remains.

## How a run uses the cores

Every pool of ngspice runs in sevit/, doc/ and tests/ takes its size from `sevit.jobs.count`, which is the number of cores that the process may use (`os.sched_getaffinity`), or `--jobs` where a call takes it. Under `taskset` or a container's CPU set this is the narrowed count, not the machine's.

| step | what runs | how it is spread |
|---|---|---|
| fit | `make fit`, six corners of the 132 sizes that spec/cell8t.toml and tests/cases/fit_sizes.toml read (doc/fit.md) | one ngspice process a corner, as many at once as there are usable cores |
| extract | `make extracted`, cell8t and the footer into build/extracted, which the tests read and never write | `signoff extract` |
| test | pytest-xdist, one worker a usable core | all ngspice runs and extractions of the session, those of subprocesses included, share a pool of as many tokens as there are usable cores |
| signoff | `signoff run signoff/sram8t.toml`, whole | signoff's own job count, which follows the usable cores |

tests/sessions.py starts the tests marked `long` first, so that no worker is left with one of them at the end. A module whose fixture simulates for several tests has an xdist_group of its own, and the session fails when such a fixture runs in a second worker. The tests over a minute share their runs where the runs are the same. The 56 bench runs of tests/test_predictions_bench.py and the seven runs of tests/test_disturb_predictions.py are each one module fixture that every case of the module reads, and the two fits of tests/test_fit.py go side by side under the pool. The sizing searches of tests/test_size.py are Python and cannot be split, so they start first.

## Runs at de2ef44

Commit de2ef44 brought doc/cell8t.md and doc/footer.md to the cell and footer of 11316e8. It changes documents and one comment of a doc script, so it adds nothing to the test or signoff step. Clean-clone runs of de2ef44 and of 592a934, which changed documents and signoff/pending only, were started on 2026-12-27 at 06:42 and 07:39, one after the other, each with `taskset -c 0,1`, an empty HOME, a new venv and CI=true, and with the other six cores idle. Both exited 0 with SIGNOFF OPEN.

| step | de2ef44 | 592a934 |
|---|---|---|
| install | 31 s | 35 s |
| build | 1 s | 1 s |
| fit | 291 s | 331 s |
| extract | 2 s | 3 s |
| test | 1320 s, 788 tests | 1165 s, 788 tests |
| signoff | 1621 s (spec 909 s, faults 712 s) | 1454 s (spec 787 s, faults 666 s) |
| total | 3266 s (54 min 26 s) | 2990 s (49 min 50 s) |

The same code ran 4.6 minutes apart on the same idle cores, and the runs of 1e00d5d (50 min 31 s and 51 min 4 s) lie between, so the spread is that of the machine and not of the change. An earlier run of fef1c71 on cores 6 and 7 took 58 min 57 s while the other cores ran the datasheet runs. With the upper estimates of the steps still to come (Planned growth below) CI would take about 85 minutes on the slower of the two runs.

## Runs at 1e00d5d

Commits cf46746 to 1e00d5d repaired the row equations, sized the cell again on them and added their tests. Two clean-clone runs were started together on 2026-12-26 at 18:58 with `taskset -c 0,1` and `taskset -c 2,3`, with an empty HOME, a new venv and CI=true, while `python tests/plant_bugs.py --jobs 4` ran on cores 4 to 7. Both exited 0 with SIGNOFF OPEN.

| step | cores 0 and 1 | cores 2 and 3 |
|---|---|---|
| install | 29 s | 30 s |
| build | 2 s | 1 s |
| fit | 291 s | 295 s |
| extract | 2 s | 1 s |
| test | 1263 s, 788 tests | 1223 s, 788 tests |
| signoff | 1477 s (spec 836 s, faults 640 s) | 1481 s (spec 842 s, faults 638 s) |
| total | 3064 s (51 min 4 s) | 3031 s (50 min 31 s) |

Against the runs of 21dd483 the issue adds about 3 minutes to the test step and 2.5 to signoff.

- The whole sizing search of tests/test_size.py took 560 s of one worker against 402 s. The repaired equations no longer reject most candidates at sf, so more of them are judged at every corner of the row, and RA's tables at 25 RWL levels take about 1 s for each corner and read stack (doc/fit.md).
- tests/test_disturb_predictions.py runs the bench at fs_cold as well, and its fixture took 475 core-s against 407.
- The new tests of the row, the wiring fit, the pacing, the RWL track and the predictions take about 30 s together, most of it the pacing test (two runs of one read on the extracted row) and the two ngspice runs of RX on the extracted cell.
- The session took 2297 core-s against 2069, but its workers were busy for 1054 and 1259 s, because the search and the fixture of tests/test_predictions_bench.py both fell to one worker. An even split would have saved about 100 s.
- The spec step of signoff took 836 to 842 s against 696 to 702 s with the same benches and corners. From the times of its run folders on cores 0 and 1, the six disturb runs on the extracted row of the new cell took 103 to 112 s each against about 100 s before, and the five slow ones of vvss_shield_missing 195 to 214 s against about 170 s. The rest of the difference was not traced, and the faults step took as long as before.

## Runs at 21dd483

Commit 21dd483 added the tests that catch fourteen bugs planted in the disturb row, the footer sizing and the sizing confirmation. Two clean-clone runs were started together on 2026-12-26 at 13:48 with `taskset -c 0,1` and `taskset -c 2,3`, with an empty HOME, a new venv and CI=true, while `python tests/plant_bugs.py --jobs 4` ran on cores 4 to 7. Both exited 0 with SIGNOFF OPEN.

| step | cores 0 and 1 | cores 2 and 3 |
|---|---|---|
| install | 30 s | 32 s |
| build | 2 s | 2 s |
| fit | 277 s | 277 s |
| extract | 2 s | 1 s |
| test | 1046 s, 718 tests | 1070 s, 718 tests |
| signoff | 1341 s (spec 702 s, faults 638 s) | 1333 s (spec 696 s, faults 636 s) |
| total | 2698 s (44 min 58 s) | 2715 s (45 min 15 s) |

The new tests take about 125 core-s of the run on cores 0 and 1. tests/test_size_confirm.py is one round of `sevit size cell` run for real between a stubbed search and write-back, and takes 111 core-s and 120 s of one worker, most of it the disturb bench at sf. The all-0 read at the sizer's conditions adds one run of about 3 s to the fixture of tests/test_disturb_predictions.py, and the 43 other new tests take 6 s together. The whole session took 2069 core-s against 1906 to 1917 at ec07587, and signoff ran as long as at ec07587 with the same benches, so the rest of the difference is the load of the planted-bug run on the other cores. On two idle cores the issue should add about 1 minute to the test step.

## Runs at 32cc9f2 and ec07587

Each run was a clean clone, with an empty HOME, a venv that did not exist yet and CI=true, and the two runs of a commit were started at the same time on 2026-12-26 with `taskset -c 0,1` and `taskset -c 2,3`. During the runs of 32cc9f2 the other four cores ran the planted-fault checks of the issue for part of the time, so the machine was not idle. All four exited 0 with SIGNOFF OPEN. The times are the differences between the clock times that .ci/run prints.

| step | 32cc9f2, cores 0 and 1 | 32cc9f2, cores 2 and 3 | ec07587, cores 0 and 1 | ec07587, cores 2 and 3 |
|---|---|---|---|---|
| install | 31 s | 31 s | 29 s | 30 s |
| build | 2 s | 2 s | 1 s | 2 s |
| fit | 287 s | 285 s | 278 s | 276 s |
| extract | 2 s | 2 s | 1 s | 2 s |
| test | 942 s, 650 tests | 935 s, 650 tests | 966 s, 651 tests | 970 s, 651 tests |
| signoff | 1284 s (spec 686 s, faults 597 s) | 1268 s (spec 679 s, faults 589 s) | 1392 s (spec 736 s, faults 655 s) | 1391 s (spec 730 s, faults 660 s) |
| total | 2548 s (42 min 28 s) | 2523 s (42 min 3 s) | 2667 s (44 min 27 s) | 2671 s (44 min 31 s) |

Between the two commits one test was added, the worker hook of the tests was made tryfirst, an unused import left sevit/jobs.py, and documents changed. The two runs of ec07587 were started together at 09:46 on the same day, with the other cores nearly idle. The same tests then took 1906 and 1917 core-s against 1831, and the signoff runs took 8 % longer, which points to a slower machine in that hour rather than to the change.

The commit before this issue, c1901b6, took 49 min 13 s on two idle cores (fit 573 s, test 1189 s with 593 tests, signoff 1166 s). The fit step fell by half, because it sweeps 132 of 225 sizes. The test step fell from 19 min 49 s to 15 min 40 s with 57 more tests. The two workers were busy for 937 and 911 s, and the tests used 1831 core-s, so the step runs at the bound that two cores set. Signoff ran about two minutes longer than at c1901b6, on a machine that was not idle. Its code and benches did not change.

## Token pool against a split by worker

Two `make test` runs of the tree just before commit 32cc9f2, one with the token pool and one in which each worker took its share of the cores and no pool, ran at the same time on cores 2 and 3 and on cores 4 and 5. The pool took 940.7 s and the split 932.1 s, each with about 1850 core-s, and the workers were busy within 3 s of each other. On two cores both reach the bound, so the difference is noise. We keep the pool, because one worker's pool can then use every core while the other worker runs Python, and the `sevit fit` subprocesses of a test wait on it too. In the split run six tests of tests/test_jobs.py failed, because they expect the pool.

## The longest tests

The run of 1e00d5d on cores 0 and 1, read from the clone's build/test-times. Wall time includes the wait for a token, and core time counts the test's process and every ngspice run that it waited for. The first case of a module with a heavy fixture carries the fixture's setup.

<!-- begin: written by doc/test_times.py at commit 1e00d5d; do not edit -->
| test | wall (s) | core (s) | worker |
|---|---|---|---|
| `tests/test_size.py::test_the_schematic_holds_the_sizes_that_the_spec_chooses` | 560.0 | 546.2 | gw1 |
| `tests/test_predictions_bench.py::test_prediction_against_the_bench[sevit:predict:cell:hold_snm:tt]` | 465.0 | 318.6 | gw1 |
| `tests/test_disturb_predictions.py::test_every_watched_node_is_a_stored_0` | 241.5 | 475.4 | gw0 |
| `tests/test_fit.py::test_one_corner_fit_repeats_the_five_corner_table` | 153.9 | 204.2 | gw1 |
| `tests/test_size_confirm.py::test_the_round_extracts_its_own_sized_cell_and_footer` | 142.5 | 113.7 | gw0 |
| `tests/test_size_footer.py::test_a_wider_pull_up_dips_less_on_the_extracted_row` | 85.3 | 97.1 | gw0 |
| `tests/test_size.py::test_a_run_with_grown_guards_is_repeated_from_the_written_spec` | 81.9 | 59.7 | gw0 |
| `tests/test_size.py::test_the_same_seed_gives_the_same_sizes` | 77.3 | 77.2 | gw0 |
| `tests/test_retention_bench.py::test_retention_at_tt` | 65.3 | 36.1 | gw0 |
| `tests/test_size.py::test_predict_only_prints_the_choice_and_writes_nothing` | 56.8 | 56.7 | gw0 |
| `tests/test_disturb.py::test_excursion_is_the_larger_direction[fs-lift_mv]` | 42.3 | 42.3 | gw1 |
| `tests/test_disturb.py::test_excursion_is_the_larger_direction[sf-dip_mv]` | 36.1 | 36.0 | gw1 |
| `tests/test_extraction.py::test_unmatched_netlist_fails_with_signoff_output` | 30.7 | 1.9 | gw0 |
| `tests/test_allzero.py::test_a_weaker_stack_reads_slower` | 29.9 | 1.4 | gw0 |
| `tests/test_disturb.py::test_extracted_row_prints_vvss_before_the_first_and_last_read` | 23.7 | 23.7 | gw0 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words2-2-0]` | 20.1 | 20.1 | gw0 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words3-2-0]` | 17.3 | 17.3 | gw0 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words1-1-15]` | 17.0 | 17.0 | gw0 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words0-1-15]` | 16.7 | 16.7 | gw0 |
| `tests/test_disturb.py::test_a_word_of_ones_disturbs_far_less_than_one_zero` | 15.3 | 15.2 | gw0 |

788 tests, 2297 core-s in all; busy time a worker: gw0 1054 s, gw1 1259 s.
<!-- end: written by doc/test_times.py -->

## Where the time goes

| part | time on two cores | what it is |
|---|---|---|
| disturb bench in signoff | about 15 min | 6 runs of about 110 s on the extracted row in the spec, and 6 runs of up to 214 s for vvss_shield_missing, whose row is slower to simulate |
| retention bench in signoff | about 4 min | 6 runs of up to 120 s, the last alone on a core |
| hold and write in signoff, with the two pull-up faults | about 4 min | 178 short runs |
| sizing searches in the tests | about 11 min of one worker | the whole search (560 s), and searches of 20 and 30 trials |
| the fixtures of the prediction tests | about 13 core-min | 56 bench runs, and the disturb bench at six corners with the all-0 reads |
| fit | 4 min 47 s | 6 corners of about 95 s |

From the file times of the run folders, the disturb runs of the spec and the fault make up 1775 of the 2871 run-seconds of signoff in the run of 1e00d5d on cores 0 and 1 (1653 of 2571 before this issue).

## Planned growth

The plan adds, on two cores, about 4 minutes for the offset bench and its fault, 3 to 5 for the DRC, LVS and extraction of the amplifier and the tile, 11 to 15 for the tile bench, 3 for the leakage bench and 4 for the tests of the trim, the slice predictions and the two faults that run their own command. On the 49 min 50 s to 54 min 26 s of the runs of de2ef44 and 592a934 that is 75 to 85 minutes, which does not fit in 60. Before the tile bench lands, the disturb bench must be made cheaper or the checks must be split in another way that keeps every test, corner, sample and fault, and sevit:ci:budget stays on the pending list until then.

| addition | estimate on 2 cores |
|---|---|
| offset bench and trim_step_half | 4 min |
| DRC, LVS and extraction of sa and tile16 | 3 to 5 min |
| tile bench at tt, ss and ff | 11 to 15 min |
| leakage bench at tt, ss and ff | 3 min |
| tests of `sevit trim sa`, the slice predictions and the faults that run their own command | 4 min |
| total with the 49 min 50 s to 54 min 26 s of today | 75 to 85 min |

## Earlier runs

| commit | content | total | fit | test | signoff |
|---|---|---|---|---|---|
| a3bf1df | starting sizes | 1044 s | | | |
| 6702cdc | sized cell | 1728 s | 577 s | 613 s, 391 tests | 512 s |
| f3942f2 | before the footer | 1206 s | 428 s | 364 s, 433 tests | 392 s |
| aad317d | footer and disturb bench | 1635 s | 420 s | 465 s, 457 tests | 737 s |
| c1901b6 | disturb sizing, idle cores | 2953 s | 573 s | 1189 s, 593 tests | 1166 s |
| c1901b6 | the same, on a busy machine | 4224 s | 857 s | 1725 s | 1608 s |

The runs at 6702cdc, aad317d and c1901b6 were clean-clone `taskset -c 0,1 .ci/run` runs with an empty HOME and a new venv, and the earlier versions of this file give no more of a3bf1df and f3942f2 than the table holds. The run at 6702cdc and the busy run had other jobs on the remaining cores. Before 32cc9f2 the tests ran one at a time, and every ngspice pool took its size from the machine's cores, so under `taskset` several runs shared a core.
