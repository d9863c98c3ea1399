=====================================
Ring DCO Testbenches: Simulation Cost
=====================================

1. Runs
=======

The benches of the ring DCO run on the block as Magic extracted it from the top layout, with the first-cut size set (K = 7, 23 mid units, 31 fine loads, driver buffer). The extracted netlist holds 430 kit devices and 1859 wiring capacitors. Each code costs two periods, the one in which the code changes and the measured one, because the sequencer changes the code right after a rising edge of ``clk`` and the bench measures the next full period. A tap change adds up to one ``ref`` cycle of running ring and two ``ref`` cycles of 5 ns with the ring stopped, and every deck starts with three ``ref`` cycles before ``en`` rises.

The table below gives the wall time, the simulated time and their ratio for every run of ``make signoff`` of commit 55aa7e8, in which range, fine, jump and power ran on the extracted block. Up to nine runs shared 8 cores with two held-code probes, so each ngspice ran on about one core and the seconds stand for CPU seconds. The step limits were 5 ps for range and fine and 10 ps for jump.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Bench
     - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - range
     - s, ns, s/ns
     - 249, 65.1, 3.83
     - 341, 93.2, 3.66
     - 707, 93.5, 7.56
     - 179, 48.3, 3.71
   * - fine
     - s, ns, s/ns
     - 727, 217.5, 3.34
     - 1063, 356.6, 2.98
     - 2354, 372.3, 6.32 (signoff sim)
     - 554, 140.3, 3.95
   * - jump
     - s, ns, s/ns
     - 161, 43.0, 3.74
     - 230, 61.7, 3.73
     - 433, 60.4, 7.17
     - 129, 38.4, 3.36
   * - power
     - s
     - 505
     -
     -
     -

The extracted block costs about 3.5 s per simulated ns at 5 ps and about twice that at ss_cold, against the 2.6 s that the plan assumed. Its periods are also 1.6 to 2 times those of the schematic (``doc/extraction.rst``), so every deck simulates that much longer. The fine deck at ss_cold stopped at the 30 minute limit of signoff, and its figures come from ``signoff sim signoff/dco_full.toml fine --corner ss_cold`` of the same commit, which shared the cores with three other runs.

2. What CI Runs
===============

CI runs range, jump and power at the four corners on the extracted block, with the faults drc_spacing and fine_short_lvs. The benches above then take 1476 s (range), 953 s (jump) and 505 s (power), 49 core-minutes in all. The whole ``make signoff`` of commit 55aa7e8, with fine in it, took 1926 s on 8 cores and 117 core-minutes. fine, fine_tap_1, fine_mc and cover run from ``signoff/dco_full.toml`` by hand with a 120 minute limit per run, and their rows stay open in ``signoff/pending``. No code, corner or sample of a bench was cut. The clean-clone ``.ci/run`` of commit ff09795, with these benches only, took 1323 s on 8 cores and 64.3 core-minutes, under the 100 core-minutes of a quiet machine. The figures of every later CI run are printed by ``.ci/run`` as wall time and core-minutes.

3. Step Limit
=============

One deck of the fine bench on the schematic at tt was run three times on 3 cores, each on its own core. At 20 ps it took 94 s and single fine steps lay between -0.6 and 2.9 ps. At 20 ps with ``reltol`` at 1e-4 it took 161 s and the steps still lay between 0.1 and 2.3 ps. At 5 ps it took 242 s (about 1.9 s per simulated ns) and the steps lay between 0.9 and 1.34 ps with a smooth trend. The fine benches therefore run at 5 ps, and cover at 10 ps.
