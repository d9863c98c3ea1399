# temring

temring sizes and lays out a ring digitally controlled oscillator (DCO) for an all-digital PLL on IHP SG13G2, with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos only. It is written in Tcl and drives ngspice, Magic and KLayout. The ring follows the 3G-DCO scheme of "Digital Controlled Oscillator (DCO) for All Digital Phase-Locked Loop (ADPLL): A Review" (Choong et al., Jurnal Teknologi, 2020, section 3.6): a coarse chain of current-starved inverters with a tap chain of 2:1 junctions, a mid stage of parallel tri-state inverters, and a bank of switchable NAND loads on the fine node.

This release draws the seven unit cells of the ring, and junction 0 as a sized variant of the junction, and signs them off in DRC, LVS and extraction. It characterises the unit devices, the stages of the ring and the wiring at every corner of the corner set, and fits the equations that the sizing takes its sizes from. The top cell, the delay model, the sizing and the benches follow, and every specification row stays open in `signoff/pending` until it is met after extraction.

## 1. Commands

| Command | What it does |
|---|---|
| `make` | main job on the default specification; it writes the unit cell schematics to `build/cells/` and their layouts to `build/gds/`, characterises every corner into `build/char/` and fits it into `build/fit/` |
| `make check` | builds every layout, netlist, characterisation and fit from source, runs the own tests (`make test`), runs `signoff run signoff/dco.toml` and prints `signoff/pending` |
| `make report` | writes `doc/characterisation.rst` from the fits; it is run by hand after a change that moves them, and the document is committed |

`make check` is the test command of CI (`.ci/run`). The logic tests of the cells run twice, on the schematics and on the netlists that `signoff extract signoff/dco.toml` writes to `build/extracted/` from the layouts (`make extracted`). The own tests end with the line `N passed, M failed`. Tests listed in `tests/misses` are known failures that are run and counted but do not fail the run; the list is empty in this release.

## 2. Sign-off

The project needs the `signoff` command of this machine, which judges DRC, LVS, extraction, the specification rows, the planted faults and the lock of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. `signoff/dco.limits.toml` is an unchanged copy of the locked specification.

## 3. Tools

The tools below must be on the PATH. `.ci/run` installs the Debian packages where they are missing and fails when an EDA tool or the kit is absent.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest | the tool itself and its tests |
| Magic 8.3 | cell layout, GDS output, the wiring test structure and its extraction |
| ngspice 45 | cell logic tests, characterisation and, later, benches |
| KLayout | drawn bounding boxes in the tests |
| Netgen | LVS, through `signoff` |
| signoff | sign-off |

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

The delays below were measured by `tests/cells_logic.test` (test csinv-2) at tt, 1.2 V and 27 C, with a 50 ps input edge and one dco_inv as the load. The starved stage slows by a fifth to a quarter after extraction, against a few percent for the inverter. The cause (wiring or diffusion of its offset stacks) was not isolated.

| Cell | Schematic fall / rise (ps) | Extracted fall / rise (ps) |
|---|---|---|
| dco_inv | 28.6 / 27.3 | 30.9 / 29.0 |
| dco_csinv | 55.3 / 68.2 | 66.8 / 85.7 |

The architecture gives no widths for the starved stage, so its first cut repeats the inverter's widths at the starving length of 0.5 um. In the fine bank the load inputs `a` are joined by a metal 3 trunk (`fine`), and the controls `fine_0` to `fine_30` leave on metal 2 at the lower edge.

## 5. Characterisation

The specification is read from `specs/dco.spec` and the corners from `specs/corners.tcl`. The corner set holds the four locked corners under their locked names (tt, ss_hot, ss_cold, ff_cold) and the other crossings of the tt, ss and ff sections at 1.08 and 1.32 V and at -40 and 125 C under names of their own, 13 in all. `lib/spec.tcl` refuses a missing or unknown key, a garbled number, a duplicate corner, a model section that the kit does not have and a supply outside the specification's range, and an own test holds both files equal to `signoff/dco.limits.toml`.

`bin/temring characterise [-workers N] [-corners NAMES]` runs four ngspice decks per corner, each in a folder of its own under `build/char/run/` with one thread and a fixed seed, on as many workers as the process has cores unless `-workers` is given, and prints a line per finished run. Their results go to `build/char/CORNER.tcl`. The wiring capacitance comes from a Magic extraction of minimum-width wires on metal 1 to metal 3 (`cells/wire_test.tcl`) into `build/char/wire.tcl`. The runs are given below.

| Run | What it measures |
|---|---|
| devices | switching resistance of sg13_lv_nmos and sg13_lv_pmos at widths of 0.15 to 1.0 um and lengths of 0.13 um and the starving lengths 0.25 to 1.0 um, from the delay into two ideal loads after a fast gate step |
| capacitances | gate and drain capacitance per width and the on and off input capacitance of the NAND load, as the charge of a full edge over the supply |
| stages | the mid stage at the lowest and the top mid code into the fine driver, and the fine driver into the fine node and the gate after it (junction 0 at tap 0, the first starved stage at tap 1), with ideal extra loads on the node under test |
| coarse | a starved stage into the next one, a junction into the next, and junction 1 into junction 0 and the mid stage |

The stage chains use the cells as extracted by `signoff extract`, with parallel fingers and the 31 loads of the fine bank merged by symmetry into kit devices with `m`. The first-cut mid units (0.15 to 0.37 um, `lib/sizes.tcl`) are not drawn, so the mid stage is a schematic, and where it is only a load it is one unit of the summed widths. Each chain's window follows the corner's switching resistance, and a run whose first edge has not settled by the second fails.

`bin/temring fit` writes `build/fit/CORNER.tcl`. R is fitted to r(L) / (W + w0(L)) from 0.3 um up, because the kit's PMOS weakens per width as it widens and a plain r / W misses by up to 10 percent at the starving lengths. Devices of 0.15 and 0.2 um keep a factor of their own (a 0.15 um NMOS at 0.13 um is about 1.6 times as strong per width as the fit). Capacitances are fitted to c0 + c W, and every stage context gives a node slope (its own delay on both edges against load) and a loop slope (with the gate after it). The fine step of one load is the loop slope of the fine node times the load's C_on - C_off. Every fit is refused when a point lies more than 5 percent from it (against the point for R and C, against the fitted change for stages and wires). `doc/characterisation.rst` gives the fits of every corner and their corner factors against tt beside those of the design review.

The own tests compare the fitted R at tt with V / I of two DC points (within 15 percent), the gate and drain capacitance with the oxide, overlap, fringe and junction values of the kit's model card (within 35 percent), and the fitted fine step with one run of the fine chain in which one real load is switched on (within 20 percent). In that test (fit-kit-7 of `tests/fit.test`) the fitted step at tt and the top mid code is 2.29 ps against 2.05 ps, 12 percent high, so the charge-based C_on - C_off overstates the load's effect on the delay. `tests/fit.test` also holds characterisation under 5 core-minutes. In the `.ci/run` of the commit that added `doc/characterisation.rst`, on a clean clone held to 2 cores, characterisation took 2.56 core-minutes and 81 s, and the whole run 4.0 core-minutes and 149 s.

## 6. Layout of the repository

| Path | Holds |
|---|---|
| `bin/temring` | command line (`temring cells`, `area`, `characterise`, `fit`, `report`) |
| `lib/` | sizes, placer, netlist writer, specification reader, characterisation, fits and report |
| `specs/` | `dco.spec` and `corners.tcl`, the default inputs |
| `cells/` | Magic Tcl procedures of the unit cells and the wiring test structure |
| `signoff/` | `dco.toml`, the locked `dco.limits.toml` and `pending` |
| `tests/` | tcltest suites, `tests/faults/` for planted faults, `tests/misses` for known failures |
| `benches/study/` | schematic study of the first-cut ring at tt, run by hand with `benches/study/run_study.sh` |
| `doc/` | design review table and the characterisation document |
