# CI budget

CI must end within 60 minutes on a machine with two cores, against CI's hard limit of 120 minutes. Before the amplifier and the tile are added, the target is 35 minutes on two idle cores, which leaves 25 minutes for them. Today CI takes 42 to 45 minutes, so the target is missed, and the row sevit:ci:budget of signoff/pending gives the best time and what remains.

## How a run uses the cores

Every pool of ngspice runs in sevit/, doc/ and tests/ takes its size from `sevit.jobs.count`, which is the number of cores that the process may use (`os.sched_getaffinity`), or `--jobs` where a call takes it. Under `taskset` or a container's CPU set this is the narrowed count, not the machine's.

| step | what runs | how it is spread |
|---|---|---|
| fit | `make fit`, six corners of the 132 sizes that spec/cell8t.toml and tests/cases/fit_sizes.toml read (doc/fit.md) | one ngspice process a corner, as many at once as there are usable cores |
| extract | `make extracted`, cell8t and the footer into build/extracted, which the tests read and never write | `signoff extract` |
| test | pytest-xdist, one worker a usable core | all ngspice runs and extractions of the session, those of subprocesses included, share a pool of as many tokens as there are usable cores |
| signoff | `signoff run signoff/sram8t.toml`, whole | signoff's own job count, which follows the usable cores |

tests/sessions.py starts the tests marked `long` first, so that no worker is left with one of them at the end. A module whose fixture simulates for several tests has an xdist_group of its own, and the session fails when such a fixture runs in a second worker. The tests over a minute share their runs where the runs are the same. The 56 bench runs of tests/test_predictions_bench.py and the seven runs of tests/test_disturb_predictions.py are each one module fixture that every case of the module reads, and the two fits of tests/test_fit.py go side by side under the pool. The sizing searches of tests/test_size.py are Python and cannot be split, so they start first.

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

The run on cores 0 and 1 above, read from the clone's build/test-times. Wall time includes the wait for a token, and core time counts the test's process and every ngspice run that it waited for. The first case of a module with a heavy fixture carries the fixture's setup.

<!-- begin: written by doc/test_times.py at commit 32cc9f2; do not edit -->
| test | wall (s) | core (s) | worker |
|---|---|---|---|
| `tests/test_predictions_bench.py::test_prediction_against_the_bench[sevit:predict:cell:hold_snm:tt]` | 406.9 | 302.9 | gw0 |
| `tests/test_size.py::test_the_schematic_holds_the_sizes_that_the_spec_chooses` | 379.2 | 337.6 | gw0 |
| `tests/test_disturb_predictions.py::test_every_watched_node_is_a_stored_0` | 255.9 | 430.9 | gw1 |
| `tests/test_fit.py::test_one_corner_fit_repeats_the_five_corner_table` | 147.9 | 194.9 | gw1 |
| `tests/test_size.py::test_a_run_with_grown_guards_is_repeated_from_the_written_spec` | 85.9 | 59.6 | gw0 |
| `tests/test_retention_bench.py::test_retention_at_tt` | 68.4 | 36.3 | gw1 |
| `tests/test_size.py::test_the_same_seed_gives_the_same_sizes` | 62.2 | 62.1 | gw0 |
| `tests/test_size_footer.py::test_a_wider_pull_up_dips_less_on_the_extracted_row` | 58.4 | 78.1 | gw1 |
| `tests/test_disturb.py::test_excursion_is_the_larger_direction[sf-dip_mv]` | 35.5 | 35.4 | gw1 |
| `tests/test_disturb.py::test_excursion_is_the_larger_direction[fs-lift_mv]` | 33.9 | 33.8 | gw1 |
| `tests/test_size.py::test_predict_only_prints_the_choice_and_writes_nothing` | 33.4 | 33.3 | gw1 |
| `tests/test_extraction.py::test_wider_pull_ups_extract_in_a_taller_cell` | 27.6 | 2.9 | gw1 |
| `tests/test_disturb.py::test_a_word_of_ones_disturbs_far_less_than_one_zero` | 21.8 | 21.6 | gw1 |
| `tests/test_disturb.py::test_extracted_row_prints_vvss_before_the_first_and_last_read` | 19.4 | 19.4 | gw1 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words0-1-15]` | 19.0 | 18.9 | gw1 |
| `tests/test_retention_bench.py::test_state_kept_at_and_above_retention[20]` | 18.4 | 4.7 | gw1 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words3-2-0]` | 18.4 | 18.4 | gw1 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words2-2-0]` | 17.8 | 17.8 | gw1 |
| `tests/test_disturb.py::test_worst_word_and_cell_in_either_order[words1-1-15]` | 16.3 | 16.3 | gw1 |
| `tests/test_disturb.py::test_every_read_is_watched` | 12.7 | 12.7 | gw1 |

650 tests, 1831 core-s in all; busy time a worker: gw0 937 s, gw1 911 s.
<!-- end: written by doc/test_times.py -->

## Where the time goes

| part | time on two cores | what it is |
|---|---|---|
| disturb bench in signoff | about 14 min | 6 runs of about 100 s on the extracted row in the spec, and 6 runs of about 170 s for vvss_shield_missing, whose row is slower to simulate |
| retention bench in signoff | about 4 min | 6 runs of up to 120 s, the last alone on a core |
| hold and write in signoff, with the two pull-up faults | about 4 min | 178 short runs |
| sizing searches in the tests | about 8 min of one worker | the whole search (338 s), and searches of 20 and 30 trials |
| the fixtures of the prediction tests | about 12 core-min | 56 bench runs, and the disturb bench at five corners with the all-0 read |
| fit | 4 min 47 s | 6 corners of about 95 s |

From the file times of the run folders, the disturb runs of the spec and the fault make up 1653 of the 2571 run-seconds of signoff.

## Planned growth

The plan adds, on two cores, about 4 minutes for the offset bench and its fault, 3 to 5 for the DRC, LVS and extraction of the amplifier and the tile, 11 to 15 for the tile bench and 3 for the leakage bench. On today's 42 to 45 minutes that is 63 to 72 minutes, which does not fit in 60. Before the tile bench lands, the disturb bench must be made cheaper or the checks must be split in another way that keeps every test, corner, sample and fault, and sevit:ci:budget stays on the pending list until then.

| addition | estimate on 2 cores |
|---|---|
| offset bench and trim_step_half | 4 min |
| DRC, LVS and extraction of sa and tile16 | 3 to 5 min |
| tile bench at tt, ss and ff | 11 to 15 min |
| leakage bench at tt, ss and ff | 3 min |
| total with today's 42 to 45 min | 63 to 72 min |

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
