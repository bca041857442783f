# sortarc

sortarc characterises sky130_fd_sc_hd cells from their transistor netlists with no Liberty as input. The function of each output is derived from its pull-up and pull-down graphs, every timing arc and the side-input states that sensitise it are enumerated, each state is simulated in ngspice, and the result is written as NLDM Liberty with a `when` group for every state. The kit's shipped Liberty is read only for its header attributes and index grids. The design is described in `doc/datasheet.rst`.

## 1. Commands

On a fresh machine of the project's kind, the first command sets up the virtual environment and runs the main job (the CI sample), and the second runs the tests.

```
make sample
make test
```

The other targets are listed below.

| Target | Action |
|---|---|
| `make lib` | every supported cell at every corner, merged per corner into `build/lib/sortarc__CORNER.lib` |
| `make samples` | copies the Liberty of inv_1 at each corner into `samples/` after `make lib` |
| `make check-kit` | the analysis against the kit Verilog models, and the CDL reader against the SPICE reader, for every cell of `cells.txt`; every step runs, and the target fails if any step failed |
| `make signoff`, `make signoff-sample` | `signoff run` on the whole library or on the sample |
| `make histograms`, `make histograms-sample` | error histograms against the kit from the last sign-off run |

`.ci/run` installs what it uses, runs the tests, builds the sample, signs it off, writes its histograms and prints `signoff/pending`.

## 2. Flow

The stages below each write a file that the next one reads.

| Stage | Command | Writes |
|---|---|---|
| Analysis | `sortarc analyse` | `build/analysis/CELL.json` |
| Simulation | `sortarc characterise --corner C` | `build/records/C/CELL.json`, cache in `build/cache/` |
| Liberty | `sortarc write`, `sortarc merge` | `build/lib/C/CELL.lib`, `build/lib/sortarc__C.lib` |
| Report | `sortarc report` | `build/report/arcs.C.md` |

A cell with contention fails `sortarc analyse`, which prints each contended output and vector. Its analysis file is still written, with the contention and with no function for a contended output, so that `make check-kit` reports the vectors as mismatches against the kit. `characterise`, `write` and `report` refuse such a file and name the vectors. A cell whose analysis fails for any other reason is left with no analysis file. A cell named twice (in `cells.txt`, or on the command line and in the list) is refused with its line number.

The corners are kept in `corners.toml`, one `[[corner]]` each with its model section, supply, temperature, reference and extrapolation marks and the kit Liberty whose header and grids it takes. `sortarc corners` prints their names, and the Makefile builds every corner of the table. A test holds the table to the locked corners of `signoff/sortarc.limits.toml` (equal process, vdd and temp).

Simulation runs one ngspice session per deck in a pool of worker processes (`-j`, default three quarters of the cores, rounded up), each with `OMP_NUM_THREADS=1`, a run folder of its own and a fresh process for every deck. Records are cached under the SHA-256 of the deck, its includes, the ngspice init lines and version, and the measurement code.

## 3. Sign-off

The project needs the machine's `signoff` command. It is configured by `signoff/sortarc.toml` (the whole library) and `signoff/sortarc-sample.toml` (the CI sample), both including the specification's limits in `signoff/sortarc.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, the list of open items.

## 4. Coverage and results

The cells and corners built are listed below. ebufn_8 waits for the three-state decks, and the extracted netlists are not built yet. xor3_1 is refused by the analysis, because its pass-transistor stages are not supported yet, and stands on `signoff/pending` as a `miss:` row.

| Set | Cells | Corners |
|---|---|---|
| CI sample | maj3_1, xnor2_2, mux2i_1, a2bb2oi_1 | tt_100C_1v80, ss_125C_1v60, ss_150C_1v60 |
| Library | fa_1, maj3_1, xnor2_2, a2bb2oi_1, mux2i_1, inv_1, buf_1 | tt_100C_1v80, ss_125C_1v60, ss_150C_1v60 |

The figures below come from the runs named in the first column.

| Run | Result |
|---|---|
| `signoff run signoff/sortarc.toml` after `make lib` | SIGNOFF PASS, 1785 of 1785 arc items, kit median 16.4% (plain, bound 25%), fa_1 furthest |
| `.ci/run` on a clean clone, limited to two cores | SIGNOFF PASS, 1068 of 1068 arc items, kit median 13.9%, maj3_1 furthest, 1073 s in all |

Histograms of the error against the kit, with and without the `when` tables, are in `reports/kit-histograms.tt_100C_1v80.md`, and the state ranks of every arc at each corner are in `reports/arcs.CORNER.md`.

## 5. Tools and packages

| Tool or package | Use |
|---|---|
| ngspice 45 (libngspice, through ctypes) | all simulation |
| Icarus Verilog | kit Verilog models and the logic that Yosys derives from written Liberty |
| Yosys | reads the written Liberty |
| OpenSTA (`sta`) | reads the written Liberty in tests |
| numpy, networkx, liberty-parser | from PyPI, installed by `make venv` |
| pytest, scipy | from PyPI for the tests (scipy solves the closed-form RC ramp crossing) |

Every package that the specification names is served, so none is replaced. The process kit is found through `$PDK_ROOT` and `$PDK` (sky130A).
