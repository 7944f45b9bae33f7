# otkeep

otkeep is a library of NCL threshold gates and dual-rail domino cells for SKY130 whose state is held by weak keepers. The cells are drawn in the 2.72 um row of sky130_fd_sc_hd, so they abut the kit's cells, sit between the kit's tap cells and can be routed in an OpenROAD block with them.

Each cell is described once, as a Tcl dict of its devices, nets, column order, pins and function, and each row is described as a template dict. A retargeter running in Magic 8.3 rebuilds each device with Magic's gencell generators, wires the devices on the template's tracks and writes the layout and LEF. The CDL and the Verilog model are written from the dict, and the Liberty from ngspice runs on the netlist that `signoff extract` writes, so every view is generated. The conventions of a cell dict are given in the library manual, section Cell descriptions, and the Liberty and Verilog views in its section Timing views.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the sky130A tech file in `$PDK_ROOT` | retargeter, GDS and LEF, extraction for `signoff` |
| netgen | LVS, run by `signoff` |
| ngspice 45 | benches and characterisation |
| KLayout | DRC with the kit's deck, run by `signoff` |
| Icarus Verilog 13 | simulation of the Verilog models and of the routed block's netlist in the unit tests |
| OpenROAD 26Q2 | pin access check of each cell between kit cells (`make access`), timing session of the routed block |
| OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd, with Yosys 0.69 | the routed block (`make block`) |
| Tcl 8.6 with tcllib | CDL, Verilog and Liberty writers, characteriser, unit tests |
| GNU make | build targets |
| `signoff` | sign-off of the library |

`PDK_ROOT` must point at the folder that holds `sky130A`, and `FLOW_HOME` at the `flow` folder of OpenROAD-flow-scripts.

`signoff` is the sign-off command installed on the build machines, and the project needs it. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that all that failed stands on `signoff/pending`, which is not a sign-off.

## Building and testing

On a fresh checkout these two commands do all the set-up:

```
make         # build the library and the routed block, and sign them off with signoff run signoff/otkeep.toml
make test    # the same builds, unit and invariant tests in tests/, the pin access check, the source cells' DRC, then the sign-off run
```

`make cells` writes the layouts, CDL, LEF and Verilog models under `build/`, with the hysteresis, hold and glitch decks, and runs no sign-off. It also emits each cell into the project's source template `relaxed333` (3.33 um row, taps in the cell, met1 pins) in `build/relaxed333/`, and extracts both emissions with Magic into `build/invariants/` for the invariant tests (library manual, Row layout, Invariants). It is also the build of each planted fault. `make lib` extracts each cell with `signoff extract`, characterises each cell at tt and at ss in two ngspice sessions of its own (leakage and pin capacitance, then the table runs and the reset pins' recovery and removal), each instance in a small circuit of the cell that the session loads in turn, as many cells and corners at once as the machine has cores, and joins the cells into one Liberty per corner in `build/lib/`, in the order of the Makefile's cell list. `make views` copies the rebuilt CDL, LEF, Liberty and Verilog over the committed views in `cdl/`, `lef/`, `lib/` and `verilog/`, which must equal a fresh build. The Verilog models take their delays from the committed `lib/otkeep_tt.lib`. `make access` places each cell between two kit cells in an N and in an FS row, counts the access points of every signal pin with OpenROAD's `pin_access` and fails each pin with fewer than two, and `make test` runs it after the unit tests. `make block` routes the block `block/ncl_pipe.v` with OpenROAD-flow-scripts, times it in an OpenSTA session of its own and runs its testbench on the SDF of that session (library manual, Routed block); `make picture` draws the routed block into `doc/figures/ncl_pipe.png` and is not part of CI. `make compare` extracts th23_1 and drlatr_1 and the kit's sky130_fd_sc_hd__maj3_1 and sky130_fd_sc_hd__dlrtp_1 with `signoff extract`, and runs each pair in one ngspice session, th23_1 beside maj3_1 at ss (`benches/maj3_1.sp`) and drlatr_1 beside dlrtp_1 at ss and tt (`benches/dlrtp_1.sp`), each run by `benches/compare.tcl`, which includes the model files of the corner's process as the characteriser does; it is not part of CI. `make source-drc` runs Magic's full rules (`drc(full)`) on each relaxed333 cell read back from its GDS and writes a report per cell in `build/relaxed333/drc/`; `make test` runs it. `signoff` judges the hd272 library only, so the relaxed333 cells get that DRC and the invariant tests, which compare each emission with its dict and the two emissions with each other, and no LVS, abutment, LEF, pin access, routing or simulation. `make corners` characterises the cells at the six corners of `signoff/otkeep_corners.limits.toml` that CI leaves out (ff at 1.95 V, sf and fs at 1.80 V, each at -40 C and 125 C) into `build/corners/`, and runs `signoff run signoff/otkeep_corners.toml`, which judges the benches and the Liberty at all eight corners; it is not part of CI either. `make datasheets` writes a one-page datasheet of each cell beside the nearest kit cell into `doc/datasheets/` (library manual, Datasheets): it characterises each kit cell of `char/pairs.tcl` at tt and ss with the project's characteriser on the netlist that `signoff extract` writes, runs one cycle of each cell and its kit cell with `benches/cycle.tcl`, draws the layout with KLayout and reads the figures of the last `signoff run signoff/otkeep.toml`, which must have judged the views now in the tree; it is not part of CI, and its generator's tests are.

CI runs `.ci/run`, which installs what the project uses, calls `make test`, prints `signoff/pending` and ends with a line `N passed, N failed` from `.ci/tally`. The sign-off counts as passed there only on a last line of `SIGNOFF PASS` or `SIGNOFF OPEN`; a `SIGNOFF PARTIAL` run left checks out and fails CI.

## Layout

| folder | content |
|---|---|
| `cells/` | one dict per cell |
| `templates/` | one dict per row template (`relaxed333`, `hd272`) |
| `otkeep/` | retargeter procedures for Magic, the CDL and Verilog writers, and what they share: the cell and template readers, the function printer and the Liberty reader |
| `checks/` | the project's own checks: invariant tests with their Magic extraction, the source cells' DRC, the pin access check |
| `char/` | characteriser and Liberty writer, the datasheet writer, the kit cells that the datasheets set beside the library's (`pairs.tcl`, and their functions in `kit/`) |
| `benches/` | specification benches (`overpower.sp`, and `hysteresis.sp`, `hold.sp` and `glitch.sp`, which `margins.tcl` writes from the cell dicts) the comparisons with the kit's maj3_1 and dlrtp_1 (`maj3_1.sp`, `dlrtp_1.sp`, `compare.tcl`), and the cycle of a cell beside its kit cell for the datasheets (`cycle.tcl`) |
| `block/` | the routed block: netlist, SDC, flow configuration, the timing step and the testbench runner, and the picture script, which also draws each cell for its datasheet |
| `signoff/` | sign-off configurations, locked limits and specification, pending list |
| `cdl/` | committed CDL netlists |
| `lef/` | committed LEF views |
| `lib/` | committed Liberty for tt and ss |
| `verilog/` | committed Verilog models |
| `doc/` | library manual (cell descriptions, row layout, timing views, routed block, datasheets), the datasheets in `doc/datasheets/` and the design review table |
| `tests/` | unit and invariant tests, with `cases/` written for the project, `fixtures/` taken from elsewhere and `faults/` holding the fault patches |
| `build/` | everything built, not committed |

## Open items

`signoff/pending` is the one list of what the library does not meet yet. It holds each figure not met and each cell, specification row and planted fault of the plan that is not built. A row is a key followed by its reason in plain words, for example:

```
otkeep:spec:th22_1_hold    the hold bench is not written yet
```

The key is `otkeep:CHECK` or `otkeep:CHECK:ITEM` for an item that `signoff` judges. Rows with other keys are the project's own, such as the `plan:` rows for the cells, faults and review cases of the plan that are not built yet. A row under which nothing fails any more must be removed. No release is cut while the list holds a row.

## Release

A release needs all of the following on the release commit:

- an empty `signoff/pending`,
- a passing `signoff run signoff/otkeep.toml --release`,
- a passing `make corners`, which runs ff, sf and fs at -40 C and 125 C.

Because CI runs tt and ss only, the last condition is what keeps the hysteresis, hold, glitch and overpower margins and the Liberty at the other corners.

## Figures

Figures are given with the run that made them. Each cell's datasheet in `doc/datasheets/` sets its area, delay, slew, energy and leakage beside the nearest kit cell at tt and ss, with its margin figures (library manual, Datasheets).

| cell | size | area | from |
|---|---|---|---|
| th22_1 | 11 sites, 5.06 um by 2.72 um | 13.76 um2 | `th22_1.area_um2` of `signoff run signoff/otkeep_corners.toml` under `make corners`, 2026-12-20, at the sizes of the keeper study |
| th22_1 in relaxed333 | 12 sites of 0.48 um, 5.76 um by 3.33 um | 19.18 um2 | the width of `build/relaxed333/mag/th22_1.mag` written by `make cells`, 2026-12-20 |
| th22r0_1 | 12 sites, 5.52 um by 2.72 um | 15.01 um2 | `th22r0_1.area_um2` of the same run |
| th22r1_1 | 18 sites, 8.28 um by 2.72 um | 22.52 um2 | `th22r1_1.area_um2` of the same run |
| th23_1 | 17 sites, 7.82 um by 2.72 um | 21.27 um2 | `th23_1.area_um2` of the same run |
| drlatr_1 | 32 sites, 14.72 um by 2.72 um | 40.04 um2 | `drlatr_1.area_um2` of `signoff run signoff/otkeep.toml`, 2026-12-20 |
| th33_1 | 16 sites, 7.36 um by 2.72 um | 20.02 um2 | `th33_1.area_um2` of `signoff run signoff/otkeep.toml`, 2026-12-20 |
| th22_2 | 12 sites, 5.52 um by 2.72 um | 15.01 um2 | `th22_2.area_um2` of `signoff run signoff/otkeep.toml`, 2026-12-20 |
| th24_1 | 28 sites, 12.88 um by 2.72 um | 35.03 um2 | `th24_1.area_um2` of `signoff run signoff/otkeep.toml`, 2026-12-21 |
| sky130_fd_sc_hd__and2_1 | 5 sites, 2.30 um by 2.72 um | 6.26 um2 | the kit's LEF |
| sky130_fd_sc_hd__maj3_1 | 8 sites, 3.68 um by 2.72 um | 10.01 um2 | the kit's LEF |
| sky130_fd_sc_hd__dlrtp_1 | 13 sites, 5.98 um by 2.72 um | 16.27 um2 | the kit's LEF |
| sky130_fd_sc_hd__and3_1 | 5 sites, 2.30 um by 2.72 um | 6.26 um2 | the kit's LEF |
| sky130_fd_sc_hd__and2_2 | 6 sites, 2.76 um by 2.72 um | 7.51 um2 | the kit's LEF |
| sky130_fd_sc_hd__o22a_1 | 7 sites, 3.22 um by 2.72 um | 8.76 um2 | the kit's LEF |

The keeper study (library manual, Cell descriptions, Keeper study) shortened th22_1's keeper to a 0.42/1.4 um nfet and a 0.42/0.3 um pfet, with 2.0 um NULL-going pfets, and took the cell from 13 to 11 sites; no size of 8 to 10 sites met every row at the eight corners, so th22_1's area stands against maj3_1's on `signoff/pending`. The reset cells took the 0.42/0.3 um keeper pfet and a 0.42/1.8 um keeper nfet, one site narrower each. th22r0_1 needs one site more than th22_1 for MPR and MNR. th22r1_1 needs an inverter for SET_B and a NULL-going stack three pfets high of three fingers each, and its inverter is turned so that no wire runs over the SET_B pad (library manual, Cell descriptions, Reset cells). th22_1 is 2.2 times the area of and2_1. Most of the difference is the keeper nfet, whose 1.4 um gate takes about 1.7 um of each row, and the break in the p diffusion before the keeper.

| th22_1 figure | tt, 1.80 V, 27 C | ss, 1.60 V, -40 C | from |
|---|---|---|---|
| A to Z rise / fall at the third slew and load of the table | 0.179 / 0.200 ns | 0.304 / 0.494 ns | `lib/otkeep_tt.lib` and `lib/otkeep_ss.lib` of `make views`, 2026-12-20, at the sizes of the keeper study |
| sky130_fd_sc_hd__and2_1, A to X, same points | 0.117 / 0.139 ns | 0.238 / 0.307 ns | the kit's Liberty (tt_025C_1v80, ss_n40C_1v60) |
| overpower, set and reset, worst of six cases | 0.256 ns | 0.522 ns | the tt and ss runs of `th22_1_overpower` in `signoff run signoff/otkeep_corners.toml` under `make corners`, 2026-12-20 |

| reset cell figure | tt, 1.80 V, 27 C | ss, 1.60 V, -40 C | from |
|---|---|---|---|
| th22r0_1 RESET_B to Z fall (clear), third slew and load | 0.206 ns | 0.422 ns | `lib/otkeep_tt.lib` and `lib/otkeep_ss.lib` of `make views`, 2026-12-20, at the sizes of the keeper study |
| th22r1_1 SET_B to Z rise (preset), third slew and load | 0.286 ns | 0.473 ns | the same files of the same run |
| th22r0_1 overpower, worst of eight cases | 0.308 ns | 0.486 ns | the tt and ss runs of `th22r0_1_overpower` in `signoff run signoff/otkeep_corners.toml` under `make corners`, 2026-12-20 |
| th22r1_1 overpower, worst of eight cases | 0.355 ns | 0.631 ns | the same runs of `th22r1_1_overpower` |

The kit's Liberty was not made with ngspice on the combined models and lies 5 to 22 % from them, so the delay ratios of 1.3 to 1.6 are rough ones.

| th23_1 figure | th23_1 | sky130_fd_sc_hd__maj3_1 | from |
|---|---|---|---|
| A and B to output rise / fall, C low, ss, 1.60 V, -40 C | 0.472 / 0.533 ns | 0.380 / 0.345 ns | `make compare`, 2026-12-19, both extracted with `signoff extract` |
| overpower, worst of eleven cases, tt / ss | 0.354 / 0.589 ns | | `th23_1_overpower` of `signoff run signoff/otkeep.toml`, 2026-12-19 |

th23_1 is 2.1 times maj3_1's area and 1.24 and 1.55 times its rising and falling delay, against a target of maj3_1's area and 1.2 times its delay; both gaps stand on `signoff/pending`. The library manual, Cell descriptions, th23_1, gives the sizing runs and the reasons.

| drlatr_1 figure | tt, 1.80 V, 27 C | ss, 1.60 V, -40 C | from |
|---|---|---|---|
| t_d to t_q rise, ki to t_q rise, third slew and load | 0.298, 0.300 ns | 0.483, 0.481 ns | `lib/otkeep_tt.lib` and `lib/otkeep_ss.lib` of `make lib`, 2026-12-20 |
| RESET_B to t_q fall (clear), RESET_B to ko rise (preset), third slew and load | 0.238, 0.386 ns | 0.465, 0.776 ns | the same files of the same run |
| t_d to t_q, ki to t_q, t_q to ko, 150 ps ramp, 10 fF | 0.355, 0.365, 0.130 ns | 0.572, 0.576, 0.247 ns | `make compare`, 2026-12-20, extracted with `signoff extract` |
| sky130_fd_sc_hd__dlrtp_1, D to Q and GATE to Q, the same bench | 0.447, 0.415 ns | 0.918, 0.832 ns | the same run |
| overpower, worst of sixteen cases | 0.376 ns | 0.596 ns | `drlatr_1_overpower` of `signoff run signoff/otkeep.toml`, 2026-12-20 |

drlatr_1 is two rails of th22r0_1 and a NOR for `ko` in one cell, 2.5 times dlrtp_1's area, where two dlrtp_1 cells for one dual-rail bit take 2.0 times and still need a gate for `ko` (library manual, Cell descriptions, drlatr_1).

| th33_1 figure | th33_1 | sky130_fd_sc_hd__and3_1 | from |
|---|---|---|---|
| rise / fall delay at the middle table point, ss, 1.60 V, -40 C | 0.564 / 0.626 ns | 0.449 / 0.473 ns | `doc/datasheets/th33_1.rst`, `make datasheets` at 93a4200, 2026-12-20 |
| energy of a cycle against two output edges of and3_1, ss | 61.0 fJ | 18.1 fJ | the same page |
| overpower, worst of eight cases, tt / ss | 0.324 / 0.524 ns | | `th33_1_overpower` of `signoff run signoff/otkeep.toml`, 2026-12-20 |

th33_1 is 3.2 times and3_1's area, because its NULL-going stack is three pfets of 3.0 um in nine fingers, and 1.26 and 1.32 times its rising and falling delay at ss (library manual, Cell descriptions, th33_1). In the routed block it joins the first register's acknowledges with the second stage's (library manual, Routed block).

| th24_1 figure | tt, 1.80 V, 27 C | ss, 1.60 V, -40 C | from |
|---|---|---|---|
| rise / fall delay at the middle table point, th24_1 | 0.357 / 0.410 ns | 0.530 / 0.913 ns | `doc/datasheets/th24_1.rst`, `make datasheets` at 2f4c9f7, 2026-12-21 |
| the same, sky130_fd_sc_hd__o22a_1 | 0.204 / 0.278 ns | 0.388 / 0.562 ns | the same page |
| energy of a cycle against two output edges of o22a_1 | 117 / 35.1 fJ | 93.5 / 25.9 fJ | the same page |
| overpower, worst of fifteen cases, extracted | 0.384 ns | 0.782 ns | `th24_1_overpower` of `signoff run signoff/otkeep.toml`, 2026-12-21 |
| overpower, worst of fifteen cases, CDL schematic | | 0.568 ns | `signoff sim signoff/otkeep.toml overpower --schematic --corner ss`, 2026-12-21 |

th24_1 is 4.0 times o22a_1's area: four 4.0 um NULL-going pfets in twenty 0.8 um fingers, the 0.42/2.0 um keeper nfet and an output pfet of two fingers, sized after the charge of the stack's inner nodes flipped the held output of the first layout; the hysteresis walk of the cell as drawn has no wrong step at any of the eight corners (library manual, Cell descriptions, th24_1). In the routed block it gives the port `done` from the four output rails (library manual, Routed block).
