# temring

temring sizes and lays out a ring digitally controlled oscillator (DCO) for an all-digital PLL on IHP SG13G2, with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos only. It is written in Tcl and drives ngspice, Magic and KLayout. The ring follows the 3G-DCO scheme of "Digital Controlled Oscillator (DCO) for All Digital Phase-Locked Loop (ADPLL): A Review" (Choong et al., Jurnal Teknologi, 2020, section 3.6): a coarse chain of current-starved inverters with a tap chain of 2:1 junctions, a mid stage of parallel tri-state inverters, and a bank of switchable NAND loads on the fine node.

This release draws the seven unit cells of the ring, and junction 0 as a sized variant of the junction, and signs them off in DRC, LVS and extraction. The top cell, characterisation, sizing and benches follow, and every specification row stays open in `signoff/pending` until it is met after extraction.

## 1. Commands

| Command | What it does |
|---|---|
| `make` | main job on the default specification; it currently writes the unit cell schematics to `build/cells/` and their layouts to `build/gds/` |
| `make check` | builds every layout and netlist from source, runs the own tests (`make test`), runs `signoff run signoff/dco.toml` and prints `signoff/pending` |

`make check` is the test command of CI (`.ci/run`). The logic tests of the cells run twice, on the schematics and on the netlists that `signoff extract signoff/dco.toml` writes to `build/extracted/` from the layouts (`make extracted`). The own tests end with the line `N passed, M failed`. Tests listed in `tests/misses` are known failures that are run and counted but do not fail the run; the list is empty in this release.

## 2. Sign-off

The project needs the `signoff` command of this machine, which judges DRC, LVS, extraction, the specification rows, the planted faults and the lock of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. `signoff/dco.limits.toml` is an unchanged copy of the locked specification.

## 3. Tools

The tools below must be on the PATH. `.ci/run` installs the Debian packages where they are missing and fails when an EDA tool or the kit is absent.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest | the tool itself and its tests |
| Magic 8.3 | cell layout, GDS output |
| ngspice 45 | cell logic tests and, later, characterisation and benches |
| KLayout | drawn bounding boxes in the tests |
| Netgen | LVS, through `signoff` |
| signoff | sign-off |

The kit is taken from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). Magic runs with the kit's rc file through `-rcfile`, and every ngspice run reads a `.spiceinit` in its own run folder through `SPICE_USERINIT_DIR`, so nothing is read from `HOME`.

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

## 5. Layout of the repository

| Path | Holds |
|---|---|
| `bin/temring` | command line (`temring cells`) |
| `lib/` | sizes, placer and netlist writer |
| `cells/` | Magic Tcl procedures of the unit cells |
| `signoff/` | `dco.toml`, the locked `dco.limits.toml` and `pending` |
| `tests/` | tcltest suites, `tests/faults/` for planted faults, `tests/misses` for known failures |
| `benches/study/` | schematic study of the first-cut ring at tt, run by hand with `benches/study/run_study.sh` |
| `doc/` | design review table |
