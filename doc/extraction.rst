=================================================
Ring DCO: Schematic and Extracted Block Compared
=================================================

1. Runs
=======

The block is the first-cut size set (K = 7, 23 mid units, 31 fine loads of 0.15 um, driver buffer of 0.3/0.6 and 0.8/1.6 um) in two floorplans. The first top layout (commit 2e85355) placed the fine bank as two rows of loads across the block. The loop floorplan of this release (commit 745741d) places the loads as an array about a fine spine, with the fine driver, junction 0 and the driver buffer in one core row above it (README, section 9).

The extracted figures of the first layout come from ``make signoff`` of commit 55aa7e8, whose layout equals that of 2e85355, and its fine deck at ss_cold from ``signoff sim signoff/dco_full.toml fine --corner ss_cold`` of the same commit. The extracted figures of the loop floorplan come from ``make check`` in the clean-clone CI run of commit 745741d (range and wiring), and from ``signoff sim signoff/dco_full.toml fine`` on a build of the same layout script (fine). A trial layout of commit 1aa7ac6, whose branches were on metal 2 over three array rows, is given where it was measured. The schematic figures come from ``signoff sim ... --schematic`` of the range and fine benches at commit 55aa7e8. Signoff extracts wiring capacitance and no wire resistance, and every run used a 5 ps step limit.

2. Floorplan of the Loop Nets
=============================

The rows of the loop floorplan are given below, from the lower edge. Each row is 4.48 um high and every other row is flipped.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Row
     - Cells
     - Loop nets
   * - 0 to 3
     - fine loads 0 to 30, three or four on each side of the spine
     - ``fine``: one metal 3 branch a row over the loads, crossed by the metal 3 spine
   * - 4
     - output buffer, coarse stage 1, driver buffer, fine driver on the spine, junction 0
     - ``fine`` trunk on metal 4, ``mid_b`` and ``mid_c`` between neighbours, the foot of the ``r_0`` and ``mid`` spines
   * - 5 to 7
     - mid units 0 to 22 and the main inverter, which sits in row 5 between the two spines
     - ``r_0`` and ``mid``: one metal 2 line a row each, joined by a metal 3 spine each
   * - 8 to 10
     - junctions 1 to 7 and coarse stages 2 to 7
     - none at the highest code

The fine controls leave the array sideways on metal 4, each on the side of its load, and the mid controls leave sideways within their own rows. No control crosses the fine spine or a branch. The block measures 27.52 by 49.28 um, 1454.7 um2 with its straps, against 45.68 by 26.88 um and 1281.6 um2 for the first layout.

3. Loop-Net Capacitance
=======================

The capacitance that Magic extracts on the five nets of the highest code is given below. Block is every capacitor on the net in the extracted block. In-cell is the part that the placed cells carry when each is extracted alone with the settings of signoff, and wiring is the rest (``bin/temring wiring`` in the CI run of 745741d). For the first layout the in-cell figures come from the same extraction of its placed cells, with the metal 3 trunk of the bank rows counted as wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Net
     - First layout, block (fF)
     - First layout, in-cell (fF)
     - First layout, wiring (fF)
     - Loop floorplan, block (fF)
     - Loop floorplan, in-cell (fF)
     - Loop floorplan, wiring (fF)
   * - fine
     - 44.0
     - 28.1
     - 15.9
     - 34.8
     - 28.1
     - 6.7
   * - r_0
     - 34.3
     - 26.7
     - 7.6
     - 32.0
     - 26.7
     - 5.3
   * - mid
     - 24.7
     - 16.7
     - 8.0
     - 23.5
     - 16.7
     - 6.8
   * - mid_b
     - 2.8
     - 1.5
     - 1.3
     - 2.0
     - 1.5
     - 0.5
   * - mid_c
     - 6.6
     - 2.0
     - 4.6
     - 2.5
     - 2.0
     - 0.5
   * - all five
     - 107.1
     -
     -
     - 89.7
     -
     -

The last row counts every capacitor on any of the five nets once. The wiring of the five nets fell from 37.4 to 19.7 fF, summed net by net, and the cells carry the same capacitance in both layouts, because the metal 3 branches land on the ``a`` tracks of the loads, which keep their least length. Coupling from ``fine`` to the ``y`` outputs of the loads, which swing against ``fine`` in a load that is on, is 8.24 fF in the loop floorplan against 8.23 fF in the first layout, and it was 9.00 fF in the trial layout with metal 2 branches.

4. Range
========

The periods at code zero and at the highest code are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 13 16 16 17

   * - Corner
     - Code zero, schematic (ps)
     - Code zero, first layout (ps)
     - Code zero, loop floorplan (ps)
     - Highest code, schematic (ps)
     - Highest code, first layout (ps)
     - Highest code, loop floorplan (ps)
   * - tt
     - 4526.9
     - 8528.3
     - 7546.9
     - 689.6
     - 1062.9
     - 951.9
   * - ss_hot
     - 7378.0
     - 14322.4
     - 12652.9
     - 1103.4
     - 1752.6
     - 1568.2
   * - ss_cold
     - 6928.4
     - 13476.7
     - 12011.8
     - 1122.5
     - 1818.2
     - 1628.7
   * - ff_cold
     - 2974.9
     - 5420.1
     - 4801.2
     - 455.5
     - 676.7
     - 606.7

The loop floorplan shortens the highest code by about 10 percent at every corner and code zero by 11 to 12 percent. The highest code still misses the 1250 ps of the specification at both slow corners (637.7 MHz at ss_hot, 614.0 MHz at ss_cold), and it lies 1.33 to 1.45 times over the schematic. Code zero keeps well under 400 MHz at every corner (208.3 MHz at ff_cold). In the same run the power bench measured 0.260 mA at 811.8 MHz at tt, and tap_jump gave 0.0040 percent at worst. The trial layout with metal 2 branches (CI of 1aa7ac6) gave 1643.7 ps at ss_cold and 1583.4 ps at ss_hot.

5. Cost of Loop-Net Capacitance
===============================

Held runs of the extracted loop floorplan at the highest code were made with ``benches/study/loop_wiring.tcl`` on a build whose layout script is that of commit 745741d. Every capacitor that touches one of the five loop nets is scaled and every other one kept, the controls are held at the highest code from time zero, ``en`` rises at 1 ns, and the period is the mean of three periods on ``fine`` from its fourth rising edge. The periods are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Loop-net capacitance (fF)
     - tt (ps)
     - ss_hot (ps)
     - ss_cold (ps)
   * - 89.7, as drawn
     - 937.2
     - 1550.6
     - 1602.4
   * - 67.3
     - 827.0
     - 1365.6
     - 1406.8
   * - 44.8
     - 716.4
     - 1180.0
     - 1210.8
   * - 22.4
     - 605.4
     - 993.8
     - 1014.3
   * - none
     - 493.6
     - 806.3
     - 817.0

The period is linear in the loop-net capacitance to within 2 ps. Each fF costs 8.76 ps at ss_cold, 8.30 ps at ss_hot and 4.95 ps at tt. The held period runs 1 to 2 percent under the one that the range bench measures with the decoder and the pin drivers. The 1250 ps of the specification therefore holds at ss_cold with at most 49.5 fF on the five nets, and at ss_hot with at most 53.5 fF, before any guard band. The same runs on the trial layout gave 8.90 ps per fF at ss_cold.

6. Fine Step
============

The first and last fine step at mid 0 and at the top mid code, tap 0, are given below. A step is T(f) - T(f + 1), and the first step is the one from fine 0 to fine 1.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Mid 0, schematic (ps)
     - Mid 0, first layout (ps)
     - Mid 0, loop floorplan (ps)
     - Top mid, schematic (ps)
     - Top mid, first layout (ps)
     - Top mid, loop floorplan (ps)
   * - tt
     - 1.34 / 1.03
     - 2.34 / 1.60
     - 2.52 / 1.80
     - 1.17 / 0.90
     - 2.00 / 1.50
     - 1.90 / 1.60
   * - ss_hot
     - 1.76 / 1.50
     - 3.50 / 2.60
     - 3.60 / 2.60
     - 1.70 / 1.40
     - 2.70 / 2.20
     - 2.70 / 2.30
   * - ss_cold
     - 1.80 / 1.40
     - 3.21 / 2.40
     - 3.35 / 2.50
     - 1.70 / 1.40
     - 3.20 / 2.30
     - 3.10 / 2.30
   * - ff_cold
     - 0.92 / 0.70
     - 1.65 / 1.17
     - 1.71 / 1.22
     - 0.94 / 0.74
     - 1.37 / 1.00
     - 1.17 / 1.00

The loop floorplan gives steps from 1.00 ps (ff_cold, top mid code) to 3.60 ps (ss_hot, mid 0), 27 of the 248 steps past the 3 ps limit at the two slow corners, and no negative step. Its steps lie within about 15 percent of those of the first layout, most of them a few percent larger, at the 0.1 ps resolution of some printed steps. The fine node carries 9 fF less, but the loads and their coupling to ``fine`` are unchanged, and the steps did not fall with the wiring as the plan expected. The fine deck at ss_cold took 1263 s on the loop floorplan, with up to ten runs on 8 cores, against 2354 s on the first layout. Fine gain nonlinearity lay from 10.0 to 22.4 percent against the 5 percent of the stretch row.

7. Coverage
===========

The cover bench, which gives the ratios of fine range over mid step and of mid range over tap step, runs only from ``signoff/dco_full.toml`` and has not been run on either extracted layout. On the schematic the first tap step at tt (698 ps) exceeds the mid range at tap 1 (467 ps), a ratio near 0.67 against the 1.2 of the specification.

8. Wiring Budget
================

The plan set 40 fF on the five loop nets (30 fF as the aim) at the first-cut sizes, so that row 1 would be met by the layout alone. The loop floorplan carries 89.7 fF, and the budget is missed. The placed cells alone carry 75.0 fF on these nets, summed net by net, as given below, so no floorplan of the first-cut cells can meet it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cells
     - Net
     - Count
     - In-cell (fF)
   * - mid units, input
     - r_0
     - 23
     - 19.8
   * - mid units, output
     - mid
     - 23
     - 15.5
   * - fine loads, input
     - fine
     - 31
     - 21.2
   * - junction 0, input and output
     - fine, r_0
     - 1
     - 3.7, 6.3
   * - fine driver, output and input
     - fine, mid_c
     - 1
     - 1.6, 1.3
   * - every other cell on the five nets
     -
     -
     - 5.6

A mid unit carries 0.86 fF on ``r_0`` and 0.67 fF on ``mid``, and a load 0.68 fF on ``fine``, mostly as poly and metal 1 fringe and as coupling to the neighbouring columns of the 4.48 um row, whose gates run the full height of the cell whatever the device width. The floorplans below were tried. The wiring column sums the wiring of the five nets net by net, and the fine step is the first step at mid 0 and at the top mid code at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Floorplan
     - All five (fF)
     - Wiring (fF)
     - Fine step at ss_hot (ps)
   * - First layout: bank rows across the block, controls at the lower edge
     - 107.1
     - 37.4
     - 3.50, 2.70
   * - Three array rows, metal 2 branches, every cell track 1.6 um long
     - 90.7
     - 17.5
     - not run
   * - Four array rows, metal 2 branches, no exit track near a branch
     - 90.7
     - not split
     - not run
   * - Three array rows, metal 2 branches, only wired tracks 1.6 um long (commit 1aa7ac6)
     - 90.0
     - 17.5
     - 3.74, 3.00
   * - Four array rows, metal 3 branches (this release)
     - 89.7
     - 19.7
     - 3.60, 2.70

The metal 3 branches cost 2.2 fF more wiring than the metal 2 ones but take 2.9 fF of track out of the loads, so the total is about the same. They keep the coupling from ``fine`` to the outputs of the loads at the level of the first layout, which brings the fine step back by 3 to 16 percent against the metal 2 branches.

With the cost of section 5, row 1 needs the five nets under about 49.5 fF at ss_cold. The routing of the loop floorplan is 19.7 fF, so the cells may carry about 30 fF, against 75.0 fF at the first cut. The mid stage is the largest part, and the candidate search must find the count and widths of the mid units and loads that meet it. The budget stays open in ``signoff/pending`` as ``temring:layout:loop_wiring``.

9. Sizing After Extraction
==========================

Held-code runs of the extracted first layout were made by hand on scratch copies with the sizes below changed, each code held from time zero at a 5 ps step limit, with the period read on the fine node. The decks are not committed and the figures are a study, not sign-off. The fine step is one period difference, so it is good to about 0.1 ps.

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

A stronger fine driver and junction 0 win back about 12 percent of the highest code at ss_hot and shrink the largest fine step, but not enough for row 1. Dropping the driver buffer meets row 1 at ss_hot, but the fine step at mid 0 then grows to about 7 times the least step at ff_cold, past the 6 that the fine step window allows, as the architecture warned. These runs were made on the first layout and were not repeated on the loop floorplan.
