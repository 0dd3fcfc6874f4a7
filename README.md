# GOPSAT

GOPSAT sizes and lays out switched-capacitor integrators for sigma-delta
modulators on SKY130. It is a Tcl tool that runs under tclsh and inside Magic
8.3, and it drives ngspice 45 and netgen. Its first block is int1, the first
integrator of a fully differential, second-order, 1-bit modulator at 1.2 V
+-10 %, 27 C, fs = 40 MHz and OSR 32.

## 1. Use

Two commands do all of the set-up on a fresh machine. Both first run
`.ci/setup`, which installs the Debian packages that are missing (make, patch,
rsync, tcl, tcllib) and stops with a message naming any tool below that is not
on PATH.

```
make            # draws the leaf cells and runs the whole sign-off
make test       # runs the tests, the prediction check and the sizing
make size       # sizes int1 from design/int1.tcl and the device tables
make netlist    # writes netlist/ota.spice and netlist/int1.spice from the sizes
make bench      # writes the testbenches in bench/ from the sizes
make spec-long  # runs the long forms of the benches in the sign-off
```

The Tcl tests end with a line `N passed, N failed`. Failing cases that are
kept on purpose are listed in `tests/misses.tsv` with a reason and a bound on
the ratio each prints, and are counted apart. A listed case whose ratio
leaves its bound fails, and so does a test file that exits with an error or
a test name that two files use. `make check-predict` compares the sizing
equations with small ngspice circuits, point by point. It exits 1 on a miss
that `tests/cases/predict/misses.tsv` does not list, or whose error leaves
the band listed for it, and `make test` runs it after the Tcl tests.
`make test` then sizes int1 into `build/size` and fails unless the result
equals the committed sizes and predictions. `make bench-size` times the
sizing on its own. `make views` writes the netlists and benches under
`build/`, where the sign-off holds the committed ones equal to them, and
`.ci/run` runs it before the tests. `gopsat compare --values FILE` sets the
predicted rows against the values of a sign-off run
(`build/signoff/int1/spec/values.csv`) and exits 1 when one lies more than
30 % from its prediction. `gopsat calibrate` writes the calibration table
`design/int1.calibration.tsv`, the settle bench's figure against the
sizing's prediction per corner, from such a run, and the sizing reads only
that table. `gopsat calibration check` runs after the sign-off in `.ci/run`
and fails when a fresh figure or the current prediction lies more than 5 %
from the table.

## 2. Tools

The tools that GOPSAT needs are given in the following table.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcllib | the tool itself and its tests |
| Magic 8.3 | leaf cells and tiles, extraction |
| netgen | LVS |
| ngspice 45 | device extraction, benches |
| KLayout | the kit's DRC deck, run by signoff |
| signoff | the project's sign-off |
| SKY130 in `$PDK_ROOT/sky130A` | models, Magic and netgen set-up |

`signoff run signoff/int1.toml` judges the design. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list in `signoff/pending`. The sign-off, the
EDA tools and the kit come with the machine and are not served by a package
registry, so none of them stands in for another.

## 3. Files

The repository keeps one folder per view, as listed in the following table.

| Folder | Contents |
|---|---|
| bin/ | `gopsat`, the command-line entry |
| gopsat/ | the Tcl stages |
| mag/ | leaf cells, the Magic Tcl that draws each, and `cells.tsv` |
| tables/ | device fits per corner, written by `gopsat extract` (`make tables`) |
| design/ | `int1.tcl`, the design targets, and the sizes and predictions that `gopsat size` writes |
| netlist/ | schematics of the leaf cells, and ota.spice and int1.spice, written by `gopsat netlist` |
| bench/ | signoff testbenches, written by `gopsat bench` |
| signoff/ | `int1.toml`, the locked `int1.limits.toml`, and `pending` |
| doc/ | design review table, reports |
| doc/extraction.md | how the device tables are extracted, and their values |
| doc/predictions.md | the sizing equations against ngspice, and the known misses |
| doc/sizing.md | the int1 design, the choices of the sizing and the predicted rows |
| doc/benches.md | the netlists and testbenches, and the measured rows |
| tests/ | `all.tcl`, test files, `cases/` (own inputs), `fixtures/` (a sign-off run's values), `faults/` (planted bugs) |

`gopsat leaf [CELL ...]` redraws the leaf cells listed in `mag/cells.tsv`. A
view whose content is unchanged is not rewritten.

## 4. Status

`signoff/pending` lists every row, cell, bench, view and fault of the mission
that is not built or not met yet, with its reason.
