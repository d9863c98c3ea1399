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

The own test ``bench-limit-1`` repeats one comparison on the extracted block in every CI run: the first fine step at the top mid code at tt came out 1.900 ps at 10 ps against 1.964 ps at 1 ps, 0.064 ps apart, past its own bound of 0.05 ps and within the study's 0.1 ps. The test is listed in ``tests/misses``.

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

A machine of this kind may have 2 cores. The clean-clone run of commit 8b67afa held to cores 0 and 1 (``taskset -c 0,1``) was ended by its 3300 s limit in the spec phase, after about 2 minutes of build, 11.6 minutes of own tests and 40 minutes of spec checks, with the fault phase (21 minutes for the fine_load_wide chain on one core of the 8-core run) still to come. That is about 75 minutes in all, so the 2-core figure stays open in ``signoff/pending`` (``temring:budget:two_cores``). The 2-core run has not been repeated since, and the phase figures of ``.ci/timed.py`` have not yet been taken from a 2-core run.

The held comparisons of ``tests/bench_sim.test`` cost most of the own tests. Run alone on cores 0 and 1 at commit 8b67afa, the file took 555 s of wall time and 1005 s of user CPU. Its eight decks simulated the times below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Deck
     - Step limit
     - Simulated ns, 8b67afa
     - Simulated ns, trial
   * - held_fine_tt
     - 2 ps
     - 14.26
     - 9.84
   * - held_mid_tt
     - 2 ps
     - 10.25
     - 7.03
   * - held_fine_ff_cold
     - 1 ps
     - 9.96
     - 6.76
   * - held_mid_ff_cold
     - 1 ps
     - 7.48
     - 5.01
   * - held_start_tt
     - 1 ps
     - 9.89
     - 6.72
   * - limit_bench (extracted)
     - 10 ps
     - 6.93
     - 5.93
   * - limit_1ps (extracted)
     - 1 ps
     - 6.92
     - 5.92
   * - fine_short (extracted, ss_cold)
     - 10 ps
     - 56.28
     - 34.45

The trial cut every deck to what its comparison reads. Every bench started on four ``ref`` pulses of 0.5 ns, so ``en`` rose at 1.1 ns, and the set's 5 ns ``ref`` followed only in decks with a later tap change. The stepped ring of each held comparison ran three codes instead of five (eight periods, one past the held ring's seventh rise), and the short deck ran fine codes 16 to 18 instead of 15 to 19. The simulated time fell by 15 to 39 percent, but the file still took 498 s of wall time and 874 s of user CPU on cores 0 and 1, so the cost of these decks does not follow their simulated time, and the cause was not found. The trial also moved two comparisons:

* bench-held-tt-mid-still: the held ring at tt and the mid change moved by 0.0284 ps from period to period at 2 ps, against 0.0095 ps before and the test's 0.02 ps.
* bench-sim-limit-tt: the first fine step at the top mid code at tt came out 1.695 ps at the 10 ps limit against 1.975 ps at 1 ps, 0.28 ps apart, where the same comparison had given 1.900 against 1.964 ps. A start 1 ns earlier moved a 10 ps step by 0.2 ps, so the 10 ps limit at tt holds the study's 0.1 ps only for the deck timing that the study ran.

The trial was therefore not taken into the benches or the own tests. With its start, ``signoff sim`` of range and jump at ss_cold simulated 63.9 and 49.5 ns against 72.9 and 58.5 ns, and gave the same f_highest (613.98 MHz), a predicted_offset error of 10.07 percent and a tap_jump error of 0.0004 percent, within its row. The own tests therefore still take about 11.6 minutes on 2 cores, as in the run of 8b67afa, against the target of 4.
