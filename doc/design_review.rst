=======================================
Ring DCO Design Review: Findings Status
=======================================

1. Findings of the Plan Review
==============================

The plan of the ring DCO was reviewed before design work started, and the plan was changed for every finding. The table below gives each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the stage of the build order that will add its test, and its rows stay in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 7 20 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A shared 15-way tap node is slower than budgeted.
     - One selected tri-state and 14 idle ones on one node took 299 to 333 ps at tt and 498 to 555 ps at ss_hot, so the highest code gave 561 to 756 MHz at the slow corners.
     - high
     - Tap chain of 2:1 junctions, and tap 0 skips the coarse chain. The junction cells ``dco_junction`` and ``dco_junction_0`` are drawn and signed off.
     - Range bench at ss_hot and ss_cold, added with the schematic benches (build order 3) and run again after extraction (build order 4).
   * - 2
     - Fine range over mid step falls below 1.2 at ss_cold.
     - The NAND load step scales 0.95 to 1.33 at ss_cold against 1.54 to 1.68 for a plain mid stage, so 1.5 at tt became 0.93 to 1.22.
     - high
     - Budget with the NAND load's own corner factor, 23 mid units with 17 ps steps and a target of 2.6 at tt.
     - Cover bench at ss_cold and ss_hot and a search case with ss_cold factors that rejects 1.5 at tt (build order 3).
   * - 3
     - The benches would measure an earlier code.
     - Default bridge and d_cosim delays hold a code change back by 2.5 ns, so the first fine step read 323 ps.
     - high
     - Delays of 1 ps and edges of 10 ps, and each period measured after every changed pin has crossed mid-supply.
     - Stepped fine run at tt and ff_cold against runs held at each code (build order 3).
   * - 4
     - The code-to-pin mapping was reversed, and d_cosim lists vector bits most significant first.
     - Code zero took the shortest chain, and an index-ordered port list switched mid unit 14 first.
     - high
     - ``tap_(K-c)`` with ``tap_K`` the longest loop, and port lists taken from the Verilog declarations.
     - Icarus case that code zero takes the longest loop, and a cover run at tt (build order 3).
   * - 5
     - The fine step equation leaves out the slope effect on the next gate.
     - One load moved the fine node by 0.87 ps but the loop by 1.71 ps at tt, so the node equation was 25 to 42 percent low.
     - high
     - Stages characterised in context and the loop sensitivity fitted. The fine node is characterised at tap 0 and tap 1 and at the lowest and the top mid code, and its loop slope is 1.29 to 1.46 times its node slope at tt.
     - ``tests/fit.test`` sets the fitted step of a 0.3 um load against one driver, load and next-gate run at tt (2.29 against 2.05 ps). ``model-fine-direct`` in ``tests/model.test`` switches one placed load of the set's width in such a run: 1.62 ps against 1.57 ps from the fitted loop slope and the load's effective capacitance step. The fine bench prints predicted_step at both mid codes, outside CI (``doc/prediction.rst``).
   * - 6
     - The CI time table was 1.5 to 2 times low.
     - Inverter-pair pin drivers add 248 devices, fine_mc assumed one period per code and the faults run fine at four corners.
     - medium
     - Resistor pin drivers, fine_mc at a 10 ps step, 1.5 periods per code, and the table rebuilt from the first extracted run.
     - Seconds per simulated ns logged by the first extracted bench (build order 4). CI time of each run is printed by ``.ci/run``.
   * - 7
     - A short between two fine control nets can give a negative step.
     - The merged net at 0.55 V leaves two loads half on, and the step read -1.4 ps at ss_cold.
     - medium
     - The outcome follows the bench driver model, and the fault run decides it.
     - Fault fine_short_monotonic, added with the fine bench (build order 5). A miss is listed with its step.
   * - 8
     - Coarse code 15 selected no tap with 15 stages.
     - Tap ``K-1-c`` was -1, the tap node floated and the ring stopped.
     - medium
     - Sixteen taps for the 4-bit field, and mid and fine values above their top clamped.
     - Icarus over every field value and a schematic run from power-up with every control low (build order 3).
   * - 9
     - The locked tt corner was not in the corner set.
     - Predictions existed only for the crossings, so the post scripts at tt would exit non-zero.
     - medium
     - ``specs/corners.tcl`` holds the locked corners under their names with the crossings, and ``tests/spec.test`` holds them equal to the limits file. Every corner is characterised and fitted.
     - ``model-predict-file`` holds a prediction for every corner of the set. ``model-prediction-missing`` and ``model-post-corner`` fail on a missing file, a missing corner and a missing ``SIGNOFF_CORNER``.
   * - 10
     - The starving length had no fitted equation.
     - R = r / W has no length term, so the search would take the shortest length, and f_lowest missed at ff_cold.
     - medium
     - R = r(L) / (W + w0(L)) at each characterised length, 0.13 um and 0.25 to 1.0 um.
     - ``tests/fit.test`` holds R at 0.5 um above R at 0.13 um at equal width, and the fitted R within 15 percent of V / I of two DC points at 0.13 and 0.5 um.
   * - 11
     - The code nearest 800 MHz can fall below the 800 to 820 MHz window.
     - One fine code moves 0.77 MHz near 800 MHz, so the nearest code is below 800 MHz in about half of all builds.
     - medium
     - Search for the code nearest 810 MHz.
     - Search test on a table with codes at 799.7 and 800.5 MHz in both orders (build order 3).
   * - 12
     - The guard bands did not cover the claimed model error.
     - The first cut's 682 ps at tt gave 1330 ps at ss_hot with a 20 percent error.
     - low
     - Derate by the measured model error, and by 20 percent until a build has measured it.
     - Search case that applies the derate (build order 8). The prediction errors that it derates by are measured in ``doc/prediction.rst``.

The review found loop parity, the static state with ``en`` low, the start-up edge, the fine step's independence of the mid drive, the fine step window, the outcomes of two planted faults, the supply current and the area sound.

2. Cases of the Second Review
=============================

A second reading of the plan raised three cases, none of them simulated. Each was run on the shortest bench that shows it, a schematic of the first-cut ring at tt written by ``benches/study/ring_first_cut.tcl``. The runs, commands and figures are in ``benches/study/RESULTS.txt``. The cases and their outcome are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 30

   * - No.
     - Case
     - Outcome at tt on the first-cut schematic
     - Status
   * - 1
     - A jump from tap 0 to tap 15 leaves extra edges in the long loop, which then runs near three times its frequency.
     - After a jump from the highest code to code zero the period is 8.006 ns from the first full period on, equal to a run held at code zero, at two jump instants half a period apart. With only the tap changed, one period of 3.32 ns follows the jump and the extra edges merge within it. At the highest code the fast edges reach only c_7, so c_8 to c_15 and the tap chain hold no edges.
     - The case does not hold for the first cut. A jump bench from the highest code to code zero is still to be run at the four corners on the extracted block, because a faster coarse chain carries edges further. It is listed in ``signoff/pending``.
   * - 2
     - The fine step is measured only at tap 0, where the gate after ``fine`` is junction 0. At every other tap it is the first starved stage.
     - The step of the first load switched on is 1.81 ps at tap 0 and 2.11 ps at tap 1 (16 percent larger), and the last step is 2.22 ps against 2.37 ps (7 percent larger).
     - The case holds. The fine sensitivity is characterised with both next gates at every corner, and its fitted step at tt is 2 to 3 percent larger at tap 1 on the extracted cells. The fine bench and the mid sweep of the cover bench must still run at tap 0 and tap 1 at all four corners, and they are listed in ``signoff/pending`` until those benches exist.
   * - 3
     - The search has no mismatch margin, and the only mismatch bench checks the sign of the fine step at tt.
     - Not run, because mismatch characterisation and the search are not built yet.
     - The rule is taken into the characterisation and the search: mismatch spread against width is characterised and added to the guard band, fixed-seed mismatch samples of the fine step and the coverage are run at the corner with the least margin, and the fine_mc sweep is run at all four corners as an own bench beside the locked row. It is listed in ``signoff/pending``.

3. Findings of the First-Cut Study
==================================

The same runs showed two departures from the first-cut figures of the plan. They are listed below, because both bear on later stages.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Quantity at tt
     - Plan
     - First-cut schematic
     - Consequence
   * - Tap step from tap 0 to tap 1
     - 268 ps
     - 680 ps
     - Junction 1 (0.4 and 0.8 um stacked devices) drives the b input of junction 0 (2 and 4 um). The mid range of about 390 ps does not cover such a step, so the tap chain must taper towards junction 0 in the sizing stage, and mid_covers_tap stays open until it does.
   * - CPU time of a ring of 520 devices at a 2 ps step
     - 3.5 s per ns
     - 6.0 to 6.8 s per ns
     - The CI time table must be rebuilt before the benches are added, as finding 6 requires.

The highest code gave 579.7 ps against the 544 ps of the plan, and the first fine step 1.81 ps against 1.71 ps. The plan leaves the mid unit spread, the enable inverter sizes and the output buffer load open, so that difference was not traced.

4. Second Round of the Plan Review
==================================

After the unit cells landed the plan was reviewed again. The three findings and the two cases of that round are given below with the runs that now cover them. The runs are the schematic runs of the benches at commit 5a6b60a and the own tests, and none was made after extraction.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - No.
     - Finding or case
     - Run
     - Status
   * - R2-1
     - The fine bench dropped the lowest mid code, where the step is largest.
     - The fine and fine_tap_1 benches sweep every fine code at mid 0 and at the top mid code. With the driver buffer the first-cut step at tt is 1.20 ps at mid 0 against 1.21 ps at the top mid code (held runs at a 5 ps limit), against 2.06 and 1.17 ps without it.
     - Run on the schematic at four corners. fine_tap_1 runs outside CI for its cost.
   * - R2-2
     - The jump bench started from the one code whose coarse chain holds no full-swing edges.
     - The jump bench holds tap 1 at the top mid and fine codes for four periods and then takes code zero through the decoder's stop. The first full period after the restart was within 0.007 percent of a ring held at code zero at tt. The ss_cold run measured its held ring too late and gave no figure, which is mended.
     - Row tap_jump on the schematic; the study at two jump phases and with ``en`` held high is not run.
   * - R2-3
     - The CI table broke its own cap.
     - ``doc/ci_budget.rst`` gives the run times of every bench. The whole run took 176 core-minutes with two periods per code, so three benches run outside CI.
     - Open: the budget is not met with every bench in CI.
   * - Case 1
     - A tap jump leaves extra edges in the long loop.
     - Covered by the jump bench above at four corners.
     - Open after extraction.
   * - Case 2
     - The fine step is measured only at tap 0.
     - fine_tap_1 ran at four corners at a 10 ps limit; its least step was 0.37 ps at ff_cold.
     - Open: the bench is outside CI and its rows are pending.

The runs below now cover findings of the first round.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - No.
     - Run
     - Outcome
   * - 3
     - ``tests/bench_sim.test`` steps one fine code and one mid and fine code at tt and ff_cold and compares the period with a ring held at that code from time zero, at the fine bench's 5 ps limit.
     - At tt 0.01 and 0.11 ps apart, at ff_cold 0.06 and 0.11 ps, against 0.05 ps asked. Repeated periods of one held code also moved by about 0.1 ps, so the spread is taken for numerical rather than a late code, and a period later was not tried. Three cases are listed in ``tests/misses``. A fine step at 5 ps agreed with a 1 ps limit to 0.02 ps.
   * - 4
     - ``tests/decoder.test`` runs the decoder in Icarus over every value of every field, and the decks take their d_cosim port lists from the Verilated header.
     - Code zero selects ``tap_K``. vlnggen lists ports by C type, ports of up to 8 bits ahead of wider ones, so the order of the Verilog declarations alone was wrong. The first deck that followed it drove ``done`` from a fine load bit.
   * - 8
     - ``tests/decoder.test`` checks the clamp of every coarse value above K to tap 0, and of mid and fine above their tops.
     - Passed for K = 1, 4, 7 and 15. The schematic run from power-up with every control low is not run.
   * - 11
     - ``tests/bench.test`` searches a table with codes at 799.7 and 800.5 MHz in both orders for the code nearest 810 MHz.
     - 800.5 MHz is taken in both orders. The power bench at tt found no code near 810 MHz, because the first tap step leaves a gap from 1144.6 to 1376.0 ps, and measured 0.184 mA at 875 MHz.


5. Third Round of the Plan Review
=================================

After the top layout landed the plan was reviewed a third time. Findings R3-1 to R3-5 concern the bench cost and the CI budget and are answered by the bench repair. Finding R3-6, on the wiring of the loop nets, is answered by the loop floorplan. The runs are named in each row, and the cost of every run is given in Ring DCO Testbenches: Simulation Cost.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - No.
     - Finding
     - Run
     - Status
   * - R3-1
     - Cover at ss_cold runs past the 30 minutes of a signoff run.
     - ``signoff sim`` of ``signoff/dco_full.toml`` cover at ss_cold on the loop floorplan took 1797 s at 10 ps for 812.6 simulated ns, with eight runs on 8 cores. Every bench now sets ``minutes``.
     - Covered. Cover, and fine_tap_1 with it, stay out of the CI run with their measured time in ``signoff/pending`` (``temring:budget:benches``) until the faster ring of the search, because with them the critical path passes 50 minutes.
   * - R3-2
     - The faults run last on one core each, so 8 cores did not give 60 minutes.
     - ``.ci/run`` prints the critical path as the build and own tests, the longest of signoff's checks, which run side by side, and the faults, which run last. The clean-clone CI of commit 8cc265f took 413 s of build and own tests, 942 s of checks and 1561 s of faults, 2916 s in all on 8 cores, and 166.1 core-minutes.
     - Covered on 8 cores, 1.4 minutes inside the 50 minutes. The 2-core case needs about 83 minutes and stays open in ``signoff/pending`` (``temring:budget:two_cores``).
   * - R3-3
     - The 1 ps accuracy runs were neither budgeted nor placed.
     - ``make accuracy`` runs 32 short decks outside CI, in 181 core-minutes. The held-ring own test compares one fine code at tt at 2 ps, where the held ring moved by 0.016 ps from period to period, and the mid and ff_cold cases at a limit where it moves by less than 0.02 ps.
     - Covered. The mid case at tt misses the 0.05 ps bound by 0.02 ps and is listed in ``tests/misses`` with its figure.
   * - R3-4
     - The step-limit rule left out ss_hot and had no fallback below 5 ps.
     - ``make accuracy`` compared 10, 5 and 2 ps with 1 ps at all four corners for fine and fine_tap_1, and falls back to 1 ps where none holds. 10 ps held at tt, ss_hot and ss_cold (largest deviation 0.09 ps) and 5 ps at ff_cold, where 10 ps moved a step by 0.22 ps.
     - Covered. ``benches/limits.tcl`` holds the limits, and the fine benches are signoff commands that take the corner's limit.
   * - R3-5
     - The CI table left out jitter and pushing and halved fine_mc.
     - The table of Ring DCO Testbenches: Simulation Cost, section 3, is rebuilt from the clean-clone CI of commit 8cc265f. fine_mc took 40 samples of 60 to 110 s, 50.5 of the 101.7 core-minutes of the spec check.
     - Covered for the benches that exist. The jitter and pushing benches of the stretch rows are not built, and their row stays in ``signoff/pending`` (``temring:review:jitter_pushing``).
   * - R3-6
     - The wiring budget of the loop nets still missed row 1.
     - The loop floorplan cut the capacitance of the five loop nets from 107.1 to 89.7 fF, and their wiring from 37.4 to 19.7 fF, in the clean-clone CI of commit 745741d. f_highest rose from 550.0 to 614.0 MHz at ss_cold and from 570.6 to 637.7 MHz at ss_hot. Held runs with the loop-net capacitors scaled gave 8.76 ps per fF at ss_cold and 817.0 ps with none (Ring DCO: Schematic and Extracted Block Compared, section 5).
     - Open. The placed cells carry 75.0 fF on the loop nets at the first-cut sizes, so the budget of 40 fF is out of reach of any floorplan of them and stays in ``signoff/pending`` (``temring:layout:loop_wiring``) for the candidate search.

6. Fourth Round of the Plan Review
==================================

The fourth round found that no size set within the landed variables comes near the coverage rows, and it asked for mid units with an enable pair of their own length, a main inverter of its own length, junction 0 with its b side sized apart and coarse stage 1 sized apart. The cells, runs and tests of each finding are given in the table below. The cover runs were made by ``signoff sim`` of ``signoff/dco_full.toml`` outside CI, and the model figures by ``make predict`` on the commit that added this section.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - No.
     - Finding
     - Test or run
     - Status
   * - R4-1
     - The channel and gate area of long devices load the loop nets.
     - The characterisation fits the gate capacitance at every starving length (10.4 fF per um for an NMOS at 1.0 um at tt against 2.23 at 0.13 um) and the channel charge that an on unit's idle stack draws from ``mid`` (9.42 fF per um of NMOS and 7.82 of PMOS at 1.0 um at tt), and the model counts both at every mid code. The long mid stage context (0.5 um main inverter, eight units with 1 um enable pairs) and the hand comparisons of ``tests/hand.test`` show the effect: with the eight units on, the context's stage delay at tt stayed at 389.0 ps against 386.5 ps with them off, and in a held ring at tt one 0.30/0.60 um unit at 1 um slowed the period by 39.5 ps where the model gave 41.0 ps faster.
     - Open. The model predicts the long context 7 to 17 percent fast with the units off and 23 to 27 percent fast with them on, over the 13 corners (listed misses ``model-long-terms`` and ``hand-mid-sign``, row ``temring:model:long_mid`` in ``signoff/pending``). The load slopes of the contexts show the on units short of their modelled drive (0.77 to 0.81 on the long context, 0.54 to 0.62 on the first cut, whose shortfall the fitted k takes up) and 17 to 23 percent more charge per long on unit than the model counts. A slow input edge against a strong stage's own RC raises the units' R, which one k per stage kind cannot follow (Ring DCO: Delay Model and Prediction, section 6.3).
   * - R4-2
     - The coverage chain did not close.
     - ``benches/study/second_cut.tcl`` took 144 size sets in two grids of the new variables, each on its own drawn floorplan (Ring DCO: Delay Model and Prediction, section 6). The floorplan router found no route for 32 of them. Of the 112 predicted, 61 met row 1 at the four CI corners, and the best of those reached a predicted fine over mid of 0.400 and mid over tap of 0.397. Its schematic cover runs gave 0.768 and 0.330 at tt and 0.538 and 0.396 at ss_cold.
     - Open. No covering set was found, and the rows stay in ``signoff/pending`` (``temring:sizing:second_cut``) for the candidate search.
   * - R4-3
     - The wider word broke the CI limit.
     - Not run here. The word stays at 4, 5 and 5 bits.
     - Open for the candidate search, which prices a wider coarse field before it widens it.
   * - R4-4
     - The frontier could not be proven by enumeration.
     - Not run here. The study above samples a grid and is not a frontier.
     - Open for the candidate search.
   * - R4-5
     - Equal mid steps hold at one corner only.
     - ``build/dco/predict.tcl`` holds every mid step and tap step at every corner. On the first cut the cover bench at tt and ss_cold was compared with them step by step (``benches/study/cover_compare.tcl``). The first mid step at tap 0 is 310.4 ps at tt and 609.4 ps at ss_cold, 1.96 times, while the last is 3.9 and 7.7 ps, 1.97 times, so the first cut's unequal steps scale alike. The model with its input-edge term chained around the loop put the steps 26 to 58 percent above the simulated ones at ss_cold against 35 percent and less at tt, and with the term of the own part only, as it stands, they lie 15 to 37 percent below at ss_cold and 41 percent or less below at tt.
     - Open. The per-step error of the mid steps misses the 10 percent of the comparison (row ``temring:model:coverage`` in ``signoff/pending``), and a set with equal steps at ss_cold waits for a model that holds on long devices.
   * - R4-6
     - Mismatch was keyed to width only.
     - Not run here.
     - Open in ``signoff/pending`` (``temring:review:mismatch_margin``).
   * - R4-7
     - CI does not end on 2 cores.
     - Ring DCO Testbenches: Simulation Cost, section 4, gives the 2-core runs.
     - Open in ``signoff/pending`` (``temring:budget:two_cores``).
