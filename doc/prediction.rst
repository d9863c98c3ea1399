====================================
Ring DCO Delay Model and Prediction
====================================

1. Model
========

``lib/model.tcl`` predicts the period of the ring at any code from the fitted equations of every corner (``build/fit/CORNER.tcl``), the size set and the floorplan. The loop at a code is the fine driver, the starved stages up to the tap, the junctions back from the tap to junction 0, the mid stage and the driver buffer. Every stage adds its delay on both edges to the period.

The delay of a stage follows equation (3) of the review, t = ln 2 (R1 (C1 + C2) + R2 C2), on each edge. R is the fitted switching resistance r(L) / (W / f + w0) / f of a device of f fingers, with the narrow factor of fingers under 0.3 um. A stack node between the rail and the device that switches already sits at the rail, so it takes no charge (C1 = 0 in the starved stage and in the NAND2 fall). Parallel branches of the mid stage add their conductance. The load C2 is the sum of the gate and drain capacitance of every device on the node (fitted per width), the on or off input capacitance of the fine loads, the in-cell capacitance of the placed cells (section 10 of the README) and the routed wiring, which is the wiring fit applied to the drawn lengths of the floorplan. A fine load that is on adds its input-to-output coupling once more, because its output then swings against its input.

Equation (3) assumes a step at the input. Each stage kind therefore carries an input-edge term, t = k D + beta k_in D_in, where D is equation (3) on both edges and k_in D_in is the own part of the stage before it, which stands for the edge it receives. Both are taken from the stages in context (section 5 of the README), which are rebuilt in the model with the drawn library cells and their extracted pin capacitance, so that the measured delay can be set against equation (3) on the same load. beta is what a load on a node adds to the gate after it, against what it adds to the node's own stage (the loop slope over the node slope, less one). A stage hands on its own part only, and not what its own input edge added to it, because every gate of the ring restores the edge. Held runs of the extracted first cut at mid 0 and mid 1 showed it: the mid stage's change of 224.0 ps at tt moved the first driver buffer by 61.2 ps, the second by 18.5 ps, the fine driver by 5.7 ps and junction 0 by -0.1 ps, where a term chained around the loop (the model up to the commit that added section 6) gave 102.3, 51.7, 31.5 and 10.9 ps. The kinds and their contexts are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Kind
     - Stages of the ring
     - k and beta from
   * - inverter
     - driver buffer
     - a plain inverter into the next; beta from its loop slope, k from its delay with the own part of the like stage before
   * - coarse
     - starved stages
     - a starved stage into the next and an idle junction input, as for the inverter
   * - junction
     - junctions 1 to K
     - a junction into the next junction's b side, as for the inverter
   * - junction_0
     - junction 0
     - junction 1 into junction 0 and the mid stage; junction 0 is the gate after junction 1
   * - mid
     - mid stage
     - the mid stage at its lowest and top code on one input edge from junction 0, two drives that give k and beta
   * - nand
     - fine driver
     - the fine driver at its two input edges (the mid stage at its lowest and top code), which give k and beta

The fine step of one load is the loop slope of the fine node, fitted in context with the gate that the tap puts after it (junction 0 at tap 0, the first starved stage at tap 1), times the load's effective input capacitance step. The loop slope is interpolated between the contexts at the lowest and the top mid code by the share of the mid units' width that is on, and it is scaled by the equation (3) slope of the set's fine driver against the characterised one. The effective capacitance step is measured in context, where the whole bank of 0.3 um loads is switched from off to on. It is scaled to the set's load by the ratio of C_on - C_off plus the output coupling at the two widths. All loads of one bank give the same step in this model.

Note that the share comes from the mid code and not from the fine driver's input edge. In the contexts the fine driver takes its input from the mid stage, whose edge follows the mid code. In the set a driver buffer stands between them, and its edge hardly moves with the mid code, yet held runs of the extracted block moved with the mid code as far as the contexts (section 2). Interpolated by the input edge instead (the model of commit 6226717), the predicted step at mid 0 was 6 to 22 percent low against the fine bench, and by the code it is 4 to 12 percent low.

The mid step comes from the same period model, in which the mid stage's drive is the conductance of the main inverter and of every unit that is on. That is the exact form of equation (5). ``tests/model.test`` holds one mid step of a hand-sized ring within 0.1 percent of the exact form and within 5 percent of the small-signal form of equation (5), at dW / W0 = 0.0375.

``bin/temring predict`` (``make predict``) writes two files. ``build/dco/predict.tcl`` has one line per corner of ``specs/corners.tcl`` with the figures below, one table per corner with the period of every coarse and mid code at fine zero, and one line per corner with every mid step, fine range, tap step and mid range of the coverage rows and their ratios. ``build/dco/trace.tcl`` gives, at tt, every device size of the ring with the stage it drives, its fitted R, gate and drain capacitance with their coefficients, and for each stage its load, equation (3) delay, k, beta and delay with its input edge. The sizes are the first cut, sized by hand, and the trace says so.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``offset_ps``
     - T_offset, the period at code zero (tap K, mid 0, fine 0)
   * - ``highest_ps``
     - the period at the highest code
   * - ``f_lowest_mhz``, ``f_highest_mhz``
     - the two as frequencies
   * - ``step_tap0_mid0_ps`` and the three like it
     - the fine step at tap 0 and tap 1, at the lowest and the top mid code
   * - ``step_least_ps``, ``step_greatest_ps``
     - the least and greatest of those four
   * - ``fine_over_mid``
     - the least fine range over the next mid step, at taps 0 and 1 and fine 0
   * - ``mid_over_tap``
     - the least mid range over the next tap step, at fine 0

2. Prediction Rows
==================

The range bench prints ``offset_err_pct``, abs(predicted - simulated) over simulated T_offset at the corner that signoff names in ``SIGNOFF_CORNER``. The fine bench prints ``step_err_pct`` twice, for the mean step at tap 0 at the lowest and at the top mid code. A missing prediction file, a corner without a prediction, a missing ``SIGNOFF_CORNER`` and a measurement that does not parse make the post script exit non-zero.

The table below gives T_offset as predicted and as the range bench measured it on the extracted block at the four CI corners, in the clean-clone CI of commit 18431de. predicted_offset is met at every corner, and it is judged in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Predicted (ps)
     - Extracted (ps)
     - Error (percent)
     - Highest code, error (percent)
   * - tt
     - 7680.3
     - 7546.9
     - 1.8
     - +12.2
   * - ss_hot
     - 13040.2
     - 12652.9
     - 3.1
     - +11.8
   * - ss_cold
     - 13220.9
     - 12011.8
     - 10.1
     - +9.9
   * - ff_cold
     - 4828.8
     - 4801.2
     - 0.6
     - +12.9

The last column is the same comparison at the highest code, which no row holds. There the model is 10 to 13 percent slow at every corner, and the search will take that as the error of row 1 until the prediction rows of its own build replace it.

The fine bench runs outside CI for its cost. The table below gives the mean fine step at tap 0 from ``signoff sim signoff/dco_full.toml fine`` at commit 18431de, on the same extracted block, against the prediction. Every prediction is low, by 4.4 to 12.0 percent, and predicted_step is met at every corner outside CI. Its row stays open in ``signoff/pending`` because the fine bench is not in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Corner
     - Mid 0, predicted (ps)
     - Mid 0, extracted (ps)
     - Error (percent)
     - Top mid, predicted (ps)
     - Top mid, extracted (ps)
     - Error (percent)
   * - tt
     - 1.854
     - 2.059
     - 10.0
     - 1.570
     - 1.739
     - 9.7
   * - ss_hot
     - 2.826
     - 2.998
     - 5.7
     - 2.383
     - 2.545
     - 6.4
   * - ss_cold
     - 2.767
     - 2.894
     - 4.4
     - 2.408
     - 2.677
     - 10.0
   * - ff_cold
     - 1.249
     - 1.419
     - 12.0
     - 1.055
     - 1.167
     - 9.6

The held runs of ``benches/study/fine_sensitivity.tcl`` (outside CI, at a 1 ps step limit on the extracted block at 18431de) give the loop sensitivity of the fine node in the block itself, as the period moved by 1 fF added on ``fine``, at tap 0 with every load off. The table below sets it against the loop slope that the model takes from the contexts, and gives the step of load 30 switched on alone. The block is 2 to 11 percent more sensitive than the contexts, which is most of the error of the predicted step, and it spreads between the mid codes as the contexts do (1.23 against 1.19 at tt). At ss_cold the run with 1 fF added at the top mid code failed to find its operating point in ngspice and has no figure.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Corner
     - Mid code
     - Block (ps per fF)
     - Model (ps per fF)
     - Block over model
     - One load on (ps)
   * - tt
     - 0
     - 5.780
     - 5.322
     - 1.09
     - 1.890
   * - tt
     - top
     - 4.693
     - 4.462
     - 1.05
     - 1.600
   * - ss_hot
     - 0
     - 9.560
     - 8.785
     - 1.09
     - 2.747
   * - ss_hot
     - top
     - 7.750
     - 7.371
     - 1.05
     - 2.353
   * - ss_cold
     - 0
     - 9.140
     - 8.985
     - 1.02
     - 2.630
   * - ss_cold
     - top
     - not run
     - 7.739
     - not run
     - 2.440
   * - ff_cold
     - 0
     - 3.720
     - 3.353
     - 1.11
     - 1.300
   * - ff_cold
     - top
     - 2.969
     - 2.771
     - 1.07
     - 1.071

The model's loop slope covers the fine driver and the gate after it. A trial of the model that carried the step on through the input-edge terms of the gates past that one gave 5.72 ps per fF at tt and mid 0, near the block's 5.78, but 14.6 ps per fF at ss_cold, 60 percent over the block's 9.14, so those gates are left out.

The model also predicts the coverage rows, which no bench of the CI run measures yet. At the first cut, fine range over mid step is 0.144 at tt, 0.121 at ss_hot, 0.091 at ss_cold and 0.165 at ff_cold, each at the first mid step and far under the 1.2 of the specification. Mid range over tap step is 0.995, 1.056, 1.461 and 0.938, under 1.2 except at ss_cold. The first mid step is large because the first-cut mid units step evenly in width and are not solved for equal steps, so the main inverter alone at mid 0 leaves the mid stage slow.

3. Input-Edge Terms
===================

The terms of the four CI corners are given below, from ``bin/temring fit`` at commit 18431de. k near one means that equation (3) with the unit-device R holds the stage's own delay in context, and the input edge adds beta of the stage before. The fine driver's k is low and its beta high, because its delay in context is mostly its slow input edge. At ss_cold every beta is higher. The threshold lying nearer the supply at 1.08 V and -40 C is the likely cause, which was not isolated.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Kind, k / beta
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - inverter
     - 0.859 / 0.505
     - 0.800 / 0.548
     - 0.557 / 0.702
     - 0.936 / 0.456
   * - coarse
     - 0.935 / 0.358
     - 0.931 / 0.394
     - 0.791 / 0.549
     - 0.946 / 0.314
   * - junction
     - 0.970 / 0.392
     - 0.905 / 0.442
     - 0.717 / 0.591
     - 1.059 / 0.322
   * - junction_0
     - 1.184 / 0.345
     - 1.158 / 0.393
     - 1.063 / 0.572
     - 1.194 / 0.289
   * - mid
     - 0.825 / 0.446
     - 0.831 / 0.465
     - 0.791 / 0.479
     - 0.833 / 0.421
   * - nand
     - 0.592 / 0.609
     - 0.538 / 0.641
     - 0.341 / 0.803
     - 0.681 / 0.558

Since the commit that added section 6 a stage takes beta of the own part of the stage before, so k and beta of junction 0, the mid stage and the fine driver are fitted from the own parts of their inputs. At tt they are 1.090 / 0.345, 0.852 / 0.658 and 0.918 / 0.609, and at ss_cold 0.998 / 0.572, 0.815 / 0.935 and 0.896 / 0.803 (``make predict`` of that commit). The mid stage's beta at ss_cold lies near the 0.95 at which the fit refuses a term.

The effective capacitance step of one 0.3 um load in context was 0.544 to 0.549 fF at tt, against 0.513 fF of C_on - C_off and 0.262 fF of coupling between the fine node and the load's output. The coupling thus adds about an eighth of its value to a load's step, where a full swing of the load's output against its input during the fine edge would add all of it. The load's output switching late in the fine edge is the likely cause, which was not traced.

4. Fault
========

``fit_fast_for_slow`` (``tests/faults/fit_fast_for_slow.patch``) makes ``bin/temring fit`` write the switching resistance fitted at ff_cold into the fit of ss_hot, after the input-edge terms have been set from ss_hot's own resistance. ``make predict`` then puts T_offset at ss_hot at 5174.1 ps against 12652.9 ps extracted, 59.1 percent low, and signoff counts the fault as caught by predicted_offset (clean-clone CI of 18431de).

5. Checks
=========

The own tests of the model are in ``tests/model.test`` and listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - What it holds
   * - ``model-hand-period``, ``model-hand-loads``
     - the period of a hand-sized ring at tap 0 within 0.01 percent of the stage delays worked out in the test (107.30, 77.36 and 90.57 ps), and each node load as summed by hand
   * - ``model-input-edge``, ``model-hand-fine-load``, ``model-hand-tap-1``
     - the settled loop with one beta, one load's step on the hand ring, and the stages of tap 1
   * - ``model-mid-step-equation-5``
     - one mid step within 0.1 percent of the exact form and 5 percent of equation (5)
   * - ``model-fine-direct``
     - one placed load of the set's width switched in a driver, load and next-gate run at tt in ngspice: 1.62 ps against 1.57 ps from the model, within 20 percent
   * - ``model-post-offset``, ``model-post-step``
     - errors of 20.1 and 19.9 percent on both sides of the prediction, and the two mid codes swept in both orders
   * - ``model-prediction-*``, ``model-post-*``
     - a missing file, corner, figure or ``SIGNOFF_CORNER``, a garbled or non-positive line, a range log without the lowest code and a fine log without a full sweep all fail
   * - ``model-beta-range``, ``model-terms-*``, ``model-span``, ``model-ratio``
     - input-edge factors just past their range, terms that follow a moved context, a missing context, least and greatest in both orders, and a step that is not positive
   * - ``model-coverage-read``, ``model-coverage-refused``
     - every coverage step of the corner asked for, and a missing corner, key or number that fails
   * - ``model-coarse-1``, ``model-enable-length``
     - coarse stage 1 sized apart on the fine node and on c_1, and a unit's enable pair at its own length (10.397 ps into 1 fF, worked out in the test)
   * - ``model-channel``, ``model-gate-length``, ``model-stack``
     - an on unit's idle stack on the edge where it follows (25.42 against 18.48 ps by hand), a long gate at the fit of its length and a length the fit lacks refused, and a unit branch on the fitted stack
   * - ``model-predict-set``, ``model-predict-set-refused``
     - ``bin/temring predict -set`` of the first cut within 0.01 percent of ``make predict``, and a missing, garbled or refused size set that fails
   * - ``model-long-terms``
     - the mid stage's terms within 5 percent on the long-device context; a listed miss (section 6.3)

``tests/hand.test`` compares the fitted stack of a starved unit (0.13 um input, 1.0 um enable) with V / I of two DC points at tt (27 727 against 27 932 ohm for a 0.3 um NMOS stack and 53 780 against 54 375 ohm for a 0.6 um PMOS stack, within 15 percent), and the periods and the first mid step of a ring of two such units, K = 1, on schematic nets with a held ngspice run at tt within 40 percent (321.5 against 393.6 ps at mid 0, and a step of -29.7 against -45.0 ps). Its case ``hand-mid-sign``, with a weaker main inverter and a 4 um fine driver, fails and is listed: the model gives the step from mid 0 to mid 1 as +41.0 ps and the held run as -39.5 ps. ``tests/cover_compare.test`` holds the comparison script of section 6 to a missing or garbled log, mismatched lengths and a ratio that disagrees with the log. ``tests/long_terms.test`` holds the error split of section 6.3 to the slope of the long main inverter worked out by hand from its R entries (within 1 percent), to a main slope and a unit drive set at twice and at half the model, to a top code 10 ps slower and faster, to first-cut units at half and at twice their modelled drive, and to a missing context of either stage, a garbled, zero or drive-free slope and a corner without a fit, which fail.

6. Coverage
===========

6.1 First cut against the cover bench
-------------------------------------

The cover bench of the extracted first cut was run by ``signoff sim signoff/dco_full.toml cover`` at the four CI corners, outside CI, on a clean clone of commit 9f3e0a1 (37.5 minutes for the four runs side by side). ``benches/study/cover_compare.tcl`` sets its periods against the coverage line of ``build/dco/predict.tcl``, every mid step at taps 0 and 1, every fine range, every tap step and every mid range with their ratios. The table below gives the worst error of each kind, as predicted over simulated less one, for the model as it stands since the commit that added this section and for the model before it, in which the input-edge term was chained around the loop (k and beta of that form; the chained column is from the prediction of commit 9f3e0a1).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Kind (percent)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - tt, chained
     - ss_cold, chained
   * - Mid step, tap 0
     - -41.0 (mid 19)
     - -36.6 (mid 15)
     - -39.7 (mid 22)
     - -41.8 (mid 19)
     - +28.5 (mid 0)
     - +54.7 (mid 0)
   * - Mid step, tap 1
     - -40.3 (mid 16)
     - -36.2 (mid 15)
     - -39.6 (mid 16)
     - -39.4 (mid 17)
     - -17.4 (mid 16)
     - +41.2 (mid 0)
   * - Fine range, tap 0
     - -9.9
     - -9.1
     - +9.0
     - -11.7
     - -9.9
     - -9.1
   * - Fine range, tap 1
     - -13.5
     - -15.6
     - -9.7
     - -14.5
     - -13.5
     - -15.6
   * - Tap step
     - -13.0
     - -13.1
     - -13.1
     - -13.1
     - -10.4
     - +14.0
   * - Mid range
     - -22.9
     - -25.2
     - -23.3
     - -21.5
     - +2.8
     - +35.5

The least ratio of each row, which is what the specification holds, is given below as predicted against simulated.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - fine_over_mid
     - 0.183 / 0.166
     - 0.165 / 0.144
     - 0.165 / 0.143
     - 0.195 / 0.185
   * - mid_over_tap
     - 0.795 / 0.986
     - 0.890 / 1.163
     - 0.812 / 1.013
     - 0.781 / 0.941
   * - fine_over_mid, chained
     - 0.144 / 0.166
     - 0.091 / 0.144
     - 0.121 / 0.143
     - 0.165 / 0.185
   * - mid_over_tap, chained
     - 0.995 / 0.986
     - 1.461 / 1.163
     - 1.056 / 1.013
     - 0.938 / 0.941

Held runs of the extracted netlist at mid 0 and mid 1, with every stage delay taken over one full period, found the cause of the chained form's error. At ss_cold the mid stage's change of 385.2 ps moved the first driver buffer by 172.9 ps, the second by 42.0 ps, the fine driver by 9.1 ps and junction 0 by -0.3 ps, where the chained term gave 234.9, 164.9, 132.5 and 75.8 ps, 942.8 ps in all against 608.8 ps. The buffer restores the slow edge of the mid stage (mid_c takes 34 to 84 ps from 20 to 80 percent at every held code, against 400 to 925 ps for mid at mid 0 and 1), and the larger betas of ss_cold made that corner worst. With each stage handing on its own part only, the first mid step at tap 0 is predicted 1.3 percent high at tt and 14.5 percent low at ss_cold. The errors of the current form are nearly alike at the four corners, where those of the chained form grew from tt to ss_cold, and this matters more to coverage, which sets corners against each other.

The comparison misses its 10 percent at both corners. Three causes remain. The mid stage's own change is predicted low at the upper mid codes (2.0 against 3.1 ps from mid 22 to mid 23 at tt), so the later mid steps and the mid range are 20 to 42 percent low. The first driver buffer still passes on more of a slow edge than a restored one (0.27 of the mid stage's change at tt against beta of 0.505), which the term does not hold. At tap 0, mid 0 the short loop does not let ``mid`` settle (it peaks at 1.109 V at tt), so the real step there is smaller than at tap 1 (224 against 285 ps at tt), which the model does not see. The fine range is 4 to 16 percent low, because the model interpolates the fine step between its contexts, which drive the fine driver from the mid stage, while in the ring the buffer holds the fine step nearly flat over the mid codes (61.9 to 61.3 ps at tap 1 at tt). The miss stands in ``signoff/pending`` (``temring:model:coverage``).

The offsets of the same runs, at code zero, are predicted 4.6 to 5.6 percent low by the current form (7178.6 against 7548.2 ps at tt, 11336.2 against 12013 ps at ss_cold), against 1.8 to 10.1 percent high by the chained form in section 2.

Every step at tt and ss_cold is given below as ``benches/study/cover_compare.tcl`` printed it, from ``signoff sim signoff/dco_full.toml cover`` on a clone of 4226bb4 (28 minutes for the four corners side by side, 7548.2 ps at code zero at tt and 12013 ps at ss_cold as in the runs above) and the ``make predict`` of the same clone. The worst errors and least ratios are those of the tables above, and the reports are kept in ``benches/study/cover_first_cut/``. The error of the mid step grows with the mid code, from +1.3 percent at mid 0 to -41.0 percent at mid 19 at tap 0 at tt, as more units are on (section 6.3).

::

    Cover comparison at tt (ps, error in percent of simulated)

    Tap 0 (coarse 7), fine zero: T(m) - T(m + 1), fine range at m, ratio
     mid  mid step                       fine range                     fine over mid
           predicted  simulated    err%   predicted  simulated    err%   predicted  simulated    err%
       0     314.447    310.445    +1.3      57.470     63.802    -9.9      0.1828     0.2055   -11.1
       1     155.629    176.924   -12.0      57.251     56.693    +1.0      0.3679     0.3204   +14.8
       2      92.954    113.795   -18.3      57.017     54.770    +4.1      0.6134     0.4813   +27.4
       3      61.688     79.288   -22.2      56.769     54.081    +5.0      0.9203     0.6821   +34.9
       4      43.823     58.913   -25.6      56.506     54.102    +4.4      1.2894     0.9183   +40.4
       5      32.656     45.266   -27.9      56.228     53.860    +4.4      1.7218     1.1899   +44.7
       6      25.558     35.997   -29.0      55.935     53.909    +3.8      2.1885     1.4976   +46.1
       7      20.487     29.443   -30.4      55.628     53.902    +3.2      2.7152     1.8307   +48.3
       8      16.743     24.540   -31.8      55.305     53.941    +2.5      3.3032     2.1981   +50.3
       9      13.903     20.654   -32.7      54.968     53.868    +2.0      3.9536     2.6081   +51.6
      10      11.701     17.736   -34.0      54.615     53.910    +1.3      4.6676     3.0396   +53.6
      11       9.961     15.318   -35.0      54.248     53.980    +0.5      5.4461     3.5240   +54.5
      12       8.564     13.504   -36.6      53.866     53.909    -0.1      6.2901     3.9921   +57.6
      13       7.426     11.872   -37.5      53.468     53.870    -0.7      7.2002     4.5376   +58.7
      14       6.488     10.517   -38.3      53.056     53.877    -1.5      8.1771     5.1228   +59.6
      15       5.707      9.357   -39.0      52.628     53.861    -2.3      9.2214     5.7562   +60.2
      16       5.109      8.547   -40.2      52.185     53.892    -3.2     10.2133     6.3053   +62.0
      17       4.595      7.620   -39.7      51.727     53.679    -3.6     11.2569     7.0445   +59.8
      18       4.150      6.725   -38.3      51.254     53.734    -4.6     12.3515     7.9902   +54.6
      19       3.761      6.375   -41.0      50.765     53.861    -5.7     13.4966     8.4488   +59.7
      20       3.421      5.558   -38.4      50.261     53.621    -6.3     14.6911     9.6476   +52.3
      21       3.122      5.036   -38.0      49.741     53.774    -7.5     15.9337    10.6780   +49.2
      22       2.857      4.624   -38.2      49.206     53.841    -8.6     17.2230    11.6439   +47.9

    Tap 1 (coarse 6), fine zero: T(m) - T(m + 1), fine range at m, ratio
     mid  mid step                       fine range                     fine over mid
           predicted  simulated    err%   predicted  simulated    err%   predicted  simulated    err%
       0     314.447    372.586   -15.6      61.425     61.870    -0.7      0.1953     0.1661   +17.6
       1     155.629    192.659   -19.2      61.206     61.048    +0.3      0.3933     0.3169   +24.1
       2      92.954    119.451   -22.2      60.972     61.067    -0.2      0.6559     0.5112   +28.3
       3      61.688     82.128   -24.9      60.723     61.064    -0.6      0.9844     0.7435   +32.4
       4      43.823     60.364   -27.4      60.459     61.120    -1.1      1.3796     1.0125   +36.3
       5      32.656     46.502   -29.8      60.179     61.110    -1.5      1.8428     1.3141   +40.2
       6      25.558     36.659   -30.3      59.885     61.001    -1.8      2.3431     1.6640   +40.8
       7      20.487     30.100   -31.9      59.574     61.210    -2.7      2.9078     2.0335   +43.0
       8      16.743     24.851   -32.6      59.248     61.161    -3.1      3.5387     2.4611   +43.8
       9      13.903     21.267   -34.6      58.906     61.274    -3.9      4.2369     2.8812   +47.1
      10      11.701     17.774   -34.2      58.549     61.069    -4.1      5.0038     3.4359   +45.6
      11       9.961     15.642   -36.3      58.175     61.221    -5.0      5.8404     3.9139   +49.2
      12       8.564     13.436   -36.3      57.786     61.318    -5.8      6.7478     4.5637   +47.9
      13       7.426     12.034   -38.3      57.380     61.305    -6.4      7.7270     5.0943   +51.7
      14       6.488     10.397   -37.6      56.958     61.170    -6.9      8.7786     5.8834   +49.2
      15       5.707      9.435   -39.5      56.520     61.335    -7.9      9.9032     6.5008   +52.3
      16       5.109      8.559   -40.3      56.064     61.357    -8.6     10.9725     7.1687   +53.1
      17       4.595      7.337   -37.4      55.593     61.201    -9.2     12.0981     8.3414   +45.0
      18       4.150      6.797   -38.9      55.104     61.288   -10.1     13.2794     9.0169   +47.3
      19       3.761      5.925   -36.5      54.598     61.216   -10.8     14.5157    10.3318   +40.5
      20       3.421      5.505   -37.9      54.075     61.359   -11.9     15.8059    11.1460   +41.8
      21       3.122      4.942   -36.8      53.534     61.300   -12.7     17.1487    12.4039   +38.3
      22       2.857      4.499   -36.5      52.976     61.275   -13.5     18.5425    13.6197   +36.1

    Mid and fine zero: T(c) - T(c + 1), mid range at c, ratio
    coarse tap  tap step                       mid range                      mid over tap
                 predicted  simulated    err%   predicted  simulated    err%   predicted  simulated    err%
         0   7     500.400    515.586    -2.9     854.751   1091.985   -21.7      1.7081     2.1179   -19.4
         1   6     705.311    739.731    -4.7     854.751   1092.065   -21.7      1.2119     1.4763   -17.9
         2   5     664.556    740.161   -10.2     854.751   1092.034   -21.7      1.2862     1.4754   -12.8
         3   4     704.751    810.515   -13.0     854.751   1092.226   -21.7      1.2128     1.3476   -10.0
         4   3     718.203    741.792    -3.2     854.751   1092.769   -21.8      1.1901     1.4731   -19.2
         5   2     880.180    850.614    +3.5     854.751   1095.581   -22.0      0.9711     1.2880   -24.6
         6   1    1075.170   1125.144    -4.4     854.751   1108.849   -22.9      0.7950     0.9855   -19.3

    Worst error of each kind
    kind                 at                    predicted  simulated    err%
    mid_steps_tap0       tap 0 mid 19              3.761      6.375   -41.0
    fine_ranges_tap0     tap 0 mid 0              57.470     63.802    -9.9
    fine_over_mid_tap0   tap 0 mid 16            10.2133     6.3053   +62.0
    mid_steps_tap1       tap 1 mid 16              5.109      8.559   -40.3
    fine_ranges_tap1     tap 1 mid 22             52.976     61.275   -13.5
    fine_over_mid_tap1   tap 1 mid 16            10.9725     7.1687   +53.1
    tap_steps            coarse 3 tap 4          704.751    810.515   -13.0
    mid_ranges           coarse 6 tap 1          854.751   1108.849   -22.9
    mid_over_tap         coarse 5 tap 2           0.9711     1.2880   -24.6

    Least ratio of each row
    row            predicted at          predicted   simulated at          simulated
    fine_over_mid  tap 0 mid 0              0.1828   tap 1 mid 0              0.1661
    mid_over_tap   coarse 6 tap 1           0.7950   coarse 6 tap 1           0.9855

::

    Cover comparison at ss_cold (ps, error in percent of simulated)

    Tap 0 (coarse 7), fine zero: T(m) - T(m + 1), fine range at m, ratio
     mid  mid step                       fine range                     fine over mid
           predicted  simulated    err%   predicted  simulated    err%   predicted  simulated    err%
       0     520.760    609.387   -14.5      85.782     89.538    -4.2      0.1647     0.1469   +12.1
       1     263.566    330.186   -20.2      85.506     84.205    +1.5      0.3244     0.2550   +27.2
       2     159.384    208.178   -23.4      85.212     82.982    +2.7      0.5346     0.3986   +34.1
       3     106.621    143.768   -25.8      84.899     82.689    +2.7      0.7963     0.5752   +38.4
       4      76.168    105.656   -27.9      84.567     82.619    +2.4      1.1103     0.7820   +42.0
       5      56.995     80.888   -29.5      84.217     82.640    +1.9      1.4776     1.0217   +44.6
       6      44.818     64.111   -30.1      83.848     82.734    +1.3      1.8709     1.2905   +45.0
       7      36.052     52.183   -30.9      83.460     82.758    +0.8      2.3150     1.5859   +46.0
       8      29.541     43.075   -31.4      83.053     82.817    +0.3      2.8114     1.9226   +46.2
       9      24.581     36.237   -32.2      82.628     82.840    -0.3      3.3615     2.2861   +47.0
      10      20.720     30.770   -32.7      82.183     82.821    -0.8      3.9665     2.6916   +47.4
      11      17.660     26.659   -33.8      81.720     82.905    -1.4      4.6275     3.1098   +48.8
      12      15.197     23.092   -34.2      81.237     82.826    -1.9      5.3455     3.5868   +49.0
      13      13.189     20.327   -35.1      80.736     82.930    -2.6      6.1217     4.0798   +50.0
      14      11.531     17.951   -35.8      80.216     82.916    -3.3      6.9568     4.6190   +50.6
      15      10.148     16.013   -36.6      79.676     82.963    -4.0      7.8516     5.1810   +51.5
      16       9.104     14.212   -35.9      79.117     82.939    -4.6      8.6904     5.8358   +48.9
      17       8.202     12.769   -35.8      78.539     82.954    -5.3      9.5753     6.4965   +47.4
      18       7.418     11.428   -35.1      77.941     82.943    -6.0     10.5064     7.2579   +44.8
      19       6.733     10.341   -34.9      77.324     82.897    -6.7     11.4838     8.0163   +43.3
      20       6.131      9.305   -34.1      76.688     82.980    -7.6     12.5074     8.9178   +40.3
      21       5.600      8.488   -34.0      76.031     82.985    -8.4     13.5767     9.7767   +38.9
      22       5.129      7.691   -33.3      75.356     82.940    -9.1     14.6912    10.7840   +36.2

    Tap 1 (coarse 6), fine zero: T(m) - T(m + 1), fine range at m, ratio
     mid  mid step                       fine range                     fine over mid
           predicted  simulated    err%   predicted  simulated    err%   predicted  simulated    err%
       0     520.760    659.117   -21.0      89.733     95.019    -5.6      0.1723     0.1442   +19.5
       1     263.566    340.002   -22.5      89.481     94.589    -5.4      0.3395     0.2782   +22.0
       2     159.384    210.877   -24.4      89.211     94.657    -5.8      0.5597     0.4489   +24.7
       3     106.621    144.666   -26.3      88.925     94.664    -6.1      0.8340     0.6544   +27.5
       4      76.168    106.123   -28.2      88.620     94.541    -6.3      1.1635     0.8909   +30.6
       5      56.995     81.259   -29.9      88.298     94.576    -6.6      1.5492     1.1639   +33.1
       6      44.818     64.338   -30.3      87.958     94.549    -7.0      1.9626     1.4696   +33.5
       7      36.052     52.430   -31.2      87.599     94.568    -7.4      2.4298     1.8037   +34.7
       8      29.541     43.215   -31.6      87.223     94.551    -7.8      2.9526     2.1879   +35.0
       9      24.581     36.336   -32.4      86.828     94.614    -8.2      3.5324     2.6039   +35.7
      10      20.720     30.926   -33.0      86.415     94.583    -8.6      4.1707     3.0584   +36.4
      11      17.660     26.611   -33.6      85.982     94.594    -9.1      4.8688     3.5547   +37.0
      12      15.197     23.223   -34.6      85.531     94.623    -9.6      5.6281     4.0745   +38.1
      13      13.189     20.305   -35.0      85.061     94.627   -10.1      6.4496     4.6603   +38.4
      14      11.531     17.944   -35.7      84.572     94.608   -10.6      7.3345     5.2724   +39.1
      15      10.148     15.899   -36.2      84.063     94.539   -11.1      8.2839     5.9462   +39.3
      16       9.104     14.129   -35.6      83.534     94.630   -11.7      9.1756     6.6976   +37.0
      17       8.202     12.649   -35.2      82.985     94.613   -12.3     10.1174     7.4799   +35.3
      18       7.418     11.321   -34.5      82.416     94.605   -12.9     11.1097     8.3566   +32.9
      19       6.733     10.178   -33.8      81.827     94.595   -13.5     12.1526     9.2941   +30.8
      20       6.131      9.138   -32.9      81.217     94.584   -14.1     13.2461    10.3506   +28.0
      21       5.600      8.264   -32.2      80.587     94.629   -14.8     14.3901    11.4508   +25.7
      22       5.129      7.466   -31.3      79.935     94.687   -15.6     15.5839    12.6824   +22.9

    Mid and fine zero: T(c) - T(c + 1), mid range at c, ratio
    coarse tap  tap step                       mid range                      mid over tap
                 predicted  simulated    err%   predicted  simulated    err%   predicted  simulated    err%
         0   7     787.117    793.080    -0.8    1455.247   1936.860   -24.9      1.8488     2.4422   -24.3
         1   6    1089.411   1133.470    -3.9    1455.247   1936.983   -24.9      1.3358     1.7089   -21.8
         2   5    1026.746   1134.436    -9.5    1455.247   1937.174   -24.9      1.4173     1.7076   -17.0
         3   4    1089.760   1254.591   -13.1    1455.247   1937.444   -24.9      1.3354     1.5443   -13.5
         4   3    1110.433   1131.258    -1.8    1455.247   1937.753   -24.9      1.3105     1.7129   -23.5
         5   2    1361.219   1296.725    +5.0    1455.247   1938.885   -24.9      1.0691     1.4952   -28.5
         6   1    1635.800   1674.263    -2.3    1455.247   1946.416   -25.2      0.8896     1.1625   -23.5

    Worst error of each kind
    kind                 at                    predicted  simulated    err%
    mid_steps_tap0       tap 0 mid 15             10.148     16.013   -36.6
    fine_ranges_tap0     tap 0 mid 22             75.356     82.940    -9.1
    fine_over_mid_tap0   tap 0 mid 15             7.8516     5.1810   +51.5
    mid_steps_tap1       tap 1 mid 15             10.148     15.899   -36.2
    fine_ranges_tap1     tap 1 mid 22             79.935     94.687   -15.6
    fine_over_mid_tap1   tap 1 mid 15             8.2839     5.9462   +39.3
    tap_steps            coarse 3 tap 4         1089.760   1254.591   -13.1
    mid_ranges           coarse 6 tap 1         1455.247   1946.416   -25.2
    mid_over_tap         coarse 5 tap 2           1.0691     1.4952   -28.5

    Least ratio of each row
    row            predicted at          predicted   simulated at          simulated
    fine_over_mid  tap 0 mid 0              0.1647   tap 1 mid 0              0.1442
    mid_over_tap   coarse 6 tap 1           0.8896   coarse 6 tap 1           1.1625

6.2 Second cut
--------------

``benches/study/second_cut.tcl`` predicts hand-chosen size sets, each on its own floorplan drawn in Magic (``bin/temring predict -set`` does the same for one set). The two grids of ``benches/study/second_cut/`` vary the stage count (7, 11, 15), the coarse stage (0.40/0.80 or 0.60/1.20 um with starving devices twice as wide at 0.13 um), the main inverter (0.15/0.30 um and 0.20/0.40 um at 0.13 um, 0.30/0.60 um at 0.5 um, 0.50/1.00 um at 1.0 um), the enable length (0.35, 0.5, 1.0 um), the count of units (8, 12, 16) with widths in geometric steps from 0.15 um to 0.4, 0.6, 0.8 or 1.0 um, the driver buffer and the count of fine loads (20, 31). Junction 0 has a side of 2.00/4.00 um and a b side of 0.60/1.20 um, and coarse stage 1 is 0.60/1.20 um with 1.20/2.40 um starving devices. Of the 144 sets the floorplan router found no route for 32 (``no way found for net r_7`` for every set of K = 7 with the wider coarse stage, and ``no way up to the upper edge for tap_10`` for every set of K = 11 with the narrower one), 112 were predicted, and 61 met row 1 at the four CI corners. None met row 4. The table below gives the best of them, ``best.tcl`` (K = 7, twelve units of 0.15 to 0.40 um at an enable length of 0.5 um, main inverter 0.20/0.40 um, no driver buffer), as the margin of each row, its least figure over its limit, at its worst corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Margin
     - Corner
   * - f_highest (1250 ps over the period)
     - 1.045
     - ss_hot
   * - f_lowest (the period over 2500 ps)
     - 1.183
     - ff_cold
   * - fine_step, least over 0.5 ps
     - 2.110
     - ff_cold
   * - fine_step, 3 ps over the greatest
     - 0.991
     - ss_hot
   * - fine_covers_mid (over 1.2)
     - 0.333
     - ss_cold
   * - mid_covers_tap (over 1.2)
     - 0.331
     - ff_cold

The cover bench of two sets was run on the schematic by ``signoff sim signoff/dco_full.toml cover --schematic`` at tt and ss_cold, outside CI, each on a clone of main whose first cut was replaced by the set: ``chained_best.tcl``, the best set under the chained form (eight units), and ``best.tcl``. ``benches/study/schematic_predict.tcl`` predicts the same sets on schematic nets for the comparison. The least ratios are given below as predicted on schematic nets against simulated.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Set
     - fine_over_mid, tt
     - fine_over_mid, ss_cold
     - mid_over_tap, tt
     - mid_over_tap, ss_cold
   * - ``chained_best.tcl``
     - 0.746 / 1.006
     - 0.485 / 0.684
     - 0.299 / 0.228
     - 0.353 / 0.300
   * - ``best.tcl``
     - 0.591 / 0.768
     - 0.390 / 0.538
     - 0.353 / 0.330
     - 0.407 / 0.396

On these sets the model misses further than on the first cut. For ``best.tcl`` it predicts the mid steps up to 153 percent high at the upper codes at tt, the fine ranges 31 percent low and the tap steps 4 to 26 percent low, and for ``chained_best.tcl`` it predicts the mid steps up to 175 percent high at the upper codes at tt (7.2 against 2.6 ps from mid 7 to mid 8 at tap 0), the fine ranges 23 to 33 percent low and the tap steps 22 to 26 percent low. Units at a long enable length give less than the model counts: in ``tests/hand.test`` a unit at 1.0 um slowed the held ring where the model made it faster, and the long-device context of the characterisation is predicted 23 to 27 percent fast with its units on (listed misses ``hand-mid-sign`` and ``model-long-terms``).

The link that stops the chain is mid over tap at the first tap step. In each of the 61 sets that meet row 1 the least mid over tap lies at the first tap step at every corner, and for the same stages it does not change with K, so more stages do not move it. On the schematic of ``best.tcl`` at tt that step is 584 ps against 236 to 302 ps for the others, and the mid range is 184 ps, where 1.2 times the first tap step would be 700 ps. A stronger main inverter shrinks the mid range, and more or wider units load ``r_0`` and slow junction 0, which the highest code cannot afford. The search of the next issue must weigh these with a model that holds on long devices, and the rows stay in ``signoff/pending`` (``temring:sizing:second_cut``).

6.3 Mid terms on long devices
-----------------------------

The long mid stage context of the characterisation (a 0.5/1.0 um main inverter at 0.5 um and eight dco_mid_unit_long units, 0.15/0.30 um with a 1.0 um enable pair) and the first-cut mid stage context are each measured at two loads for each code, so the delay slope against load gives the stage's drive apart from the charge on ``mid``. ``benches/study/long_terms.tcl`` sets these slopes against equation (3) without terms and splits the error of the fitted terms on the long context into the drive of the main inverter, the drive of the on units and the charge of the on units. Its figures at the four CI corners follow, from ``make predict`` at df18666.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - fitted k of the mid terms
     - 0.852
     - 0.858
     - 0.815
     - 0.863
   * - main inverter, measured over equation (3) slope, first cut / long
     - 1.011 / 1.066
     - 1.013 / 1.057
     - 1.006 / 1.060
     - 1.014 / 1.073
   * - on units, measured over modelled drive, first cut / long
     - 0.607 / 0.797
     - 0.578 / 0.790
     - 0.616 / 0.794
     - 0.559 / 0.793
   * - error of the terms on the long context, off / on (%)
     - -12.8 / -25.8
     - -11.2 / -24.8
     - -7.0 / -22.9
     - -14.1 / -26.6
   * - the same with each code scaled by its slope, off / on (%)
     - 3.1 / -7.3
     - 3.4 / -7.2
     - 10.0 / -5.3
     - 1.8 / -7.6
   * - charge of one long on unit, model / closing (fF)
     - 1.93 / 2.36
     - 1.71 / 2.11
     - 1.59 / 1.92
     - 2.20 / 2.66

Over all 13 corners the parts hold their size. Equation (3) with the unit-device R gives the slope of either main inverter within 1 to 2 percent on the first cut (1.006 to 1.022) and 6 to 7 percent on the long context (1.057 to 1.073). The on units fall short of the stack fit in both, with 0.54 to 0.62 of the modelled drive on the first cut and 0.77 to 0.81 on the long context. The mid term k is fitted from the change of delay between the two codes of the first cut, so it takes up the first cut's shortfall of unit drive and comes out at 0.82 to 0.91, and on the long context, whose units fall short by less and whose main inverter holds equation (3), it makes the stage 7 to 17 percent fast with the units off. With the drive of each code taken from its measured slope, the error on the long context falls to -5 to 10 percent with the units off, the spread of the input-edge term, and -5 to -8 percent with them on, which one on unit closes by loading ``mid`` with 17 to 23 percent more than the idle-stack channel charge that the model counts (1.92 to 2.66 fF against 1.59 to 2.28 fF).

The shortfall of the units follows the strength of the stage against its input edge. The ``input_ramp`` run of ``benches/study/run_study.sh`` takes R of single devices at tt from the slope of delay between 10 and 30 fF, with the gate ramped from rail to rail in 10 to 400 ps. At 10 ps it gives the fitted R within 3 percent at every length (NMOS 1.0 um wide, 2282, 3837 and 6529 ohm at 0.13, 0.5 and 1.0 um). Its figures, from the commit that added this section, follow.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device, R (ohm)
     - 10 ps
     - 100 ps
     - 200 ps
     - 400 ps
   * - NMOS 1.0 um, 0.13 um long
     - 2282
     - 2297
     - 2822
     - 4371
   * - NMOS 1.0 um, 0.5 um long
     - 3837
     - 3832
     - 4125
     - 5928
   * - NMOS 1.0 um, 1.0 um long
     - 6529
     - 6524
     - 6516
     - 7356
   * - PMOS 2.0 um, 0.13 um long
     - 2255
     - 2273
     - 2849
     - 4410
   * - PMOS 2.0 um, 0.5 um long
     - 8220
     - 8218
     - 8215
     - 8231
   * - PMOS 2.0 um, 1.0 um long
     - 15575
     - 15573
     - 15570
     - 15565

R rises once the ramp is long against the device's own RC on the load. The 0.13 um NMOS, about 46 ps into 20 fF, gains 24 percent at 200 ps and 92 percent at 400 ps, and the 1.0 um NMOS, about 130 ps, gains 13 percent at 400 ps only. At the top code the on units make the stage's RC short against the edge from junction 0, so their R rises, and more so where the 0.13 um input device is half of the stack's R (first cut) than about a fifth of it (1.0 um enable). With the units off, the weak main inverter's RC is long against the same edge and its slope follows equation (3). The shortfall points the same way as the first cut's low mid steps at the upper codes in section 6.1 (2.0 against 3.1 ps from mid 22 to mid 23 at tt), because a unit of less drive in a stage of less drive changes the delay more, but how much of that error it accounts for was not worked out. A single k per stage kind cannot hold both codes, so a model that holds on long devices needs R that depends on the input edge over the stage's own RC, and the driving stack's enable channel counted with the idle one. These causes are read from the slopes and the ramp run, and no model of that form was tried. The miss stays listed (``model-long-terms``) and the row open (``temring:model:long_mid``).
