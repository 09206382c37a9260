# bierail

bierail sizes and draws CAN bus receiver front ends on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). It builds gm/ID tables from batch ngspice runs, sizes each cell from the specification and the design targets, renders the netlists from templates and draws the layouts with laygo2 on the kit's PCells. The first block is the receiver canrx. A matched rppd divider squeezes the bus pins into the supply. The pins stand -3 V to 16 V, powered or not, with edges no faster than 19 V in 1 us (a fall from 16 V to -3 V in 100 ns overstresses the pin-side island diodes). The divider's two taps drive a comparator with a constant-gm complementary input stage, a hysteresis latch and an inverter chain onto RXD. The divider, the bias and the input stage are sized, drawn and extracted today. The latch and the output stage are sized and simulated on their schematics. Their layouts and the assembled receiver are still open, and signoff/pending lists each of them.

## Setting up

You need the IHP SG13G2 kit under PDK_ROOT, ngspice, KLayout, Magic, Netgen, the sign-off command `signoff` and, on Debian, the python3-venv package. Nothing is installed into a system interpreter. Two commands build and test everything:

    make
    make test

| command | time on two cores | leaves behind |
| --- | --- | --- |
| `make` (CI runs `make -j2`) | 176 s | build/venv and build/klayout-venv, the gm/ID tables in build/gmid, the sizing record build/design/canrx.sizing.json, the netlists in build/cells and the layouts in build/gds |
| `make test` | 2006 s (33.4 minutes) | the sign-off run in build/signoff/canrx (report.json and each tool's logs), the extracted netlists in build/extracted, and the decks and logs of `bierail verify` in build/verify and build/verify_extracted |

Both times come from the run of `.ci/run` that the CI time section below gives step by step. `make test` runs `signoff run signoff/canrx.toml`, copies the netlists that its pex check extracted into build/extracted, runs the unit tests on two pytest workers, the guard-ring and centroid checks, and `bierail verify` on the schematics and on the extracted stage and bias. It times each step and prints signoff/pending at the end. The last line of `signoff run` tells you where the block stands. Only SIGNOFF PASS means that it is signed off, and SIGNOFF OPEN means that everything that failed is on signoff/pending.

`make` creates build/venv from the `python3` on your PATH for bierail, pytest and the sign-off's commands, so you run bierail as build/venv/bin/bierail. It also creates build/klayout-venv from /usr/bin/python3 (KLAYOUT_PYTHON), whose site-packages `bierail layout` passes to KLayout's own Python in KLAYOUT_PYTHONPATH. laygo2, Jinja2, NumPy and matplotlib (which laygo2 imports) come from PyPI.

### CI time

CI runs `.ci/run`, which installs the apt packages, runs `make -j2` and then `make test`, each step timed. It must end within 60 minutes on a 2-core machine, and the project aims to keep it under 30 minutes, which it does not meet at present. The table gives the run of `.ci/run` on a clean clone of commit 8d69176 with an empty HOME, pinned to two cores of an 8-core machine (`taskset -c 0,1`). Its unit tests and checks were green. Its sign-off ended SIGNOFF FAIL only on the item device_stress/schematic, which had no pending row yet (the following commit lists it).

| step | commit 8d69176 |
| --- | --- |
| apt packages | 3 s |
| `make -j2`: venvs, tables, sizing, netlists, layouts | 176 s |
| `signoff run`, whole | 1479 s |
| of which rebuilt, lvs, drc, pex | 0, 10, 16, 49 s |
| of which spec (the gm, rin, crossing and stress benches at five corners) | 1389 s |
| of which faults (six planted faults) | 90 s |
| unit tests, two workers | 366 s (1030 passed, 4 listed expected failures) |
| guard rings and centroids | 2 s |
| `bierail verify` on the schematics | 11 s |
| `bierail verify --extracted`, offset Monte Carlo included | 145 s |
| `bierail verify --receiver` | 3 s |
| whole run | 2185 s (36.4 minutes) |

The crossing bench and the stress bench take most of the spec step. The crossing bench makes 10 runs of about 2.5 minutes on one core: the spec step took 1098 s in a run at commit 9d09b66, with the crossing bench and the 100 kohm stand-ins on the stress bench, against 564 s at commit ff7a7a4 before the crossing bench. Stressing the latch and the output with the rest added the other 291 s.

## Commands

| step | command | output |
| --- | --- | --- |
| tables | `bierail tables` | build/gmid/DEVICE_CORNER.npz |
| lookup | `bierail lookup DEVICE ...` | figures of one device at one bias, printed |
| sizing | `bierail size divider`, `bierail size input-stage` | design/canrx.sizing.json |
| netlists | `bierail netlist` | cells/CELL.spice from templates/CELL.spice.j2 |
| input stage check | `bierail verify` | a table of predicted and simulated figures, each judged against its bound, printed |
| layout | `bierail layout` | build/gds/CELL.gds, laygo2 on the kit's SG13_dev PCells inside `klayout -zz` |
| own layout checks | `bierail check guard-rings GDS`, `bierail check centroids GDS ...` or `--folder build/gds` | one verdict line a group, printed |
| netlists from sign-off | `bierail extracted CELL ...` | build/extracted/CELL.spice, copied from the netlists that the last `signoff run` extracted |

`make` sizes into build/design/canrx.sizing.json.next and moves it over the built record only once all three sizing steps have passed (the divider, the input stage, then the divider again with the stage's tap capacitance as its load), so a failed sizing leaves the earlier record in place. The stamp build/gmid/.done depends on every table file, so a table that is rewritten or removed after the stamp makes `make` build the tables again. A table damaged without a change of its time stamp is not seen by `make`, but every command that reads it names the file.

After a change to the sizing or a template, run `make update`. It copies the built sizing record and netlists over the committed ones, and sign-off fails while the two differ.

### Refused inputs

Every bierail command checks its inputs before the long work. A bad input stops it with one line on stderr that starts with `bierail:` and names the file and key, and the exit status is 1. The earlier output stays as it was, because nothing is written before the checks and every file is renamed into place only once complete.

| command | refused before the work starts |
| --- | --- |
| every command that writes | an output folder that cannot be written or made |
| `size divider`, `size input-stage` | a corner whose process is no section of the kit's cornerMOShv.lib, a design value that is not finite or lies below its least value (`threshold_mv`, `sigma_max_mv` and the other targets above 0, `beta_ratio` at least 2), `segments_min` above `segments_max` and the like, `k` + `a` of 1 or more, an unknown `delay_corner` or `body_scheme`, a length or finger width that the gm/ID tables do not hold |
| `netlist` | a record value of the wrong kind, such as `divider.unit.w_um = "wide"`, a count that is not a positive whole number, a model that is not a name |
| `layout` | a netlist whose subcircuit has other ports than the cell's template, or the same ports in another order |
| `lookup` | a NaN or infinite argument, a negative bias, a length, width, gm/ID or current density at or below 0 |

tests/test_bad_inputs.py runs each case of tests/cases/bad_inputs.toml. It checks the message, that the earlier output is byte-identical, and that no progress line was printed (no sizing, no KLayout run, no table read), and it fails on a case whose edit changes nothing. Every least value and order of the design keys is tried just past and just inside. The unwritable folder cases run as a user other than root (`unshare --user --map-user=1000`), because root writes into a read-only folder.

## Package layout

The package folders follow the flow. bierail/sim runs ngspice and reads netlists and rawfiles, bierail/tables builds the gm/ID tables and looks devices up in them, bierail/sizing and bierail/layout hold one module a cell, and bierail/checks holds the project's own checks and the benches that run as commands. The command line, the configuration, the kit and the netlist rendering stay at the top of bierail. Runs cited at a commit before this layout name the modules by their earlier flat paths, such as bierail.taps for bierail.checks.taps and bierail.tables_check for bierail.tables.check.

### Adding a cell

A cell lives in files of its own name, and the shared code finds them by that name.

| file | holds |
| --- | --- |
| templates/CELL.spice.j2 | the cell's devices and nets, written once |
| bierail/sizing/NAME.py | CELL, the sizing (`size`, `record`, `summary`), `netlist_context` for the template, GUARD_RINGS, the groups that `bierail check guard-rings` holds to their rings, and MATCHED_GROUPS, the matched pairs that `bierail check centroids` reads back (`make centroids` checks every cell that lists them) |
| bierail/layout/NAME.py | `build(netlist, gds, cell)`, the laygo2 generator, which reads every size and net from the rendered netlist |
| benches/ | the cell's decks |
| bierail/checks/NAME.py | a bench that sign-off runs as a command (`python -m bierail.checks.NAME`), as it runs stress |
| signoff/canrx.toml | a [[cell]] entry with the layout, schematic and ports, and the cell's [[bench]] and [[fault]] entries |

A module of bierail/sizing that defines no CELL, such as divider_body, is a model shared with the checks and sizes no cell. MOS cells draw with bierail/layout/mos.py, which reads transistors from a netlist and places common-centroid and single-device blocks, groups in rings, tracks and columns.

Once the files exist, `bierail size NAME`, `bierail netlist CELL` and `bierail layout CELL` work. Add the cell to CELLS in the Makefile, run `make update`, and list on signoff/pending whatever of it is not built yet.

## Unit tests and sign-off

The project does not make its own sign-off. `signoff` runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists and holds each figure against the specification.

The unit tests read the divider, bias and input stage extracted with R and C from build/extracted. `make test` fills that folder from its own `signoff run` (`bierail extracted`, which finds the netlists in build/signoff/canrx/report.json), so one extraction serves sign-off and the tests. Outside `make test` you extract with `make extract`, which runs `signoff extract` into the same folder. A test fails with a message naming `make extract` when a netlist is missing or older than its layout.

| command | what it runs |
| --- | --- |
| `make unit` | the unit tests alone, after the tables, layouts and extraction are built, on two pytest workers (`WORKERS=N` sets another count), with the 25 slowest printed |
| `build/venv/bin/python -m pytest -s tests/test_NAME.py` | one test file, with its progress lines |
| `make rings`, `make centroids` | the guard-ring and centroid checks on every built layout |
| `make verify`, `make verify-extracted` | `bierail verify` on the schematics, or on the extracted stage and bias |
| `make signoff` | `signoff run signoff/canrx.toml`, every check |
| `signoff sim signoff/canrx.toml BENCH --corner C` | one bench at one corner on the extracted netlists, with `--schematic` on the schematics |

Pin every long run with `taskset -c A,B` to the cores that you may use. Each ngspice run uses one thread.

## Documents

| cell or subject | document |
| --- | --- |
| canrx_divider: sizing, matched taps, n-well islands | [doc/divider.md](doc/divider.md) |
| canrx_divider: the body study that chose the islands | [doc/divider_body_stress.md](doc/divider_body_stress.md) |
| canrx_input_stage and canrx_bias: sizing, layout, the gm bench and `bierail verify` | [doc/input_stage.md](doc/input_stage.md) |
| gm/ID tables, the lookup and its accuracy | [doc/tables.md](doc/tables.md) |
| the time that the table build takes | [doc/performance.md](doc/performance.md) |
| the stress, rin and crossing benches, the guard-ring check and the planted faults | [doc/benches.md](doc/benches.md) |
| the design review's findings and what covers each | [doc/design_review.rst](doc/design_review.rst) |

## Open items

signoff/pending holds every specification row that is not met yet and every cell, bench, view, check and planted fault that is not built yet. CI prints it after each run, and no release is cut while it holds a row.
