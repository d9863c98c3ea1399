=================================================
Ring DCO: Schematic and Extracted Block Compared
=================================================

1. Runs
=======

The block is the first-cut size set (K = 7, 23 mid units, 31 fine loads of 0.15 um, driver buffer of 0.3/0.6 and 0.8/1.6 um) as laid out by ``make layout`` of commit 55aa7e8. The extracted figures come from ``make signoff`` of that commit, where signoff ran the benches on the netlist that Magic extracted from the GDS, with wiring capacitance and no wire resistance. The fine deck at ss_cold, which ran past the 30 minute limit there, was run again alone by ``signoff sim signoff/dco_full.toml fine --corner ss_cold`` with a 120 minute limit. The schematic figures come from ``signoff sim ... --schematic`` of the range and fine benches on the same netlist, run on the same commit. All runs used a 5 ps step limit.

2. Range
========

The periods at code zero and at the highest code are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code zero, schematic (ps)
     - Code zero, extracted (ps)
     - Highest code, schematic (ps)
     - Highest code, extracted (ps)
   * - tt
     - 4526.9
     - 8528.3
     - 689.6
     - 1062.9
   * - ss_hot
     - 7378.0
     - 14322.4
     - 1103.4
     - 1752.6
   * - ss_cold
     - 6928.4
     - 13476.7
     - 1122.5
     - 1818.2
   * - ff_cold
     - 2974.9
     - 5420.1
     - 455.5
     - 676.7

Code zero is 1.8 to 1.9 times slower after extraction and the highest code 1.5 to 1.6 times. The highest code misses the 1250 ps of the specification at both slow corners (570.6 MHz at ss_hot, 550.0 MHz at ss_cold), while code zero keeps well under 400 MHz at every corner. The loop of the highest code carries 44.1 fF of wiring on ``fine``, 34.3 fF on ``r_0`` and 24.7 fF on ``mid`` (README, section 9).

3. Fine Step
============

The first and last fine step at mid 0 and at the top mid code, tap 0, are given below. A step is T(f) - T(f + 1), and the first step is the one from fine 0 to fine 1.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Mid 0, first / last, schematic (ps)
     - Mid 0, first / last, extracted (ps)
     - Top mid, first / last, schematic (ps)
     - Top mid, first / last, extracted (ps)
   * - tt
     - 1.34 / 1.03
     - 2.34 / 1.60
     - 1.17 / 0.90
     - 2.00 / 1.50
   * - ss_hot
     - 1.76 / 1.50
     - 3.50 / 2.60
     - 1.70 / 1.40
     - 2.70 / 2.20
   * - ss_cold
     - 1.80 / 1.40
     - 3.21 / 2.40
     - 1.70 / 1.40
     - 3.20 / 2.30
   * - ff_cold
     - 0.92 / 0.70
     - 1.65 / 1.17
     - 0.94 / 0.74
     - 1.37 / 1.00

The extracted steps are 1.5 to 2 times those of the schematic. The loads are the same, so the growth comes from the slower edge on the fine node, which makes the gate after it more sensitive to each load. The largest extracted steps lie past the 3 ps limit at both slow corners (3.60 ps at ss_hot and 3.40 ps at ss_cold, at mid 0), and the least (0.90 ps at ff_cold) keeps above 0.5 ps. No step was negative at any corner.

4. Coverage
===========

The cover bench, which gives the ratios of fine range over mid step and of mid range over tap step, runs only from ``signoff/dco_full.toml`` and has not been run on the extracted block. On the schematic the first tap step at tt (698 ps) exceeds the mid range at tap 1 (467 ps), a ratio near 0.67 against the 1.2 of the specification.

5. Sizing After Extraction
==========================

Held-code runs of the extracted block were made by hand during this change on scratch copies with the sizes below changed, each code held from time zero at a 5 ps step limit, with the period read on the fine node. The decks are not committed and the figures are a study, not sign-off. The fine step is one period difference, so it is good to about 0.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Sizes changed from the first cut
     - Highest code at ss_hot (ps)
     - Top mid step at ff_cold (ps)
     - Mid 0 first step at ss_hot (ps)
     - Highest code at tt (ps)
   * - none
     - 1736
     - 1.07
     - 3.2
     - 1050
   * - fine driver 3/3 um
     - 1619
     - 0.64
     - 2.0
     - 979
   * - fine driver 3/3 um, junction 0 3/6 um
     - 1524
     - 0.65
     - 2.0
     - 921
   * - fine driver 4/4 um
     - 1565
     - 0.47
     - 1.5
     - 946
   * - no driver buffer, fine driver 3/3 um, junction 0 3/6 um
     - 1071
     - 0.62
     - 4.3
     - 642
   * - no driver buffer, fine driver 4/4 um, junction 0 3/6 um
     - 994
     - 0.40
     - 3.8
     - 595

A stronger fine driver and junction 0 win back about 12 percent of the highest code at ss_hot and shrink the largest fine step, but not enough for row 1. Dropping the driver buffer meets row 1 at ss_hot, but the fine step at mid 0 then grows to about 7 times the least step at ff_cold, past the 6 that the fine step window allows, as the architecture warned. The sizes stay at the first cut until the delay model and the candidate search choose them with the extracted wiring.
