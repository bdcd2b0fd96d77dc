Design review table
===================

The architecture went through one design review before work started, and a second set of cases was filed later as an issue. Each finding is listed here with what in the project answers it. A finding answered by a later step of the plan names that step and stays open on the pending list until the step lands.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - id
     - finding
     - answered by
   * - DR-1
     - In the kit's combined models the fs section pairs the slow NMOS with the fast PMOS, so fs (and fs at -40 C) limits the write, not sf.
     - The limits carry the fs_cold corner. ``signoff run signoff/sram8t.toml`` judges write_margin at all six corners and write_margin_mc over 40 samples at fs_cold, on the extracted cell. In the CI run of commit 0221b40 the two lowest margins were 278.3 mV at fs_cold and 290.8 mV at fs, against 356.3 mV at ss and 504.8 mV at sf, so fs limits the write as the finding said. tests/test_predictions_bench.py holds the write-margin and leakage predictions of the cell equations against the benches at all six corners, fs, fs_cold and ff included. The disturb prediction comes with the disturb step of the plan.
   * - DR-2
     - The extracted tile is too slow for three benches at five corners.
     - Plan step 6. The tile will have two benches at tt, ss and ff. Open as ``sevit:cell:tile16``.
   * - DR-3
     - The first CI budget was underestimated.
     - doc/budget.md holds the time of each CI step, measured with ``taskset -c 0,1 .ci/run`` on a clean clone, and replaces the plan's estimate. benches/read.sp and benches/ncurve.sp are not in signoff/sram8t.toml. ``sevit bench`` and pytest run them.
   * - DR-4
     - Layout faults would run the unpatched code if sevit were installed into the venv.
     - The Makefile runs ``$(PYTHON) -m sevit`` from its own tree, .ci/install never installs sevit, the venv lives in /tmp, and every fault has ``build = "make all"``. In the CI run of commit 0221b40 signoff caught q_qb_short in lvs and poly_spacing in drc, each in its own patched copy, so the copies built their own layouts. The ``sevit`` launcher (bin/sevit) also runs the package of the tree that holds the current folder, and tests/test_launcher.py runs it in a copy whose package differs and gets the copy's output.
   * - DR-5
     - The pattern test can count a read that never happened as correct.
     - Plan step 6 (tile bench read order and DOUT edge rule). Open as ``sevit:bench:tile``.
   * - DR-6
     - The pattern never reads the slowest word (all 0 on one footer).
     - Plan step 6 (all-0 and all-1 words on rows 0 and 15). Open as ``sevit:bench:tile``.
   * - DR-7
     - A strong footer breaks read disturb.
     - Plan step 4 (footer length as a sizing variable, sized at ff and sf). Open as ``sevit:cell:footer``.
   * - DR-8
     - The disturb bench missed the worst word (one 0 among fifteen 1s).
     - Plan step 4. Open as ``sevit:bench:disturb``.
   * - DR-9
     - One failed measure voids a whole offset sample.
     - Plan step 5 (each search step decided from DOUT at a fixed time, may_fail). Open as ``sevit:bench:offset``.
   * - DR-10
     - The fit tables missed the ff and cold corners.
     - ``sevit fit`` sweeps each corner in its own ngspice process at the corner's temperature, with terminals up to 1.45 V. tests/test_fit.py checks the interpolated current against direct operating points at tt and fs_cold, and the off current of a pfet_01v8 at ff, 1.32 V and 85 C.
   * - DR-11
     - The trim step was fitted to the judge's own samples.
     - Plan step 5 (symmetric range, step from our own spread estimate at seed 11). Open as ``sevit:call:trim``.
   * - DR-12
     - Schematic fault patches stop applying after a resize.
     - tests/test_fault_patches.py runs ``patch -p1 --dry-run`` on every patch under tests/faults in ``make test``. ``sevit size cell`` writes pullup_4x.patch again whenever it writes the schematic, keeping its first line and stating the new widths, and tests/test_size.py applies a patch written for a resized copy of the schematic with ``patch --dry-run``. The trim patch comes with ``sevit trim``.

Cases of the second review
--------------------------

These cases were filed after the plan was written. The table lists those that held for the plan, and the one that did not is noted below it.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - case
     - what held
     - answered by
   * - 2-1
     - The tile bench has no mismatch and bounds no read margin against VREF, so a nominal tile can pass while a real amplifier inside the 15 mV offset limit would misread.
     - Not built yet. The rule is written into the tile bench row of the pending list (``sevit:bench:tile-vref-guard``): a bit counts as correct only if it still reads correctly with VREF moved against it by 15 mV plus the read-stack mismatch allowance, for stored 0 and stored 1.
   * - 2-2
     - The write bench wrote in one direction only, so the other half of each sample was never judged.
     - benches/write.sp writes Q from 1 to 0 and from 0 to 1 in every run and prints the smaller margin as margin_mv. tests/test_write_bench.py widens PU1 and then PU2 of the schematic and checks that margin_mv follows the harder write in both orders.

Case 2-3 did not hold here. It said that a reset draws new mismatch inside one sample. In ngspice 45 with the kit's mismatch models, tests/test_reset_mismatch.py reads the drain current of one nfet_01v8 (W 0.42 um, L 0.15 um, VGS 0.6 V, seed 7) as 30.42 nA before a reset, 30.42 nA after it and 30.42 nA after an alterparam and reset, against 171.63 nA with mismatch switched off. The write bench still uses two resets in each sample, so it measures the resting supply current again after the last one and voids the run if it moved, and a test plants a new draw at that reset to show that the check fires.

Findings of the review of the sizing steps
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - id
     - finding
     - answered by
   * - R-1
     - The generator centres each gate, so a size on the 5 nm grid can be drawn at another W or L, and LVS or DRC then fails.
     - Every size of spec/sizes.toml lies on the 10 nm grid, and the menu loader refuses one that does not (tests/test_sizes.py). sevit/layout/cell8t.py measures each gate it has drawn, as poly over diffusion through the device's channel, and raises DrawError when its W or L differs from the netlist's. tests/test_cell8t_layout.py draws every device group at every menu size of its type (75 each): the latch pairs draw all 75 exactly, and RA with RD draws 25 and refuses the 50 from 0.75 um on for want of room for the RWL contact. The same file builds a netlist with both pull-ups at L 0.215 um and gets the error, which names the device and both lengths. tests/test_size.py hands that size and the wide read stack to the search, which scores them infeasible without predicting them.
   * - R-2
     - Interpolating the kit's current in W and L cannot meet 3 %, because the current is not monotonic in L and weak inversion moves between neighbouring widths.
     - spec/sizes.toml is a menu of 15 widths and 5 lengths for each device type, and ``sevit fit`` sweeps all 225 sizes as instances of their own. sevit/model.py refuses a size off the menu and names the nearest menu sizes, and it interpolates in bias only. tests/test_fit.py compares the interpolated current at biases between grid points on all three axes with direct operating points, within 3 % at VGS of 0.8 V and above and 10 % at 0.28 to 0.32 V, for each device type at tt and fs_cold. tests/test_model.py checks that W 0.455 um is refused, and tests/test_sizes.py that the menu spans 0.42 to 2.0 um with neighbours at most 15 % apart.
   * - R-3
     - The starting cell is already the generator's least area, and many sizes draw the same area, so area alone cannot rank the candidates.
     - spec/cell8t.toml states the objective, the drawn area at the array pitch with ties broken by the least total gate area, and the loader refuses any other. tests/test_size.py gives the choice two feasible candidates of different area, and two of equal area and different gate area, each pair in both orders. The run at commit 51a056d (doc/sizing.md) kept the area at 13.167 um2 and lowered the gate area from 0.714 to 0.628 um2, and doc/sizing_enumeration.py found no feasible size of lower gate area among the pull-up lengths and access-device sizes of the menu.
   * - R-4
     - ngspice ``reset`` restores the netlist temperature, so a cold corner fitted after a hot one in the same process is silently hot.
     - fs and fs_cold are fitted in two processes, each with ``.temp`` in its deck, and the fit uses no ``reset`` and no ``option temp``. tests/test_fit.py reads the fs_cold deck for ``.temp -40`` and for the absence of both, checks that the off current of a 0.42/0.25 um pfet_01v8 in the fs_cold table is under a tenth of the one in the fs table, and compares fs_cold against direct operating points from a fresh deck with ``.temp -40``.
   * - R-5
     - The N-curve of the half-selected write port can cross zero five times (at sf), so "the middle crossing" names no single point.
     - benches/ncurve.sp prints the number of crossings, and sevit/ncurve.py takes A as the first crossing, B as the first later crossing of the other sense and C as the last. It refuses a curve whose first crossing falls and a curve with no crossing between A and C. tests/test_ncurve.py gives it a curve with five crossings at the places of the finding, with the deeper dip between B and C first and then second, and curves with one and two crossings, which fail. tests/test_ncurve_bench.py runs the bench on the schematic at sf (-40 C, 1.08 V), where it crosses five times, and at tt, where it crosses three times, and finds A, B and C within 5 mV of the points where the two halves of the butterfly under the same bias meet.
   * - R-6
     - The header of a fit table named the whole ``--corners`` list, so a one-corner fit never matched the five-corner fit.
     - A table's header names its own corner, process, temperature, supply, model file, menu, simulator and simulator options, and tests/test_fit.py checks that it holds no other key. The same test file runs two one-corner fits of tt into two folders side by side and finds both byte for byte equal to the tt table of ``make fit``.
   * - R-7
     - Guard bands grown by confirmation rounds were kept in memory only, so ``--predict-only`` on a clean clone chose other sizes.
     - A round that misses appends the round, the shortfall and the step to the row's ``grown`` list in spec/cell8t.toml, which the guard band sums. tests/test_size.py grows a band from a made-up confirmation, writes it into a copy of the spec, reads it back and finds that the search on the file chooses what the search on the grown spec chose. Another case runs the search on the committed spec and finds the sizes of xschem/cell8t.sch.
   * - R-8
     - The largest-square code took the widest gap between the two halves of the butterfly anywhere along the turned axis, also beyond the outer crossings where the curves open again. A monostable cell then got a positive SNM, and the figure rose as the gain fell.
     - sevit/snm.py measures each lobe only between the middle crossing and the outer crossing that closes it, gives zero for fewer than three crossings, and prints the count as ``crossings``. tests/test_snm.py runs the synthetic butterflies of tests/cases/butterflies (gain 0.6, 1.02, 1.1 and 1.5, a skewed pair that crosses once, and a pair that touches once and crosses once) and gap series just inside and just past the 10 uV floor. tests/test_snm_benches.py runs the hold bench on the schematic at tt: at 0.15 V it crosses three times and the lobes agree with a square search in the Q, QB plane, and at 0.12 V it crosses once and gives zero. A whole ``signoff run`` gave the same hold figures as the code before the change, to the printed 0.01 mV, at all six corners and in all 80 mismatch samples.

Findings of the review of the footer, disturb and sense amplifier
-----------------------------------------------------------------

R-13 to R-16 concern the sense amplifier and its offset bench, and they will be answered with those.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - id
     - finding
     - answered by
   * - R-9
     - A footer alone cannot meet read disturb at today's cell. On the schematic QB dips by 77.9 mV at sf with one footer finger of 0.42/0.5 um, and a pull-up of 1.26 um brings the dip to 41.3 mV.
     - sevit/disturb.py gives the dip and lift of QB, VVSS before each read and the all-0 read from the fit tables (doc/fit.md), and tests/test_disturb_predictions.py holds them against the disturb bench on the extracted row at tt, ss, ff, sf and fs, every read of words 1, 3 and 4 included, with its misses listed in signoff/pending. ``sevit size cell`` sizes the pull-up with FOOT and PARK under read_disturb, the all-0 floor and the parking, and confirms each round on the extracted row (doc/sizing.md). At the sizes of 5ab2c04 (PU 1.06/0.18, FOOT 0.84/0.15, PARK 1.68/0.15 um) ``signoff run`` gives 39.04 mV at sf and at most 29.31 mV at the other corners (doc/footer.md). tests/test_size_footer.py checks that the equations and the extracted bench order the pull-up widths of the probe alike, and that the choice rejects an excursion 0.1 mV over the bound less its guard and keeps one 0.1 mV under it.
   * - R-10
     - VVSS rising after the read lifts QB above VDD, by 54.4 mV at ff with a 0.42/0.15 um parking device.
     - The bench measures every Q and QB down and up from its own level before the first read, and prints the larger as excursion_mv beside dip_mv and lift_mv. tests/test_disturb.py runs the schematic at sf, where the dip is the larger, and at fs, where the lift is, and checks that the excursion is the larger of the two and the largest of the four words. At the sizes of 5ab2c04 the largest lift on the extracted row is 18.29 mV, at ff, with the 1.68/0.15 um parking device that the parking check at sf asks for (``signoff run`` at 5ab2c04). The row equations give the lift of every read, and tests/test_disturb_predictions.py holds them against the bench; they over-predict it by up to 39 %, which the pending rows list.
   * - R-11
     - Runs without the kit's ngspice init give up to 35 % less current at ss and ff.
     - Every deck that sevit runs, reference decks of the tests included, goes through sevit/ngspice.py, which writes ``set ngbehavior=hsa`` into the run folder's .spiceinit. The read-port capacitance of tests/cases/rbl_capacitance.sp and the disturb runs of tests/test_disturb.py use it.
   * - R-12
     - RWL and VVSS ran side by side on met2 in the drawn cell, with 0.389 fF between them. On 16 extracted cells at sf each RWL edge kicked VVSS, which came back only to 0.12 V before the next read, and QB was lifted by 71.3 mV.
     - sevit/layout/cell8t.py puts a VSS track between RWL and VVSS in the same outline, which leaves 0.011 fF between them. At the sizes of 6d8035d the excursion at sf fell from 72.83 to 47.95 mV on the extracted row (doc/footer.md). The parking device of the sized footer brings VVSS back within 0.4 mV of VDD before the 32nd read at sf (``signoff run`` at fef1c71), and the equations and the confirmation of ``sevit size cell`` hold the row on the extracted netlists. With those sizes the shield no longer decides the row: the fault entry vvss_shield_missing gave 46.93 mV against 43.52 mV with the shield (``signoff run`` at fef1c71), and it stays in signoff/pending as not caught. tests/test_disturb.py holds the extracted coupling under 0.05 fF.

Findings of the review of the CI budget and the row equations
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - id
     - finding
     - answered by
   * - R-22
     - Parallel tests alone do not bring CI to 40 minutes. The fit and signoff stay fixed, and the longest tests already run several ngspice processes at once.
     - ``make fit`` sweeps only the 132 of 225 sizes that spec/cell8t.toml and tests/cases/fit_sizes.toml read (doc/fit.md), and tests/test_fit.py fails when a table lacks one of them. The tests run in two workers at the CPU bound. Four clean-clone runs of ``.ci/run`` at 32cc9f2 and ec07587, each on two cores, took 42 min 3 s to 44 min 31 s (doc/budget.md), against 49 min 13 s at c1901b6. That misses the 35-minute target, and the row sevit:ci:budget in signoff/pending gives the best time and what remains.
   * - R-23
     - Test workers collide on ``signoff extract`` in the project root, and a test rewrote build/extracted while others read it.
     - ``make extracted``, which ``make test`` needs, writes build/extracted once. The tests read it through ``extraction.made``, which fails when the extraction is missing or older than the layout or netlist it came from (tests/test_extraction.py, a case for each of the four sources). test_today_extracts_as_in_the_project extracts into folders of its own with ``--to`` and ``--out``.
   * - R-24
     - Heavy module fixtures run once in every worker that gets a test of their module.
     - Each module whose fixture simulates for several tests has an xdist_group of its own, and ``make test`` runs ``--dist loadgroup``. tests/sessions.py fails the session when a fixture wider than one test runs ngspice or an extraction in a second worker, and tests/test_sessions.py runs a small session in two workers with and without the group. All ngspice runs of a session share a pool of as many tokens as there are usable cores (tests/test_jobs.py). With the group taken out of tests/test_retention_bench.py or tests/test_extraction.py in a scratch copy, the check failed the session.
   * - R-25
     - Sizing the cell again after the amplifier would move the read bit line's load, on which the amplifier's offset and trim are judged, and the rewritten pullup_4x patch might stop failing the write rows.
     - The row equations were repaired and the cell sized again before the amplifier (commits cf46746 and 11316e8, doc/fit.md and doc/sizing.md). The cell is 3.825 um tall at the 4.20 um pitch, 0.2 um less than before, and its RBL wiring is what the amplifier's benches will take. ``sevit size cell`` wrote pullup_4x.patch again for the 0.94 um pull-up, and ``signoff run`` at 11316e8 judged pullup_4x, pullup_4x_mc and vvss_shield_missing on the new cell (doc/sizing.md gives the figures).
   * - R-26
     - The row tests checked another model input than the sizer's. They built ``disturb.Row`` with today's extracted wiring, while ``sevit size`` took the [disturb] table extracted from the cell of f0f60c7, and the 45.74 mV at fs_cold against 17.16 mV on the bench was on the sizer's path only.
     - tests/test_disturb_predictions.py builds the row with ``size.Equations(spec).row`` at all six corners, fs_cold included, and every case at the sizes of 11316e8 lies within 20 % of the extracted bench (doc/fit.md). The wiring follows the drawn cell and footer of each candidate through a fit on twelve extractions across the menus (``size.wiring``, [disturb.wiring] of spec/cell8t.toml, doc/wiring_fit.py), and tests/test_size_footer.py holds every term against today's extraction. On the cell of 11316e8 the footer's VVSS wiring is 10.4 % under it, which signoff/pending lists. The 45.74 mV came from a negative channel charge in the partition of RD where the gate capacitance dips at fs_cold, which only the spec's wiring met. tests/test_disturb_row.py holds the partition and the gate charge, the table's temperature at each corner, and RX at rest and on the rising edge against ngspice on the extracted cell.
   * - R-27
     - The datasheets described the cell and footer of 5ab2c04 and lacked two rules of use.
     - Both follow 11316e8 (``signoff run`` at fef1c71). doc/footer.md limits a footer to a sixteen-cell row, and doc/tile16.md forbids writing a column during a read.
