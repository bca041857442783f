# sortarc

sortarc characterises sky130_fd_sc_hd cells from their transistor netlists with no Liberty as input. The function of each output is derived from its pull-up and pull-down graphs, every timing arc and the side-input states that sensitise it are enumerated, each state is simulated in ngspice, and the result is written as NLDM Liberty with a `when` group for every state. The kit's shipped Liberty is read only for its header attributes and index grids. The design is described in `doc/datasheet.rst`.

## 1. Prerequisites

The tools and settings below must be present before the first command. All of them are on a machine of the project's kind.

| Item | Use |
|---|---|
| `PDK_ROOT`, `PDK` | the process kit, `$PDK_ROOT/$PDK` (sky130A): cell SPICE, CDL, Verilog, LEF and Liberty, `libs.tech/combined` models, and the resistor models' temperature terms |
| `FLOW_HOME` | the OpenROAD flow, whose `platforms/sky130hd/setRC.tcl` gives the wire resistance and capacitance per micrometre |
| libngspice (ngspice 45) | found by the loader, or at `/usr/local/lib/libngspice.so`, or named by `SORTARC_LIBNGSPICE` |
| `ngspice`, `iverilog`, `vvp`, `yosys`, `sta`, `signoff` | on `PATH`, for the tests, the checks and sign-off |
| `magic` (Magic 8.3) | on `PATH`, with the kit's `libs.ref/sky130_fd_sc_hd/mag` layouts and `libs.tech/magic/sky130A.magicrc`, for the extracted netlists |
| `setarch` (util-linux) | on `PATH`, to run Magic with address randomisation off for `PARASITICS=rc` |
| Python 3.11 as `python3` | the virtual environment, and the corner list that the Makefile reads |

## 2. Commands

On a fresh machine the first command sets up the virtual environment in `.venv` and runs the main job (the CI sample at every corner, then the extracted pair), and the second runs the tests.

```
make sample
make test
```

`make sample` took 786 s of wall time on two cores, in a `.ci/run` of commit bfb1d70 on a clean clone pinned to two cores with `taskset`, of which the extracted pair's characterisation took 141 s. The `.ci/run` of the commit before it (3f9bf4d), run beside it on two other cores of the same host, took 1196 s for `make sample`. `JOBS=N` sets the number of decks run at once (`make sample JOBS=4`). The default is three quarters of the cores that the process may use, rounded up. `make test` runs the tests in two processes with pytest-xdist (`TEST_WORKERS=N` sets the count, and 0 runs them in one), and `.venv/bin/pytest -q` runs them in one. The other targets are listed below.

| Target | Action |
|---|---|
| `make lib` | every supported cell at every corner, merged per corner into `build/lib/sortarc__CORNER.lib` |
| `make extract` | Magic's netlists of `EXTRACTED_CELLS` (xnor2_2 and mux2i_1) in `build/extracted/netlist/`, with `PARASITICS=c` (the default, capacitance only) or `rc` (resistance and capacitance) |
| `make extracted` | `make extract`, the analysis of the extracted netlists held equal to the plain one's, then the corner flow, the Yosys truth table and the output load limit check in `build/extracted/`, merged into `build/extracted/lib/sortarc_extracted__CORNER.lib`; `make sample` runs it last |
| `make samples` | after `make lib`, overwrites `samples/CORNER/sky130_fd_sc_hd__inv_1.lib` at every corner with the Liberty just built |
| `make check-tristate` | the written three-state disable times and output capacitance of `TRISTATE_CELLS` (default ebufn_8) at `CHECK_CORNERS`, read from the merged library `build/lib/sortarc__CORNER.lib` and the records of `make sample` or `make lib`, which the target does not build, each against a deck of the check's own in batch ngspice; `make sample` and `make lib` run it after the function checks, and it writes `build/report/tristate_disable.CORNER.md` and `build/report/tristate_cap.CORNER.md` |
| `make check-max-capacitance` | each output's written `max_capacitance` of `CHECK_CELLS` at `CHECK_CORNERS`, read from the merged library (after `sortarc merge`, which the target does not run), simulated at the point that sets it (`build/report/max_capacitance.CORNER.md`); `make sample` and `make lib` run it after `check-tristate` |
| `make check-reduction` | every side state of every arc of `CHECK_CELLS` at `CHECK_CORNERS` simulated from the analysis alone, and each state that the reduction drops compared at every point of its record with the state whose tables it takes (`build/report/reduction.CORNER.md`); `make sample` and `make lib` run it after `check-max-capacitance` |
| `make check-pi` | each output of `CHECK_CELLS` at `CHECK_CORNERS` on its sign-off ladder (met1, 20 segments, capacitance equal to its written `max_capacitance`, read from the merged library `build/lib/sortarc__CORNER.lib` with the records, so `make sample` or `make lib` must have built and merged them, which the target does not do) and on that ladder's pi, both written to `build/sta/CORNER/signoff_loads_CORNER.spef`, read back for the decks and read by OpenSTA; the slowest state of every arc, sense and output edge is simulated on both and on the capacitance lumped, at the first, middle and last grid slew, and the pi's delay and transition must lie within 5% or 2 ps of the ladder's (`build/report/pi_ladder.CORNER.md`); `make sample` and `make lib` run it after `check-reduction` |
| `make study-bus` | the whole five-wire RC and RLC bus study of the first reference document on met5 (every switching pattern, the quiet-neighbour patterns, half and twice the source resistance, and the capacitance and rise-time sweeps), written to `build/study/bus.json` and `build/report/bus.md`; `make lib` runs it last; a missed criterion must stand on `signoff/pending` as a `miss:study:bus-rc-rlc:` row, and a listed criterion that passes fails the target |
| `make study-bus-base` | the base scope of the bus study, the ten representatives under RC and RLC at the base point alone, which `make sample` runs to keep within the CI budget; it judges the two `base-` criteria and leaves the rows of the others to `make study-bus`, and writes `build/study/bus-base.json` and `build/report/bus-base.md` |
| `make bench` | characterises xnor2_2 and ebufn_8 at tt_100C_1v80 and ss_150C_1v60 from an empty cache in `build/bench`, and prints for each corner the CPU-seconds per table point, the transients, and the Newton iterations and time points per transient; it is a benchmark, and nothing gates on its seconds |
| `make compare-records OLD=DIR` | the records of the build `NEW` (default `build`) against those of the build `OLD`, plain and extracted, paired by corner, cell, record and point; delay and transition must agree within 0.5% or 0.2 ps, whichever is larger, and rise and fall capacitance within 0.5%, and a file, record or point on one side only, or one that cannot be read, fails; the report gives the largest difference of each quantity, and `COMPARE_REPORT=FILE` also writes it as Markdown |
| `make check-kit` | the analysis against the kit Verilog models, and the CDL reader against the SPICE reader, for every cell of `cells.txt`; every step runs, and the target fails if any step failed |
| `make signoff`, `make signoff-sample`, `make signoff-extracted` | `signoff run` on the whole library, the sample or the extracted pair |
| `make histograms`, `make histograms-sample`, `make histograms-extracted` | error histograms against the kit from the last sign-off run of each |

The command `sortarc` is installed in `.venv/bin` by `make venv`, which `make sample` runs first, so a user who calls `sortarc` before any build runs `make venv` once. `.venv/bin/sortarc --help` lists its commands, and `.venv/bin/sortarc COMMAND --help` gives the corners, the default job count and the files that each command reads and writes. Every command takes `--build` (default `build`), before or after the command's name, and refuses two that name different folders. `characterise`, `write`, `report` and `study` need an existing build folder except `study`, which makes its own. `-j` must be a positive count.

## 3. Flow

The stages below each write a file that the next one reads.

| Stage | Command | Writes |
|---|---|---|
| Extraction (extracted pair only) | `sortarc extract` | `build/extracted/netlist/CELL.spice` |
| Analysis | `sortarc analyse` | `build/analysis/CELL.json` |
| Simulation | `sortarc characterise --corner C` | a record per deck in `build/cache/`, `build/records/C/CELL.json` |
| Liberty | `sortarc write`, `sortarc merge` | `build/lib/C/CELL.lib`, `build/lib/sortarc__C.lib` |
| Report | `sortarc report` | `build/report/arcs.C.md` |
| Sign-off loads | `make check-pi` | `build/sta/C/signoff_loads_C.spef` and `.v`, `build/report/pi_ladder.C.md` |

The extracted pair runs the same stages with `--build build/extracted`, `analyse --netlist 'build/extracted/netlist/{cell}.spice'` and `merge --library sortarc_extracted`, so every file of it lies under `build/extracted/`. The corners are listed in `corners.toml`, which may be extended. Each deck runs in a process of its own, which stores its record in the cache as soon as the deck ends. A run stopped by Ctrl-C, `kill` or a hang-up ends its decks and prints one line, and a rerun starts only the decks that have no record. A deck that fails keeps its text and its ngspice log in `build/run/worker-N/`, and the error names both. A file that cannot be written (a full disk, for example) fails its deck with one line naming the file and the cause, and leaves no partial file behind. `sortarc deck` writes any recorded arc, three-state enable or three-state disable point as a deck with `.tran` and `.meas` lines for batch ngspice (`--type enable` or `--type disable` picks one of the two three-state arcs of a pin pair). One lock per build folder and corner is held by `characterise`, `write` and `report`, so a second of them on the same corner stops with a message naming the holder. The analysis file carries the SHA-256 of its body, and an edited one is refused, as an edited record is. `write` also refuses a `when` or `sdf_cond` that does not say its state's side inputs.

## 4. Sign-off

The project needs the machine's `signoff` command. It is configured by `signoff/sortarc.toml` (the whole library), `signoff/sortarc-sample.toml` (the CI sample) and `signoff/sortarc-extracted.toml` (the extracted pair, whose `netlist` key names the extracted files, so that `signoff` simulates the netlist that was characterised), all three including the specification's limits in `signoff/sortarc.limits.toml`. CI runs the sample and the extracted configurations whole. A release needs all three to pass after `make lib` and `make extracted`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, the list of open items.

## 5. Coverage and results

The cells and corners built are listed below. xor3_1 is refused by the analysis, because its pass-transistor stages are not supported yet, and stands on `signoff/pending` as a `miss:` row. ebufn_8 carries three-state enable and disable groups and its output capacitance with the driver off, and eight comparisons of that capacitance with the AC integral miss the 5% bound of the three-state check, each listed as a `miss:` row with its error (`doc/datasheet.rst`, Section 6).

| Set | Cells | Corners |
|---|---|---|
| CI sample | maj3_1, xnor2_2, mux2i_1, a2bb2oi_1, ebufn_8 | tt_100C_1v80, ss_125C_1v60, ss_150C_1v60 |
| Library | fa_1, maj3_1, xnor2_2, a2bb2oi_1, mux2i_1, ebufn_8, inv_1, buf_1 | tt_100C_1v80, ss_125C_1v60, ss_150C_1v60 |
| Extracted (Magic, capacitance only), in CI | xnor2_2, mux2i_1 | tt_100C_1v80, ss_125C_1v60, ss_150C_1v60 |

The figures below come from the runs named in the first column.

| Run | Result |
|---|---|
| `signoff run signoff/sortarc.toml` after `make lib` of commit 53e8774 | SIGNOFF PASS, 1839 of 1839 arc items, kit median 16.33% (plain, bound 25%), ebufn_8 13.40%, fa_1 furthest at 21.37% |
| `make check-pi` in the `make lib` of commit 0a1bf81 | every output of the library on its sign-off ladder and pi at three corners (41, 39 and 39 states): ebufn_8's pi within 3.47% of the ladder in transition and 2.34% in delay, every other cell's within 0.01%; the lumped capacitance makes ebufn_8 up to 123% slow (`doc/datasheet.rst`, Section 9) |
| `signoff run signoff/sortarc.toml` after `make lib` of commit 0a1bf81 | SIGNOFF PASS, 1839 of 1839 arc items, kit median 16.33%, 3 of 3 planted faults caught, `c2_folded_into_c1` among them |
| `make check-reduction` in the `make lib` of commit 53e8774 | 8 side states of a2bb2oi_1 simulated of its 12 (B1 and B2 to Y, three states each joined by their stage inputs), no other cell reduced; the four dropped states lie within 33% of the 5% or 2 ps bound of their class's tables at every point and corner (`doc/datasheet.rst`, Section 6) |
| `.ci/run` of commit 02d4107 on a clean clone, limited to two cores | sample: SIGNOFF PASS, 1122 of 1122 arc items, kit median 13.84% (plain); extracted: SIGNOFF PASS, 447 of 447 arc items, kit median 5.55% (extracted, bound 10%), xnor2_2 5.90%, mux2i_1 5.29%; 1734 s to the end of sign-off, 52.4 CPU-minutes in all |
| `make extracted PARASITICS=c JOBS=4`, then `signoff run signoff/sortarc-extracted.toml`, on commit e3374c4 | SIGNOFF PASS, 447 of 447 arc items, kit median 5.55% (extracted, bound 10%), xnor2_2 5.90%, mux2i_1 5.29%; 510 CPU-seconds for `make extracted` |
| `make extracted PARASITICS=rc JOBS=4`, then `signoff run signoff/sortarc-extracted.toml`, on commit e3374c4, with the capacitor cards rebuilt from Magic's `.ext` and `.res.ext` | SIGNOFF FAIL on the kit median alone, 10.26% against the 10% bound, xnor2_2 9.52%, mux2i_1 10.90% (11.68% before the rebuild, on commit 02d4107); 447 of 447 arc items; 688 CPU-seconds for `make extracted`. The library is built with capacitance only, which meets the 10% bound with room, while the resistive pair still misses it with its capacitors rebuilt; the architecture keeps capacitance only as the library's mode and the resistive mode as a study whose figures are given as measured (`doc/datasheet.rst`, Section 7) |

Histograms of the error against the kit, with and without the `when` tables, are in `reports/kit-histograms.tt_100C_1v80.md`, the state ranks of every arc at each corner are in `reports/arcs.CORNER.md`, the three-state checks of ebufn_8 are in `reports/tristate_disable.CORNER.md` and `reports/tristate_cap.CORNER.md`, and the reduction check is in `reports/reduction.CORNER.md`, all from the `make lib` of commit 53e8774. The pi-against-ladder check is in `reports/pi_ladder.CORNER.md`, from `make check-pi` of commit d576565 on the `make lib` of commit 0a1bf81. The histograms of the extracted pair are in `reports/kit-histograms-extracted.tt_100C_1v80.md`, from the `.ci/run` of commit 02d4107. The five-wire bus study is in `reports/bus.md`, from `make study-bus` of commit a58dcc4. Its worst RC class has both neighbours of the centre wire switching against the centre, as the reference found, but under RLC the same class stays worst (62.97 ps against 27.41 ps with every wire rising), so the reference's RLC finding stands on `signoff/pending` as a listed miss.

## 6. Tools and packages

| Tool or package | Use |
|---|---|
| ngspice 45 (libngspice, through ctypes) | all simulation; batch `ngspice` runs the three-state check decks, and a rendered point deck in the tests |
| Icarus Verilog | kit Verilog models and the logic that Yosys derives from written Liberty |
| Yosys | reads the written Liberty |
| Magic 8.3 | extracts the kit layouts in batch (`extract/extract.tcl`) |
| OpenSTA (`sta`) | reads the written Liberty with the sign-off load SPEF in `make check-pi`, and a written SPEF in the tests |
| numpy, networkx, liberty-parser | from PyPI, installed by `make venv` |
| pytest, pytest-xdist, scipy | from PyPI for the tests (pytest-xdist runs them in two processes, and scipy solves the closed-form RC ramp crossing) |

Every package that the specification names is served, so none is replaced.
