=====================================
Ring DCO Testbenches: Simulation Cost
=====================================

1. Runs
=======

The benches of the ring DCO run on the schematic of the first-cut size set (K = 7, 23 mid units, 31 fine loads, driver buffer) through the decoder and a bench sequencer in d_cosim. Each code costs two periods, the one in which the code changes and the measured one, because the sequencer changes the code right after a rising edge of ``clk`` and the bench measures the next full period. A tap change adds up to one ``ref`` cycle of running ring and two ``ref`` cycles of 5 ns with the ring stopped, and every deck starts with three ``ref`` cycles before ``en`` rises.

The table below gives the wall time of every run of the whole schematic run of commit 5a6b60a (``signoff run signoff/dco.toml`` with every bench in it). Eight runs shared 8 cores with three runs of the own tests, so each ngspice ran on less than a core and the seconds are CPU seconds inflated by that load. The step limits were then 10 ps for fine and fine_tap_1 and 20 ps for fine_mc and cover.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
     - Sum (s)
   * - range
     - 156
     - 193
     - 329
     - 112
     - 790
   * - fine
     - 261
     - 366
     - 706
     - 201
     - 1534
   * - fine_tap_1
     - 436
     - 643
     - 955
     - 304
     - 2338
   * - cover
     - 560
     - 698
     - 1057
     - 497
     - 2812
   * - jump
     - 156
     - 170
     - 238
     - 102
     - 666
   * - fine_mc, 40 samples at tt
     - 3001
     -
     -
     -
     - 3001

The run took 1706 s on 8 cores and 10566 CPU seconds (176 core-minutes, from ``time`` on the signoff command), against the 120 core-minutes that CI may take on a machine of two cores. ss_cold costs two to three times tt, because every period there is 1.5 to 1.7 times longer.

2. Step Limit
=============

One deck of the fine bench at tt was run three times on 3 cores, each on its own core. At 20 ps it took 94 s and single fine steps lay between -0.6 and 2.9 ps. At 20 ps with ``reltol`` at 1e-4 it took 161 s and the steps still lay between 0.1 and 2.3 ps. At 5 ps it took 242 s (about 1.9 s per simulated ns) and the steps lay between 0.9 and 1.34 ps with a smooth trend. Held rings at ff_cold at 10 ps moved by 0.4 ps from period to period at one code. The fine benches therefore run at 5 ps, and cover at 10 ps.

3. What CI Runs
===============

CI runs range, fine, jump and power at the four corners. fine_tap_1, fine_mc and cover run from ``signoff/dco_full.toml`` by hand, and their rows stay open in ``signoff/pending``. No code, corner or sample of a bench was cut. The figures of the CI run that follows this change are printed by ``.ci/run`` as wall time and core-minutes.
