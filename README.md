# sortarc

sortarc characterises sky130_fd_sc_hd cells from their transistor netlists with no Liberty as input. The function of each output is derived from its pull-up and pull-down graphs, every timing arc and the side-input states that sensitise it are enumerated, each state is simulated in ngspice, and the result is written as NLDM Liberty with `when` groups for every state. The kit's shipped Liberty is read only for its header attributes and index grids.

## 1. Commands

On a fresh machine of the project's kind, the first command sets up the virtual environment and runs the main job (the CI sample), and the second runs the tests.

```
make sample
make test
```

`make lib` builds every cell that the flow supports at every supported corner. Results go to `build/` (Liberty in `build/lib/CORNER/CELL.lib`, merged per corner into `build/lib/sortarc__CORNER.lib`). `.ci/run` installs what it uses, runs the tests, builds the sample, signs it off and prints `signoff/pending`.

## 2. Flow

The stages below each write a file that the next one reads.

| Stage | Command | Writes |
|---|---|---|
| Analysis | `sortarc analyse` | `build/analysis/CELL.json` |
| Simulation | `sortarc characterise --corner C` | `build/records/C/CELL.json`, cache in `build/cache/` |
| Liberty | `sortarc write --corner C`, `sortarc merge --corner C` | `build/lib/` |

Simulation runs one ngspice session per deck in a pool of worker processes (`-j`, default three quarters of the cores, rounded up), each with `OMP_NUM_THREADS=1` and a run folder of its own. Records are cached under the SHA-256 of the deck, its includes, the ngspice init lines and version, and the measurement code.

## 3. Sign-off

The project needs the machine's `signoff` command. It is configured by `signoff/sortarc.toml` (whole library) and `signoff/sortarc-sample.toml` (CI sample), both including the specification's limits in `signoff/sortarc.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, the list of open items.

## 4. Tools and packages

| Tool or package | Use |
|---|---|
| ngspice 45 (libngspice, through ctypes) | all simulation |
| Icarus Verilog | kit Verilog models and the logic that Yosys derives from written Liberty |
| Yosys | reads the written Liberty |
| OpenSTA (`sta`) | reads the written Liberty in tests |
| numpy, scipy, networkx, liberty-parser, pytest | from PyPI, installed by `make venv` |

The process kit is found through `$PDK_ROOT` and `$PDK` (sky130A).
