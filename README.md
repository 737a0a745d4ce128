# Gavrel

Gavrel is a library of soft-error hardened latches and flip-flops for IHP SG13G2. A cell is described once, as a circuit family and a set of transistor sizes. From that description Gavrel writes the schematic, places the devices in a committed row order, routes them on a grid over the whole cell in Metal1 and GatPoly, compacts the routed cell in x under constraints computed from a table of the kit's design rules, draws the layout with klayout.db, and writes the LEF. The library is then judged by the machine's `signoff` command, and its pins by OpenROAD's detailed router. Three latches are drawn (ga_hiper_lat_1, ga_hipercg_lat_1 and ga_dice_lat_1), and each passes signoff's DRC, abutment, LVS, extraction and LEF checks. The manual starts at doc/index.rst.

## Setting up

On a fresh machine, two commands are needed:

| command | work |
|---|---|
| `make` | creates the venv, builds every drawn cell (schematic, layout and LEF into build/) and runs the sign-off (`signoff run signoff/gavrel.toml`) |
| `make test` | unit tests (pytest), then the same build, `signoff run` and `make access` |

PDK_ROOT must point at the folder that holds ihp-sg13g2, and FLOW_HOME at OpenROAD-flow-scripts' flow folder, whose ihp-sg13g2 platform gives the Via1 landing of the access check and the technology LEF, tracks and routing layers of `make access`. The Makefile stops when PDK_ROOT is not set.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, rebuilt views, originality and the specification's rows) |
| OpenROAD | `make access`: global and detailed routing of a placed array of every cell among kit cells, from the LEF files |
| KLayout | klayout.db from PyPI in the venv draws every layout. The kit's KLayout DRC deck is run by `signoff`. |
| ngspice | the schematic function test, the write check and dominance of `make ratios`, and the hit, held-clock, dominance, write and double-hit benches that `signoff` runs on the extracted netlists |
| Magic and Netgen | extraction and LVS, run by `signoff` |

Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is listed on signoff/pending, with its reason. CI fails on `SIGNOFF FAIL` and on `SIGNOFF ERROR`.

The Python packages are klayout, numpy, scipy, matplotlib and pytest, pinned in pyproject.toml. `make` installs all five from PyPI into .venv. Every one of them is served by PyPI, so no substitute is used.

## Other targets

| target | work |
|---|---|
| `make place` | searches row orders for every size set and writes the chosen one beside it (cells/<cell>.order.toml), to be committed; a report target, never run by CI |
| `make ratios` | the write check and dominance of every size set's schematic at 45 process, supply and temperature points, written to doc/ratios.rst; a report target, never run by CI, whose checks run in CI on the extracted netlists as signoff benches |
| `make sweep` | every latch in its committed order at its size set, with every finger at its row's least and at its widest width, and with one device two fingers more; each variant is routed, compacted and judged by `signoff run --only drc,lvs` (configuration build/sweep/sweep.toml), and the table goes to doc/sweep.rst; it exits with 1 while a variant fails, and today five do (listed on signoff/pending); a report target, never run by CI |
| `make spacing-report` | the double hits of every pair of storage nets of each latch at tt and ss, beside the pair's spacing on the drawn layout and its coupling in the extracted netlist (`signoff sim` of the spacing benches), written to doc/spacing.rst; a report target, never run by CI |
| `make hits-report` | the hit benches with every case searched, at tt and ss (`signoff sim ... -D search=--full`), written to doc/hits.rst; a report target, never run by CI |
| `make cells` | schematic, layout, LEF and the manual's pin and device tables of every size set under cells/, placed in its committed order, routed and compacted, into build/; prints each cell's width as routed and after compaction and the rules on its critical path |
| `make access` | `make cells`, then the pin-access array through OpenROAD (`gavrel access`) |
| `make views` | copies the rebuilt build/spice and build/lef over lib/, and build/doc over doc/tables, to be committed |
| `make unit` | the unit tests only |
| `make signoff` | `make cells`, then `signoff run signoff/gavrel.toml` |
| `make clean` | removes build/ |

## CI

.ci/run installs what it uses into a fresh clone (python's venv module where it is missing, and the five packages) and runs `make test`. It prints the time of each stage (install, unit, cells, signoff, access) and their run counts (tests and ngspice runs, cells drawn with their routing passes and route and compaction core-seconds, sign-off checks, instances routed by OpenROAD), then signoff/pending. The run passes only when the unit tests pass, the sign-off ends in `SIGNOFF PASS` or `SIGNOFF OPEN`, and OpenROAD reports no pin-access error and no violation. The sign-off stage runs the hit benches of the three latches and the kit's latch, the held-clock and dominance benches of the two HiPeR latches and the write and spacing benches of the three latches at tt and ss, and the planted MP3 and plain-loop faults, and CI prints the ngspice runs and core-seconds of each kind of bench.

CI must end within 60 minutes on two cores, so its budget is kept in core-minutes. The CI run of 2026-12-21 on a clean clone of commit 1eafa06, pinned to two cores with an empty HOME, took 1995 s: install 44 s, unit tests 165 s (913 tests, 44 ngspice runs), cells 27 s (routing and compaction of the three latches 23.4 core-seconds), signoff 1575 s and access 182 s. In the signoff stage the spec check's benches took, in ngspice runs and core-seconds:

| bench | runs | core-s |
|---|---|---|
| hit | 104 | 949 |
| held-clock | 47 | 488 |
| write | 15 | 486 |
| double-hit | 12 | 211 |
| dominance | 10 | 31 |
| hit, in the MP3 fault | 23 | 268 |
| held-clock, in the plain-loop fault | 34 | 374 |

DRC took 164 s and the abutment check 318 s of the same stage. The characteriser, still to come, must fit in the remaining 27 minutes.

## Repository

| path | contents |
|---|---|
| Makefile | the targets above |
| pyproject.toml | package `gavrel` and its five dependencies |
| .ci/run | the CI script |
| gavrel/ | tech (rule table, layer map), circuits (families as data: hiper, hipercg, dice), spice (the ngspice runner), netlist (schematic writer), layout (template, placer, placement search, router, compactor, drawing, LEF and pin access, OpenROAD array), benches (write check, dominance, hits, the held clock and node pairs), views (the manual's tables), sweep (the width sweep), cli |
| cells/ | the size sets, one TOML file a cell, and beside each its committed row order (`<cell>.order.toml`, written by `make place`). An entry such as `MP4:s` stands for every finger of MP4, their sources and drains alternating from the side written, and the entries at one index of the n and p rows share a group of gate columns as wide as the wider entry. |
| lib/ | committed views: lib/spice (schematics) and lib/lef |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the library manual, its generated tables (doc/tables, doc/ratios.rst, doc/hits.rst, doc/spacing.rst, doc/sweep.rst) and the design review table |
| tests/ | unit tests, and tests/cases for inputs that the project writes: hand-written placements of the router's tests (routing/), planted LEF files of the access array (access/), a planted size set that the write check fails (ratios/), a size point of ga_hiper_lat_1 whose poly join the kit's DRC once refused (poly_join/), a size point of ga_dice_lat_1 whose compaction still ends in a positive cycle (cycle/, listed on signoff/pending), and the schematic probes of the second review, run outside CI (review/); tests/faults for the planted faults that signoff's faults check applies |
| build/ | everything built, never committed |

Planned and not present yet: the delay and energy benches, the characterise and loop modules of gavrel/, the bench decks in benches/, Liberty and Verilog under lib/, the routed block in block/, the cell datasheets in doc/cells/, and tests/fixtures.
