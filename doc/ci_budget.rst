=====================================
Ring DCO Testbenches: Simulation Cost
=====================================

1. Cost of a Run
================

The benches of the ring DCO run on the block as Magic extracted it from the top layout, with the first-cut size set (K = 7, 23 mid units, 31 fine loads, driver buffer) on the loop floorplan. ngspice takes exactly one timepoint per step limit on this block, so a run costs its simulated time over its step limit, and a timepoint at ss_cold costs about twice one at the other corners. Every deck prints its simulated time as ``simulated_ns``, and ``benches/study/budget.tcl`` divides each run's seconds by it.

Each code costs two periods: the one in which the code changes and the measured one. The sequencer changes the code right after a rising edge of ``clk``, and the window opens at the first rising edge of the fine node after every changed pin has crossed mid-supply. Two earlier windows were tried and rejected, because they missed a ring held at the code from time zero by more than the 0.05 ps of the own test.

* A window opened in the period in which a fine code changes, at the fine edge that closed the window before, gave 0.96 ps for the first fine step at tt and mid 0 against 2.71 ps for the next period (extracted block, 10 ps). The fine edge that opens such a window still has the old load's slope, and the next gate's delay follows that slope.
* A window opened half a period after the change, at the next crossing of either sense, came out 0.062 ps short of the held ring for one fine load at tt and 0.43 ps short for a mid and fine change (schematic, 2 ps). The units that switch take longer than half a period to settle.

A tap change adds up to one ``ref`` cycle of running ring and two ``ref`` cycles of 5 ns with the ring stopped. Every bench starts on five ``ref`` pulses of 1 ns, which bring ``en`` up at 2.1 ns; the ring is static from the operating point until then, so the decoder's hold needs no settling time. A deck with a tap change after its first code has a second ``ref`` source in series, which runs the set's 5 ns period from 5.1 ns, after the last start pulse has fallen. Until commit 1345c98 only the fine benches started this way, and range, jump, cover and power ran the set's period from time zero, with ``en`` up at 10.1 ns. The first code of every bench skips one period after start-up. With ``ref`` left running at 1 ns, a 1 ps run of fine_tap_1 at ss_cold stopped with "timestep too small" at a ``ref`` edge, and it ran through once ``ref`` stopped.

2. Step Limit
=============

The step limit of each fine bench and corner is the largest of 10, 5 and 2 ps whose every step lies within 0.1 ps of a 1 ps run of the same deck. ``make accuracy`` runs short decks of the first and the last three fine steps at mid 0 and at the top mid code, eight steps per deck, on the extracted block of commit f0d9a2b, seven runs at a time on 8 cores. The table below gives the largest deviation of the eight steps and the seconds of each run, and the limit taken into ``benches/limits.tcl``. fine_mc runs at tt only and takes the limit of fine there.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 15 15 15 10

   * - Bench
     - Corner
     - 1 ps
     - 10 ps
     - 5 ps
     - 2 ps
     - Limit
   * - fine
     - tt
     - 274 s
     - 0.080 ps, 51 s
     - 0.020 ps, 88 s
     - 0.020 ps, 197 s
     - 10 ps
   * - fine
     - ss_hot
     - 432 s
     - 0.050 ps, 74 s
     - 0.030 ps, 158 s
     - 0.020 ps, 262 s
     - 10 ps
   * - fine
     - ss_cold
     - 1086 s
     - 0.040 ps, 165 s
     - 0.010 ps, 344 s
     - 0.020 ps, 616 s
     - 10 ps
   * - fine
     - ff_cold
     - 203 s
     - 0.200 ps, 46 s
     - 0.044 ps, 71 s
     - 0.020 ps, 136 s
     - 5 ps
   * - fine_tap_1
     - tt
     - 442 s
     - 0.060 ps, 88 s
     - 0.030 ps, 148 s
     - 0.040 ps, 296 s
     - 10 ps
   * - fine_tap_1
     - ss_hot
     - 678 s
     - 0.090 ps, 107 s
     - 0.060 ps, 221 s
     - 0.050 ps, 409 s
     - 10 ps
   * - fine_tap_1
     - ss_cold
     - 1796 s
     - 0.030 ps, 267 s
     - 0.050 ps, 513 s
     - 0.030 ps, 1059 s
     - 10 ps
   * - fine_tap_1
     - ff_cold
     - 324 s
     - 0.216 ps, 58 s
     - 0.030 ps, 88 s
     - 0.030 ps, 191 s
     - 5 ps

The short decks simulate 38.8 ns at tt, 63.5 ns at ss_hot, 66.6 ns at ss_cold and 25.2 ns at ff_cold for fine, and 65.3, 107.7, 106.8 and 42.2 ns for fine_tap_1. The study cost 181 core-minutes, 48 percent of it in the 1 ps runs. The seconds of that run include about 12 s of Verilator build per deck, which the study now leaves out of its timing. Its periods were read from measured edge times, which ngspice keeps to seven digits, so steps past 100 ns carry 0.1 ps of rounding. Only the fine_tap_1 decks at ss_hot and ss_cold ran past 100 ns, in their last steps at the top mid code. The benches now measure each window as one interval. The slow corners allow 10 ps because their edges are slower, and ff_cold needs 5 ps. At ff_cold the steps at 10 ps moved by up to 0.22 ps.

The own test ``bench-sim-limit-tt`` repeats one comparison on the extracted block in every CI run: the first fine step at the top mid code at tt came out 1.900 ps at 10 ps against 1.964 ps at 1 ps, 0.064 ps apart, past its own bound of 0.05 ps and within the study's 0.1 ps. The test is listed in ``tests/misses``.

ngspice places its timepoints from the breakpoints of the deck, so a step does not depend on the phase of the ring's edges against a fixed time grid. ``benches/study/start_phase.tcl`` runs the deck of that test with the first ``ref`` edge moved later by 2.5, 5, 7.5 and 500 ps (commit e7f6391, extracted block, four runs at a time on 4 cores). At 10, 5 and 1 ps the step came out 1.900, 1.936 and 1.964 ps at every shift of up to 7.5 ps, and 1.897, 1.934 and 1.969 ps at 500 ps. The 10 ps step thus lay at most 0.072 ps from the 1 ps run of the same shift, and the 5 ps step 0.035 ps. A trial start of four 0.5 ns pulses in place of five 1 ns pulses, however, moved the same 10 ps step to 1.695 ps (section 4), so the step at 10 ps depends on the edges and breakpoints that come before it by up to 0.28 ps. The accuracy study ran short decks, whose steps follow fewer codes than those of the fine bench, so its 0.1 ps bound is shown for those decks only (``temring:review:step_limit_timing``).

3. What CI Runs
===============

``signoff run signoff/dco.toml`` runs range, fine, fine_mc (40 samples at tt), jump and power at their corners on the extracted block, and the faults drc_spacing, fine_short_lvs, fit_fast_for_slow, fine_load_wide and fine_short_monotonic. signoff runs its checks side by side and its faults last, dividing the cores among the faults, so each fault runs its row's bench at the four corners one after another on one core. The wall time of CI is therefore the build and own tests, the longest check, and the longest fault chain. ``.ci/run`` runs ``make check`` under ``.ci/timed.py``, which prints the wall time of four phases (build and characterisation, own tests, signoff checks and signoff faults), the phases not reached, and the core-minutes of every process of the run. It becomes the subreaper of the run and reaps every process that ends under it, so the orphaned ngspice workers of signoff are counted too, also when its limit of 3300 s ends the run. Such a run prints that it was ended by the limit and fails. ``tests/ci.test`` holds these cases.

The clean-clone ``.ci/run`` of commit 8cc265f took 2917 s on 8 cores and 166.1 core-minutes. Its critical path is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Phase
     - Seconds
     - Longest part
   * - Build, extraction, characterisation and own tests
     - 413
     - ``tests/bench_sim.test``, eight runs side by side
   * - Checks, side by side
     - 942
     - spec: fine at ss_cold, 788 s
   * - Faults, one core each
     - 1561
     - fine_load_wide: fine at tt 222 s, ss_hot 297 s, ss_cold 759 s, ff_cold 273 s
   * - Total
     - 2916
     -

The runs of the spec check in the same CI run are given below as ngspice's elapsed seconds, simulated ns and seconds per simulated ns, from ``benches/study/budget.tcl``. Up to eight runs shared 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Bench
     - Step limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - range
     - 5 ps
     - 109 s, 54.7 ns, 1.99
     - 129 s, 72.6 ns, 1.78
     - 318 s, 72.9 ns, 4.37
     - 71 s, 43.0 ns, 1.65
   * - fine
     - 10 ps, 5 ps at ff_cold
     - 199 s, 193.5 ns, 1.03
     - 329 s, 321.7 ns, 1.02
     - 788 s, 338.2 ns, 2.33
     - 251 s, 122.2 ns, 2.05
   * - fine_mc
     - 10 ps
     - 40 samples of 60 to 110 s, 65.6 ns each
     -
     -
     -
   * - jump
     - 10 ps
     - 108 s, 46.7 ns, 2.32
     - 129 s, 59.4 ns, 2.17
     - 295 s, 58.5 ns, 5.05
     - 85 s, 37.5 ns, 2.27
   * - power
     - 20 and 5 ps
     - 265 s, 412.8 ns, 0.64
     -
     -
     -

The core-minutes of the spec check were 50.5 for fine_mc, 26.1 for fine, 10.4 for range, 10.3 for jump and 4.4 for power, 101.7 in all. The faults took 25.9 core-minutes in the fine_load_wide chain, 10.4 in fit_fast_for_slow and under 1 in the others. In the fine_load_wide chain the fine bench ran at 1.14, 0.92, 2.24 and 2.23 s per simulated ns at tt, ss_hot, ss_cold and ff_cold on a core of its own. fine_short_monotonic ended in 4 s, because signoff does not extract a block whose ports are shorted (``signoff/pending``). signoff starts jump and power after the samples of fine_mc, so the check ended about 150 s after fine at ss_cold.

fine_tap_1 and cover run only from ``signoff/dco_full.toml``. fine_tap_1 at ss_cold is priced at about 1300 s from the study above, and cover at ss_cold took 1797 s (812.6 simulated ns at 10 ps, 2.21 s per ns, ``signoff sim`` with eight runs on 8 cores). Either one would put the critical path past 50 minutes, so both stay out with their rows in ``signoff/pending`` until the faster ring of the search. No code, corner or sample of a bench was cut.

Every bench sets ``minutes`` to about three times its longest run: fine 40, fine_mc 15, and in ``signoff/dco_full.toml`` fine_tap_1 60 and cover 90. range, jump and power keep signoff's 30 minutes.

4. Two Cores
============

A machine of this kind may have 2 cores. The clean-clone run of commit 8b67afa held to cores 0 and 1 (``taskset -c 0,1``) was ended by its 3300 s limit in the spec phase, after about 2 minutes of build, 11.6 minutes of own tests and 40 minutes of spec checks. The runs of commit e7f6391 below were made side by side on one 8-core machine: ``.ci/run`` on a clean clone held to cores 0 and 1, and ``make check`` under ``.ci/timed.py`` with a limit of 7200 s, an empty home and environment, on a second clean clone held to cores 2 and 3, so that the fault phase is reached as well. A study on cores 4 to 7 ran during the first 20 minutes.

The phases below are those that ``.ci/timed.py`` printed. The 6-core run is the ``.ci/run`` of commit ae9bbae, which differs from e7f6391 in documents and a study script only, on a clean clone held to cores 0, 1 and 4 to 7 while the 7200 s run used cores 2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Phase
     - ``.ci/run``, 2 cores
     - ``make check``, 2 cores, 7200 s
     - ``.ci/run``, 6 cores
   * - Build and characterisation
     - 111 s
     - 116 s
     - 58 s
   * - Own tests
     - 439 s
     - 444 s
     - 203 s
   * - Signoff checks
     - 2750 s, ended by the limit
     - 3128 s
     - 1052 s
   * - Signoff faults
     - not reached
     - 1430 s
     - 1510 s
   * - Whole run
     - 3300 s, failed
     - 5118 s
     - 2823 s
   * - Core-minutes
     - 107.3
     - 149.0
     - 140.7

On 6 cores the fault phase was again the fine_load_wide chain on one core, so it took as long as on 2 cores. In the 7200 s run on 2 cores the spec check took 3098 s and 98.8 core-minutes (fine_mc 49.9, fine 27.1, jump 9.6, range 8.0, power 4.2), so the checks phase kept 1.9 of the 2 cores busy on average. The fault phase was the fine_load_wide chain on one core (fine at tt 199 s, ss_hot 263 s, ss_cold 731 s and ff_cold 213 s, 1406 s in all), while fit_fast_for_slow took 486 s on the other core. The runs of the spec check are given below, from ``benches/study/budget.tcl``, with at most two runs at a time on the 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Bench
     - Step limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - range
     - 5 ps
     - 66 s, 44.7 ns, 1.49
     - 109 s, 67.6 ns, 1.62
     - 243 s, 62.9 ns, 3.86
     - 61 s, 33.0 ns, 1.84
   * - fine
     - 10 ps, 5 ps at ff_cold
     - 188 s, 193.5 ns, 0.97
     - 305 s, 321.7 ns, 0.95
     - 854 s, 338.2 ns, 2.52
     - 281 s, 122.2 ns, 2.30
   * - fine_mc
     - 10 ps
     - 40 samples of 57 to 100 s, 65.5 ns each
     -
     -
     -
   * - jump
     - 10 ps
     - 90 s, 36.7 ns, 2.46
     - 142 s, 54.4 ns, 2.61
     - 270 s, 53.5 ns, 5.05
     - 72 s, 27.5 ns, 2.63
   * - power
     - 20 and 5 ps
     - 253 s, 378.8 ns, 0.67
     -
     -
     -

Against the 8-core run of 8cc265f (section 3), the earlier start cut range by 10.0, 5.0, 10.0 and 10.0 ns, jump by 10.0, 5.0, 5.0 and 10.0 ns at tt, ss_hot, ss_cold and ff_cold, and power by 34.0 ns. The fine benches kept their start.

On 2 cores a run of 55 minutes holds about 2 minutes of build and 7.4 of own tests, so the checks and faults must fit into about 45.6 minutes, with the fault phase as long as the longest fault chain. fine_tap_1 and cover would add about 44 and 57 core-minutes, priced from the seconds per simulated ns above (fine_tap_1 simulating about 1.68 times the ns of fine, as in the accuracy study, and cover the 812.6 ns of ss_cold scaled to the other corners as fine's ns are). The spec check would then cost about 199 core-minutes. If every bench costs f times less per code, the run ends within 55 minutes on 2 cores when 2 + 7.4 + 199 / (2 f) + 23.4 / f is at most 55, that is for f of at least 2.7. The benches and faults, about 131 core-minutes today and about 231 with fine_tap_1 and cover, must then cost about 86, a saving of about 145 core-minutes. That saving must come from the sizes of the candidate search, through shorter periods at mid 0 and fewer devices per timepoint, because no code, corner, sample, fault or bound is cut.

4.1 Own Tests
-------------

The held comparisons of ``tests/bench_sim.test`` cost most of the own tests. ngspice takes one timepoint per step limit on these decks, and the tolerances do not set it. The held_fine_tt deck of commit 1345c98 (two schematic rings, 3425 equations) took 1565 timepoints and 4997 iterations at 10 ps, 22 ms per timepoint, 85 percent of it in the device load. The same deck was run at other limits and tolerances, one core each, at most six at a time on cores 2 to 7. The spread is that of the held ring's periods 2 to 6 as the deck measures them, and the last column gives the spread of crossings taken through a cubic of four timepoints from the written waveform.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Step limit and options
     - Seconds
     - Spread, measured
     - Spread, cubic crossing
   * - 2 ps (the test's)
     - 124
     - 0.016 ps
     - 0.003 ps
   * - 5 ps
     - 61.5
     - 0.082 ps
     - 0.018 ps
   * - 10 ps
     - 33.3
     - 0.426 ps
     - 0.070 ps
   * - 10 ps, trtol=1
     - 30.9
     - 0.426 ps
     -
   * - 10 ps, reltol=1e-4
     - 39.4
     - 0.206 ps
     -
   * - 10 ps, reltol=1e-5
     - 56.2
     - 0.145 ps
     -

trtol left every timepoint in place. A tighter reltol costs more than a smaller step for the same spread, so the step limits of the test stay (2 ps at tt, 1 ps at ff_cold and for the start case, whose held ring moved by 0.021 ps at 2 ps). A crossing through a cubic would come within the 0.02 ps of the test at 5 ps (0.018 ps), but the benches measure with ngspice's linear crossing, and the test must measure as they do. The mean period at 10 ps was also 0.6 ps longer than at 2 ps, which a finer crossing does not remove.

The decks were therefore cut to what each comparison reads, as given below. The seconds are ngspice's analysis time in the ``.ci/run`` of e7f6391 on cores 0 and 1, where the eight decks shared the 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Deck
     - Step limit
     - ns, 8b67afa
     - ns, e7f6391
     - Seconds, e7f6391
   * - held_fine_tt
     - 2 ps
     - 14.26
     - 10.84
     - 282
   * - held_mid_tt
     - 2 ps
     - 10.25
     - 8.03
     - 233
   * - held_fine_ff_cold
     - 1 ps
     - 9.96
     - 7.76
     - 331
   * - held_mid_ff_cold
     - 1 ps
     - 7.48
     - 6.01
     - 269
   * - held_start_tt (one ring)
     - 1 ps
     - 9.89
     - 7.72
     - 228
   * - limit_bench (extracted)
     - 10 ps
     - 6.93
     - 6.93
     - 48
   * - limit_1ps (extracted)
     - 1 ps
     - 6.92
     - 6.92
     - 215
   * - fine_short (extracted, ss_cold)
     - 10 ps
     - 56.28
     - 13.36
     - 169

* The stepped ring of each held comparison runs three codes instead of five, holding the second code for two periods, so that the run goes on past the held ring's seventh rise, where its period 6 ends.
* In the start case the stepped ring keeps one code from time zero, so it is itself a ring held at that code, and the deck measures its periods 2 to 6 in place of a second ring's. The figures came out the same as with two rings (722.5893 against 722.5953 ps, spread 0.0136 ps).
* The short deck runs fine codes 16 to 18 at the top mid code only, where the step from 17 to 18 came out -0.583 ps. At mid 0 the same step had been -0.446 ps (8b67afa).
* The sequencer libraries are built side by side before the runs, and decks with the same sequencer share one (five builds instead of eight, 40 s instead of about 90 s on 2 cores).

Every held comparison gave the same figures as at 8b67afa. Run alone on cores 0 and 1 just before commit e7f6391, with the same decks, the file took 327 s of wall time and 615 s of user CPU, against 555 s and 1005 s at 8b67afa. The start of the fine benches and of the decks of this file was not changed. A trial at commit 8b67afa that started every deck on four ``ref`` pulses of 0.5 ns moved the held ring of held_mid_tt to a spread of 0.0284 ps and the 10 ps step of limit_bench from 1.900 to 1.695 ps (section 2), so it was not taken. That trial's run gave 874 s of user CPU, more than its shorter decks account for beside the run above, and it was not repeated.

On 2 cores the own tests took 439 s in the ``.ci/run`` of e7f6391, against 4 minutes asked for them (``temring:budget:own_tests``). ``tests/bench_sim.test`` takes about 330 s of it. Its held comparisons need a step of 1 or 2 ps, at which the eight decks cost about 600 s of CPU even though each simulates only the periods that its comparison reads.
