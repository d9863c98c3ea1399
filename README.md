# temring

temring sizes and lays out a ring digitally controlled oscillator (DCO) for an all-digital PLL on IHP SG13G2, with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos only. It is written in Tcl and drives ngspice, Magic and KLayout. The ring follows the 3G-DCO scheme of "Digital Controlled Oscillator (DCO) for All Digital Phase-Locked Loop (ADPLL): A Review" (Choong et al., Jurnal Teknologi, 2020, section 3.6): a coarse chain of current-starved inverters with a tap chain of 2:1 junctions, a mid stage of parallel tri-state inverters, and a bank of switchable NAND loads on the fine node.

This release draws the seven unit cells of the ring, with junction 0 and the forms that a covering size set needs (a junction with its sides sized apart, a mid unit with a long enable pair, a long main inverter and a wider coarse stage 1) as sized variants, and signs them off in DRC, LVS and extraction. It characterises the unit devices, the stages of the ring and the wiring at every corner of the corner set, and fits the equations that the sizing takes its sizes from. It writes the top netlist of the ring from a size set, the Verilog decoder of the control word, the top layout with its LEF abstract, and the testbenches that drive the block through the decoder, and signoff judges the specification rows on the block as Magic extracted it. The floorplan of the top layout keeps the nets of the shortest loop short, and the wiring of every net is fitted per um to the block's own extraction. The delay model predicts the period of every code, the fine step and the coverage rows at every corner from the fits and the floorplan, and the benches hold its predictions against the extracted block. The sizing search follows, and every row that is not met stays open in `signoff/pending` with its figure.

## 1. Commands

| Command | What it does |
|---|---|
| `make` | main job on the default specification; it writes the unit cell schematics to `build/cells/` and their layouts to `build/gds/`, characterises every corner into `build/char/`, fits it into `build/fit/`, and writes the top netlist, layout and predictions |
| `make check` | builds every layout, netlist, characterisation and fit from source, runs the own tests (`make test`), runs `signoff run signoff/dco.toml` and prints `signoff/pending` |
| `make report` | writes `doc/characterisation.rst` from the fits; it is run by hand after a change that moves them, and the document is committed |
| `make emit` | writes the top netlist `build/dco/dco.spice` and the decoder `build/dco/dco_decoder.v` from the size set |
| `make layout` | writes the Magic layout script `build/dco/dco_layout.tcl` and the wire lengths `build/dco/wires.tcl`, and runs Magic on the script to `build/gds/dco.gds` and the LEF abstract `build/dco/dco.lef` |
| `make benches` | writes every bench deck, its code table and its d_cosim library under `build/dco/bench/` |
| `make views` | copies the netlist, the decoder and the LEF abstract to `views/`, which are committed and compared with the rebuilt ones by signoff |
| `make wiring` | fits the wiring capacitance per um of the top cell to its extraction into `build/fit/wiring.tcl` (section 10) |
| `make predict` | predicts the period of every coarse and mid code, the fine step and the coverage rows at every corner into `build/dco/predict.tcl`, with the trace of every device size into `build/dco/trace.tcl` (section 11) |
| `make -j accuracy` | runs the step-limit study of the fine benches on the extracted block (1 ps against 10, 5 and 2 ps at every corner, section 8) and writes `benches/limits.tcl`, which is committed; it is run by hand after a change to the size set or the floorplan |

`make check` is the test command of CI (`.ci/run`), which runs it under `.ci/timed.py` with a limit of 3300 s and prints the wall time of its phases (build and characterisation, own tests, signoff checks, signoff faults) and the core-minutes of every process of the run, those that the limit ended included. The logic tests of the cells run twice, on the schematics and on the netlists that `signoff extract signoff/dco.toml` writes to `build/extracted/` from the layouts (`make extracted`). The own tests end with the line `N passed, M failed`. Tests listed in `tests/misses` are known failures that are run and counted but do not fail the run, each with its measured figure.

## 2. Sign-off

The project needs the `signoff` command of this machine, which judges DRC, LVS, extraction, the specification rows, the planted faults and the lock of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. `signoff/dco.limits.toml` is an unchanged copy of the locked specification.

## 3. Tools

The tools below must be on the PATH. `.ci/run` installs the Debian packages tcl, make, patch, git, iverilog, verilator and python3 where their commands are missing, and fails when one is still missing after that, or when another EDA tool or the kit is absent.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest | the tool itself and its tests |
| Magic 8.3 | cell and top layout, GDS and LEF output, the wiring test structure and its extraction |
| ngspice 45 | cell logic tests, characterisation and benches, with d_cosim and its `vlnggen` script |
| Verilator 5 | the decoder and the bench sequencer as d_cosim libraries |
| Icarus Verilog 13 | the decoder tests |
| KLayout | drawn bounding boxes in the tests |
| Netgen | LVS, through `signoff` |
| signoff | sign-off |
| Python 3.11 | time limit, phase times and CPU count of `.ci/run` (`.ci/timed.py`) |

The kit is taken from `$PDK_ROOT/ihp-sg13g2`, and `make` stops when `PDK_ROOT` is not set. Magic runs with the kit's rc file through `-rcfile`, and every ngspice run reads a `.spiceinit` in its own run folder through `SPICE_USERINIT_DIR`, so nothing is read from `HOME`.

## 4. Unit cells

Each cell is a Magic Tcl procedure in `cells/` that takes its widths and lengths and places columns of contacts and gates between a ground rail and a supply rail on metal 1. The placer in `lib/layout.tcl` joins the columns with metal 1 stubs and metal 2 tracks. The schematics are written by `lib/netlist.tcl` from the same sizes, apart from the layout. Devices wider than 1 um are folded into fingers, and a folded series stack is written as parallel stacks. Widths under 0.15 um, lengths under 0.13 um, sizes off the 5 nm grid and kits other than ihp-sg13g2 are refused.

The cells share a row height of 4.48 um and carry their own substrate and well ties. The first-cut sizes and the areas below were reported by `signoff run signoff/dco.toml` in `make check`.

| Cell | Ports | Sizes (um) | Area (um2) |
|---|---|---|---|
| dco_inv | a y vdd vss | Wn 0.30, Wp 0.60 | 7.71 |
| dco_nand2 | a b y vdd vss | Wn 2.00, Wp 2.00 | 18.46 |
| dco_csinv | a y vdd vss | Wn 0.30, Wp 0.60, starving Wn 0.30, Wp 0.60 at L 0.50 (see below) | 16.85 |
| dco_tinv | a en y vdd vss | Wn 0.15, Wp 0.30, enable 0.15 and 0.30 | 13.44 |
| dco_junction | a b sel y vdd vss | Wn 0.40, Wp 0.80, enable 0.15 and 0.30 | 19.17 |
| dco_junction_0 | a b sel y vdd vss | Wn 2.00, Wp 4.00 in four fingers, enable 0.15 and 0.30 | 53.58 |
| dco_nand_load | a b y vdd vss | Wn 0.30, Wp 0.30 | 11.29 |
| dco_fine_bank | fine fine_0 ... fine_30 vdd vss | 31 loads of 0.30 | 349.98 |

The library also holds the forms that a covering size set needs, each drawn at one size and signed off with the rest. The areas below were reported by `signoff run signoff/dco.toml --only drc,lvs,pex` on the commit that added them.

| Cell | Drawn as | Sizes (um) | Area (um2) |
|---|---|---|---|
| dco_junction_0_split | dco_junction | side a Wn 2.00, Wp 4.00 in four fingers, side b Wn 0.40, Wp 0.80 | 36.38 |
| dco_junction_odd | dco_junction | side a Wn 1.20, Wp 2.40 in three fingers, side b Wn 0.60, Wp 1.20 in two | 36.38 |
| dco_mid_unit_long | dco_tinv | Wn 0.15, Wp 0.30, enable pair at L 1.00, enable inverter at 0.13 | 16.44 |
| dco_mid_main_long | dco_inv | Wn 0.50, Wp 1.00 at L 0.50 | 8.06 |
| dco_coarse_1 | dco_csinv | Wn 0.60, Wp 1.20, starving Wn 1.20, Wp 2.40 at L 0.50 | 29.57 |

The tri-state inverter takes `le`, the length of its stacked enable pair, apart from `l`, which sets its input pair and its enable inverter, and the junction takes the widths of its b side (`wnb`, `wpb`) apart from side a, each side folded into its own fingers. A gate longer than 0.13 um keeps its own width along its whole length and clears the wider diffusion of a contact column by 70 nm of poly, because Magic reads a gate over uneven diffusion as the mean of its two edges.

The delays below were measured by `tests/cells_logic.test` (test csinv-2) at tt, 1.2 V and 27 C, with a 50 ps input edge and one dco_inv as the load. The starved stage slows by a fifth to a quarter after extraction, against a few percent for the inverter. The cause (wiring or diffusion of its offset stacks) was not isolated.

| Cell | Schematic fall / rise (ps) | Extracted fall / rise (ps) |
|---|---|---|
| dco_inv | 28.6 / 27.3 | 30.9 / 29.0 |
| dco_csinv | 55.3 / 68.2 | 66.8 / 85.7 |

The architecture gives no widths for the starved stage, so its first cut repeats the inverter's widths at the starving length of 0.5 um. In the fine bank cell the load inputs `a` are joined by a metal 3 trunk (`fine`), and the controls `fine_0` to `fine_30` leave on metal 2 at the lower edge. The top cell places the loads one by one (section 9). Every other port of a cell has a metal 2 track, which the top cell reaches from above, and in the top cell the tracks of the ports that it wires are drawn at least 1.6 um long to give the router room for its vias.

## 5. Characterisation

The specification is read from `specs/dco.spec` and the corners from `specs/corners.tcl`. The corner set holds the four locked corners under their locked names (tt, ss_hot, ss_cold, ff_cold) and the other crossings of the tt, ss and ff sections at 1.08 and 1.32 V and at -40 and 125 C under names of their own, 13 in all. `lib/spec.tcl` refuses a missing or unknown key, a garbled number, a duplicate corner, a model section that the kit does not have and a supply outside the specification's range, and an own test holds both files equal to `signoff/dco.limits.toml`.

`bin/temring characterise [-workers N] [-corners NAMES]` runs seven ngspice decks per corner, each in a folder of its own under `build/char/run/` with one thread and a fixed seed, on as many workers as the process has cores unless `-workers` is given, and prints a line per finished run. Their results go to `build/char/CORNER.tcl`. The wiring capacitance comes from a Magic extraction of minimum-width wires on metal 1 to metal 3 (`cells/wire_test.tcl`) into `build/char/wire.tcl`. The runs are given below.

| Run | What it measures |
|---|---|
| devices | switching resistance of sg13_lv_nmos and sg13_lv_pmos at widths of 0.15 to 1.0 um and lengths of 0.13 um and the starving lengths 0.25 to 1.0 um, from the delay into two ideal loads after a fast gate step |
| capacitances | gate and drain capacitance per width and the on and off input capacitance of the NAND load, as the charge of a full edge over the supply |
| stages | the mid stage at the lowest and the top mid code into the fine driver, and the fine driver into the fine node and the gate after it (junction 0 at tap 0, the first starved stage at tap 1), with ideal extra loads on the node under test, once with every load of the bank off and once with every load on |
| coarse | a starved stage into the next one, a junction into the next, junction 1 into junction 0 and the mid stage, and a plain inverter into the next |
| driver | output resistance of the kit buffer that drives the control pins in the testbenches |
| stacks | a mid unit's pull branch, the input device at 0.13 um under an enable device at every characterised length, at the widths of the devices run |
| long | gate capacitance at the starving lengths, and the channel charge that an on unit's idle stack draws from the output (enable device on against off, input device off) |

The stages run also holds a mid stage of the drawn long cells (dco_mid_main_long and eight dco_mid_unit_long), driven by its own junction 0, so that the mid stage's input-edge terms can be tried on long devices.

The stage chains use the cells as extracted by `signoff extract`, with parallel fingers and the 31 loads of the fine bank merged by symmetry into kit devices with `m`. The first-cut mid units (0.15 to 0.37 um, `lib/sizes.tcl`) are not drawn, so the mid stage is a schematic, and where it is only a load it is one unit of the summed widths. Each chain's window follows the corner's switching resistance, and a run whose first edge has not settled by the second fails.

`bin/temring fit` writes `build/fit/CORNER.tcl`. R is fitted to r(L) / (W + w0(L)) from 0.3 um up, because the kit's PMOS weakens per width as it widens and a plain r / W misses by up to 10 percent at the starving lengths. Devices of 0.15 and 0.2 um keep a factor of their own (a 0.15 um NMOS at 0.13 um is about 1.6 times as strong per width as the fit). Capacitances are fitted to c0 + c W, and every stage context gives a node slope (its own delay on both edges against load) and a loop slope (with the gate after it). The fine step of one load is the loop slope of the fine node times the load's C_on - C_off. Every fit is refused when a point lies more than 5 percent from it (against the point for R and C, against the fitted change for stages and wires). `doc/characterisation.rst` gives the fits of every corner and their corner factors against tt beside those of the design review.

The own tests compare the fitted R at tt with V / I of two DC points (within 15 percent), the gate and drain capacitance with the oxide, overlap, fringe and junction values of the kit's model card (within 35 percent), and the fitted fine step with one run of the fine chain in which one real load is switched on (within 20 percent). In that test (fit-kit-7 of `tests/fit.test`) the fitted step at tt and the top mid code is 2.29 ps against 2.05 ps, 12 percent high, so the charge-based C_on - C_off overstates the load's effect on the delay. `tests/fit.test` also holds characterisation under 5 core-minutes, which it misses since the long-device runs came in (listed in `tests/misses` with its figure). In the `.ci/run` of the commit that added `doc/characterisation.rst`, on a clean clone held to 2 cores, characterisation took 2.56 core-minutes and 81 s, and the whole run 4.0 core-minutes and 149 s.

## 6. Layout of the repository

| Path | Holds |
|---|---|
| `bin/temring` | command line (`temring cells`, `area`, `characterise`, `fit`, `report`, `emit`, `layout`, `bench`, `wiring`, `predict`) |
| `lib/` | sizes, column placer (`layout.tcl`), top floorplan (`floorplan.tcl`) and router (`route.tcl`), netlist writer, decoder writer, benches, specification reader, characterisation, fits, delay model (`model.tcl`) and report |
| `benches/` | post script of the deck benches (`post.tcl`), the power bench (`power.tcl`) and the first-cut study |
| `views/` | committed netlist, decoder and LEF abstract of the top cell |
| `specs/` | `dco.spec` and `corners.tcl`, the default inputs |
| `cells/` | Magic Tcl procedures of the unit cells and the wiring test structure |
| `signoff/` | `dco.toml` (the CI run), `dco_full.toml` (every bench), the locked `dco.limits.toml` and `pending` |
| `tests/` | tcltest suites, `tests/faults/` for planted faults, `tests/misses` for known failures |
| `benches/study/` | studies run by hand: the schematic study of the first-cut ring at tt (`benches/study/run_study.sh`), the step-limit and start-phase studies, and the coverage comparison and second-cut study (section 12) |
| `doc/` | design review table, the characterisation, extraction and prediction documents and the CI budget |

## 7. Top cell

`lib/netlist.tcl` writes the subcircuit `dco` from one size set (`::sizes::first_set` in `lib/sizes.tcl`). It traces the loop of every tap and refuses an even inversion count, a missing or unknown size, more than 15 stages, more than 31 mid units or fine loads, and a kit other than ihp-sg13g2. The pins follow the order `en`, `tap_0` to `tap_K`, `mid_0` to `mid_(N_m-1)`, `fine_0` to `fine_(N_f-1)`, `clk`, `vdd`, `vss`.

The size set is the first cut, sized by hand until the candidate search replaces it. It was brought from the landed first cut (K = 15) towards the budgets in the steps below, each run at tt on the schematic with every code held from time zero at a 5 ps step limit.

| Cut | Highest code (ps) | Code zero (ps) | First / next tap step (ps) | Fine step, top mid / mid 0 (ps) |
|---|---|---|---|---|
| K = 7, first-cut cells | 530 | 4548 | 858 / 439 | 2.25 / 3.29 |
| 0.15 um loads, junctions 0 and 1 tapered | 476 | 4426 | 812 / 488 | 1.17 / 2.06 |
| the same with the driver buffer (0.3/0.6 and 0.8/1.6 um) | 667 | 4456 | 740 / 484 | 1.21 / 1.20 |
| kept: junction 0 b side 2/4 um, junctions 1 and 2 at 1.0/2.0 and 0.6/1.2 um | 676 | not run | 693 / 527 | not run |

The driver buffer is kept because it brings the fine step at mid 0 to that at the top mid code (1.20 against 1.21 ps), where without it the step spread by 1.76. It costs 191 ps at the highest code. The fine loads were halved to 0.15 um to bring the step near the 0.88 to 1.33 ps design window. The taper of junctions 0 to 2 moved the first tap step by less than 10 percent, so the cause of its excess over the others (the slow input edge of the first starved stage on the fine node is the likely one) is not settled, and `mid_covers_tap` stays open. The mid units are the landed first cut (23 units of 0.15 to 0.37 um), whose first step is far larger than the rest.

## 8. Benches

Each bench is a deck that instantiates `dco` and drives its control pins from the decoder, compiled with a bench sequencer by Verilator into a d_cosim library (`bin/temring bench NAME`). The bridges and d_cosim have 1 ps delays and 10 ps edges. Each control pin is driven through 3626 ohm, the switching resistance of the kit buffer sg13g2_buf_1 at tt from `bin/temring fit` (mean of the rising and falling edge). `ref` runs at 5 ns and the decoder holds `en` low for two of its cycles after every tap change. The fine benches have no tap change after their first code, so their `ref` runs at 1 ns for its first five pulses and then stops, and `en` rises after 2.1 ns.

The sequencer moves to the next code right after a rising edge of `clk`, and the deck measures the next full period on the fine node. The window of every code starts at the first rising edge after every changed pin, and `en` after a stop, has crossed mid-supply, and each deck prints those crossings and stops once its last period is measured. The first code skips one period after start-up. The period is taken on the fine node, because at 10 ps steps the interpolated crossing of the fast `clk` edge moved single fine steps by 0.3 ps. ngspice holds a measure to seven digits, so the decks print only differences in ps. vlnggen orders the library's ports as the Verilated header declares them, which puts ports of up to 8 bits ahead of wider ones, so the deck takes its port list from that header. Every deck also prints the simulated time as `simulated_ns`.

| Bench | Codes | Step limit | Rows | In CI |
|---|---|---|---|---|
| range | code zero for two periods and the highest code for four | 5 ps | f_lowest, f_highest, predicted_offset | yes |
| fine | every fine code at mid 0 and the top mid code, tap 0 | per corner, `benches/limits.tcl` | fine_step, fine_monotonic, predicted_step, fine_gain_nonlinearity | yes |
| fine_tap_1 | the same at tap 1 | per corner, `benches/limits.tcl` | fine_step_tap_1, fine_monotonic_tap_1 | no |
| fine_mc | every fine code at the top mid code, tap 0, 40 samples | the limit of fine at tt | fine_monotonic_mc | yes |
| cover | taps from code zero up, mid 0 and the top mid code at every tap, and at taps 1 and 0 every mid code at fine 0 and at the top fine code | 10 ps | fine_covers_mid, mid_covers_tap | no |
| jump | tap 1 for four periods, then code zero through the stop, beside a ring held at code zero | 10 ps | tap_jump | yes |
| power | search for the code nearest 810 MHz (taps, then mid, then fine, at 20 ps), then ten periods | 5 ps | supply_current, supply_current_freq | yes |

A deck does not see the corner's name, so fine and fine_tap_1 are signoff commands (`benches/fine.tcl`), which include the deck that `bin/temring bench` wrote with the step limit of the corner that signoff names and print the figures and the prediction errors. The step limit of each corner comes from `make accuracy`, a study outside CI that runs short decks of the first and the last three fine steps at both mid codes on the extracted block at 1 ps and at 10, 5 and 2 ps, and takes the largest limit whose every step lies within 0.1 ps of the 1 ps run. It writes the committed `benches/limits.tcl`, and it is run again after a change to the size set or the floorplan. Its table, the cost of every run and the critical path of CI are given in the document Ring DCO Testbenches: Simulation Cost.

The own tests of `tests/bench_sim.test` step one fine code and one mid and fine code on the schematic at tt and ff_cold and compare the period with a second ring held at that code from time zero, within 0.05 ps, at a step limit at which the held ring's periods move by less than 0.02 ps from period to period (2 ps at tt, 1 ps at ff_cold). A start-up case holds one ring at one code from time zero and compares its first window after start-up with its own later periods. The fault fine_short_monotonic joins the control pins of loads 16 and 17 in the layout, which signoff cannot extract, so a further case joins the same two pins through 1 ohm on the clean extracted block at ss_cold and expects a negative fine step among fine codes 16 to 18 at the top mid code. The runs go side by side, one ngspice each, and their sequencer libraries are built side by side, one per distinct sequencer.

## 9. Top layout

`bin/temring layout` writes the Magic Tcl script of the block from the same size set as the netlist, and `make layout` runs it. The script draws every unit cell at its sizes, places the cells in rows of one height, and routes the block over the cells. Every other row is flipped, so neighbouring rows share a rail, and the substrate ties of two rows that share vss are merged into one strip over the cells of either row. The floorplan is built around the nets of the shortest loop (`fine`, `r_0`, `mid`, `mid_b` and `mid_c`). The rows are given below, from the lower edge.

| Row | Cells |
|---|---|
| 0 to 3 | fine loads 0 to 7, 8 to 15, 16 to 23 and 24 to 30, three or four on each side of the fine spine |
| 4 | output buffer, coarse stage 1 and driver buffer left of the fine driver, junction 0 right of it |
| 5 to 7 | mid units 0 to 6 with the mid main inverter, mid units 7 to 14, mid units 15 to 22 |
| 8 to 10 | junctions 1 to 7 and coarse stages 2 to 7 in signal order, the middle row running right to left |

The fine loads are placed one by one as an array about a vertical metal 3 spine of `fine`. Over each array row a metal 3 branch lands on the `a` track of every load through a via, and the spine crosses every branch and lands on the output track of the fine driver. The branch is on metal 3 rather than on metal 2, because a metal 2 branch at the height of the `a` tracks runs along the `y` track of every load, and the `y` of a load that is on swings against `fine`: that coupling raised the fine step by 3 to 16 percent in a trial layout (commit 1aa7ac6). The array row whose control pins face those of the row below is moved by a quarter of the load pitch, because the two rows' pins would otherwise touch at their shared rail. Each fine control climbs on metal 3 from its pin to a metal 4 track of its own, below the branch, and the track leaves the block at the side of its load, away from the spine. The lowest of the four tracks a side stacks its two vias on the pin. No control line crosses the spine or a branch. The fine users of the core row (output buffer, coarse stage 1 and junction 0) join the spine through one metal 4 trunk.

The fine driver sits at the upper end of the spine rather than at its middle. Signoff extracts capacitance without wire resistance, so the place of the driver along the spine does not change the load it sees, and the end place keeps `mid_c` and the fine users of the core row short.

The mid units fill three rows above the core row, and their `r_0` and `mid` tracks are joined along each row on metal 2. `r_0` rises from junction 0 and `mid` from the input of the driver buffer as one metal 3 spine each, about 10 um apart, with the main inverter of the mid stage between them. Each mid control leaves at the nearer side on a metal 4 track within its own row. The tap and coarse controls rise to the upper edge on metal 3, with a metal 4 jog where the straight column is taken. The other nets of the ring run as metal 3 columns from a via on each pin to one metal 4 trunk (`lib/route.tcl`). Columns lie on a 10 nm grid of the block, so that the columns of one net from different pins line up into one spine. In the cells of the top cell only the tracks of ports that the top cell wires through the router are drawn at least 1.6 um long, because a longer inner track adds capacitance and gives no via room that is used. The `a` tracks of the fine loads keep their least length, since the branch lands on their middle.

The pins of the block are given below.

| Pins | Edge | Layer |
|---|---|---|
| `fine_0` to `fine_30` | left or right, on the side of the load | metal 4 |
| `en`, `clk`, `tap_0`, `mid_0` to `mid_22` | the nearer side | metal 4 |
| `tap_1` to `tap_7` | upper | metal 3 |
| `vss`, `vdd` | strap on the left and on the right | metal 1 |

The block measures 27.52 by 49.28 um without the straps and 1454.7 um2 with them, against the 12000 um2 of the specification. It passes drc, lvs, pex and lef in `make signoff` (clean-clone CI of commit 745741d). `build/dco/wires.tcl` holds the drawn length of every routed net by layer, its wiring class and the pins of every placed cell. The capacitance that Magic extracts on the loop nets is given below, for the first top layout (commit 2e85355) and for this floorplan (`bin/temring wiring` in the clean-clone CI of commit 745741d). Block is every capacitor on the net, in-cell is the part that the placed cells carry when each is extracted alone, and wiring is the rest.

| Net | Block, first layout (fF) | Block (fF) | In-cell (fF) | Wiring (fF) |
|---|---|---|---|---|
| fine | 44.0 | 34.8 | 28.1 | 6.7 |
| r_0 | 34.3 | 32.0 | 26.7 | 5.3 |
| mid | 24.7 | 23.5 | 16.7 | 6.8 |
| mid_b | 2.8 | 2.0 | 1.5 | 0.5 |
| mid_c | 6.6 | 2.5 | 2.0 | 0.5 |
| all five, every capacitor once | 107.1 | 89.7 | | |

The wiring of the five nets fell from about 37 fF to 20 fF, but the cells themselves carry about 75 fF on them: the 23 mid units 35 fF on `r_0` and `mid`, the 31 fine loads 21 fF on `fine` and junction 0 10 fF. The highest code rose from 550.0 to 614.0 MHz at ss_cold and from 570.6 to 637.7 MHz at ss_hot, against the 800 MHz of the specification. The budget of 40 fF for the five nets is therefore out of reach of any floorplan at the first-cut sizes, and it stays open in `signoff/pending` for the candidate search, which sets the count and widths of the mid units and loads. `doc/extraction.rst` gives the periods of the extracted block at every corner and the cost of each fF of loop-net capacitance.

## 10. Wiring model

`bin/temring wiring` (`make wiring`) fits the capacitance per um of top-level wire to the extracted block, so that the delay model can take the wiring of every net from the drawn lengths of the floorplan of any size set (`::wires::read_wiring`, then `::wires::model_wiring` for one net or `::wires::model_nets` for a lengths file, in `lib/wires.tcl`). It reads `build/dco/wires.tcl`, `build/gds/dco.gds` and `build/extracted/dco.spice`, and writes `build/fit/wiring.tcl`. Because the lengths are written with the layout script, lengths newer than the GDS and a GDS newer than the extraction are refused.

The in-cell capacitance of a net is the sum, over its pins, of every capacitor on the port in the netlist of the placed cell extracted alone. Magic extracts each cell named in the pin lines from the block's GDS into `build/wiring/`, with the settings of `signoff extract` (`extract do local`, `extract all`, `ext2spice lvs`, `ext2spice hierarchy off`, `ext2spice subcircuit top on`, `ext2spice cthresh 0`). The block capacitance of a net is the sum of every capacitor on it in the extracted block, and its extracted wiring is the block capacitance less the in-cell capacitance.

Every net falls into one class by its part in the floorplan, as given below.

| Class | Nets |
|---|---|
| spine | `fine`: array branches, spine and core-row trunk |
| input | `r_0`: mid-stage input lines and spine |
| output | `mid`: mid-stage output lines and spine |
| core | nets whose pins all lie in the core row (`mid_b`, `mid_c`, `clk_b`) |
| ring | the other nets of the ring (`c_1` to `c_K`, `r_1` to `r_K`) |
| control | the pins of the block |

Each class is fitted by least squares through the origin in one of three forms. The per-layer form gives one coefficient per layer, and it is tried when every layer that the class uses carries wire on at least three of its nets, the class has more nets than layers, and its normal matrix, scaled to a unit diagonal, has a determinant of at least 0.01. The per-pin form gives one capacitance per pin of the net and one per um over all layers, and it is tried on a class of three nets or more. It holds the via stack and landing of each pin, which dominate the short nets of the core row. Of the two, the form that fits the class better is taken where its coefficients are not negative. Otherwise one coefficient per um covers all layers. A class without drawn length and a negative or infinite single coefficient are refused. The lines of `build/fit/wiring.tcl` are given below.

| Line | Holds |
|---|---|
| `class` | class, fit (`layers`, `pins` or `lumped`), number of nets, capacitance per pin in fF, and the coefficients of m2, m3 and m4 in fF/um |
| `net` | class, number of pins, drawn m2, m3 and m4 length in um, and the in-cell, extracted and modelled wiring in fF |

The command prints the loop nets with the error of their model, and the block capacitance of the loop with every capacitor counted once. `tests/wiring.test` holds the model of each loop net within 15 percent of its extracted wiring. Note that `fine`, `r_0` and `mid` are each the only net of their class, so at the first cut their model equals their extraction by construction, and the check tests them only for a fault in the lengths, the cell extraction or the fit. `mid_b` and `mid_c` share the per-pin fit of the core class with `clk_b`, within 4.5 and 0.6 percent at the first cut. On that class a single coefficient per um missed them by 16 and 18 percent, and the per-layer form gave metal 4 a negative coefficient. A single set of per-layer coefficients over every net of the ring missed `fine` by 56 percent and `mid` by 26 percent in a trial layout, because the same metal carries very different coupling over the fine array, over the mid units and in the tap chain.

## 11. Delay model and prediction

`bin/temring predict` (`make predict`) applies the fitted equations to the size set at every corner of `specs/corners.tcl` (`lib/model.tcl`). Each stage of the loop takes equation (3) of the review on both edges, with R from the fitted r(L) / (W + w0) per finger and C from the fitted gate, drain and NAND load capacitance, the in-cell capacitance of the placed cells and the routed wiring of the floorplan's lengths (section 10). An input-edge term per stage kind, t = k D + beta k_in D_in, is taken from the stages in context, with k_in D_in the own part of the stage before, because every gate of the ring restores the edge that it passes on. The fine step is the context's loop slope of the fine node with the gate after it at the tap, interpolated between the lowest and the top mid code, times the effective capacitance step of one load, which the context measures by switching the whole bank on. `doc/prediction.rst` gives the model, its terms at the CI corners and its predictions against the extracted block.

The command writes `build/dco/predict.tcl`, a line of figures per corner, a table of the period of every coarse and mid code at fine zero, a line of every mid step, fine range, tap step and mid range of the coverage rows with their ratios, and `build/dco/trace.tcl`, every device size of the ring with the equations and fitted coefficients that use it at tt. The post scripts of the range and fine benches read the line of `SIGNOFF_CORNER` and print `offset_err_pct` and `step_err_pct`, and they fail on a missing file, corner or figure. The fault `fit_fast_for_slow` writes the R of ff_cold into the fit of ss_hot, and `predicted_offset` must catch it. `bin/temring predict -set FILE -out FOLDER` predicts a size set of its own, held in FILE as keys and values like `::sizes::first_set`: its floorplan is drawn in Magic into FOLDER, each placed cell is extracted alone for its in-cell capacitance, and the routed wiring follows the floorplan's lengths with the coefficients fitted to the built block, so the model holds for sizes that the built layout does not have. `benches/study/second_cut.tcl` sizes candidates through it (section 12). A mid unit's branch takes the fitted stack, a gate longer than 0.13 um the gate capacitance of its length, and every unit that is on adds the channel charge of its idle stack to `mid`, on the rising edge for the NMOS stack and on the falling edge for the PMOS stack. `tests/model.test` holds the model period of a hand-sized ring to a hand sum of its stage delays, one mid step to equation (5), and one fine step to a driver, load and next-gate run at tt in ngspice.

## 12. Coverage study

The coverage rows were compared step by step with the cover bench of the extracted first cut at the four CI corners, and hand-chosen second cuts with the new variables were predicted on their own floorplans. Both are outside CI and run by hand, and `doc/prediction.rst` (section 6) gives their figures with the runs that made them. The scripts are listed below.

| Script | Run as | Does |
|---|---|---|
| `benches/study/cover_compare.tcl` | `tclsh benches/study/cover_compare.tcl PREDICTION CORNER STEPS LOG` | sets every mid step, fine range, tap step and mid range of a cover run (its `run.log` and the bench's `cover.steps`) against the coverage line of a prediction file |
| `benches/study/second_cut.tcl` | `tclsh benches/study/second_cut.tcl CANDIDATES OUT` | predicts each candidate of a file (`benches/study/second_cut/grid_1.txt`, `grid_2.txt`) on its own drawn floorplan at the four CI corners and prints the margin of rows 1, 2 and 4 |
| `benches/study/schematic_predict.tcl` | `tclsh benches/study/schematic_predict.tcl SET_FILE OUT CORNER ...` | predicts a set on schematic nets, for a comparison with a `signoff sim --schematic` cover run |
| `benches/study/long_terms.tcl` | `tclsh benches/study/long_terms.tcl CORNER ...` | splits the error of the mid terms on the long mid stage context into the drive of the main inverter, the drive of the on units and their charge on `mid`, and gives the same drive split for the first-cut context, from the load slopes in `build/fit` (Ring DCO: Delay Model and Prediction, section 6.3) |
| `benches/study/input_ramp.sp` | `benches/study/run_study.sh input_ramp` | R of single devices at three lengths at tt under gate ramps of 10 to 400 ps |

No covering set was found, and the rows stay open in `signoff/pending` with their figures.
