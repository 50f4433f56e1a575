# usefulgatesynth

usefulgatesynth turns a Boolean expression and a drive into a finished IHP SG13G2 standard cell: one complementary CMOS stage (complex AOI and OAI gates, wide NAND and NOR gates) drawn in 3.78 um rows beside sg13g2_stdcell, the widest across two rows. The Python package derives the pull-down and pull-up networks, sizes every device for the worst conducting path, chooses a gate order with the fewest diffusion breaks, writes the schematic and routes the cell on Metal1, with a straight Metal2 wire joining the pads of a repeated input where Metal1 cannot. KLayout macros draw the GDS and write the LEF abstract.

A double-height cell spans two rows on the site `us_DoubleSite` of `lef/us_sites.lef` (0.48 by 7.56 um), with VSS on both outer rails and VDD in the middle. Its lower half is planned as a single-row cell and mirrored about the VDD rail, so every gate column runs straight through all four bands and each network is drawn once in each half at half width. A network whose half width would fall under F x 0.30 um is drawn once, in the lower half. The NWell ties sit at the cell's ends under the middle rail, and the two halves of Y are joined by a vertical Metal2 strap that the LEF writes as part of pin Y.

## 1 Fresh machine

Two commands set up and exercise a fresh machine from the repository root.

| command | what it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` and this package in editable mode, and builds and characterises the default cell set (the Makefile's `CELLS`, now the central cells us_oa211oi_1, us_o22ai_1, us_a211oi_1 and the double-height us_nand4_4) into `build/` |
| `make check` | runs everything CI runs, stage by stage with its time: the build, extraction and characterisation, the unit tests, the ordering report and `signoff run signoff/usefulgatesynth.toml` |

`.ci/run` installs what it uses and calls `make check`.

## 2 Tools

The tools below must be on the machine. Only the process kit under `PDK_ROOT` is used.

| tool | used for |
|---|---|
| Python 3.11 with networkx, numpy, jinja2, klayout and pytest | the package and its tests |
| KLayout 0.30 (`klayout -b`) | drawing and LEF writing |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rule decks, kit cells, models |
| `signoff` | sign-off of the library, and the extraction that characterisation simulates |
| ngspice 45 | characterisation and the ring benches |
| OpenSTA (`sta`), Yosys and Icarus Verilog | tests of the Liberty and Verilog views |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) | the platform's routing tracks, read by the QA deck |

`signoff` is the project's sign-off command and the only judge of DRC, LVS, extraction, abutment, LEF, logic and the other checks it makes. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 3 Use

A single cell is built from an expression as follows.

```
usefulgatesynth cell --expr '!(D | A & (B | C))' --drive 1 --name us_oa211oi_1 --inputs 'A B C D'
```

`make` installs the package in editable mode, so the `usefulgatesynth` command runs from any folder and still finds `tech/` and `cells/` in this tree. Without that install, `python -m usefulgatesynth` works only from the repository root. The command prints the cell's width in sites, gate order, finger counts and diffusion breaks, and where each view went. A catalogue cell is built with `usefulgatesynth build us_oa211oi_1`, and a `cell` request equal to a catalogue entry takes that entry, datasheet comparison included. The rule table and template, and the double-height template mirrored from it, are regenerated from the kit with `make tech`.

The views go to `build/` below the current folder, or to the folder given by `--out`. They are written to a scratch folder inside it and moved into place only after every step has succeeded, so a failed run leaves an earlier build as it was. The scratch folder is removed on every exit.

### 3.1 Limits

The gate order search lists every order of every series group, so its time grows with the factorial of the group sizes. Requests past the limits below are refused before the search starts.

| quantity | limit |
|---|---|
| input occurrences (leaves), counted with repeats (`!(A & B \| C & (A \| B))` has 5) | 7 |
| distinct inputs | 6 |
| series-order combinations, the product over the series groups of both networks of the factorial of their free members | 720 |
| drive | 1 to 4 |
| rows | 1 or 2 |

A double-height cell wider than twice LU.a (40 um) is refused after the search, because the middle of its pMOS bands would lie too far from the end ties.

### 3.2 Names

Input names are compared without regard to case. A cell name must consist of lower-case letters, digits and underscores and start with a letter, so that no two cells differ in case alone. The names below are reserved.

| name | reserved for |
|---|---|
| input `Y`, `VDD`, `VSS` | the output and supplies of every cell |
| input `GND` | the ground node of ngspice |
| input N or P followed by digits (`N1`, `P12`) | the internal nets of the pull-down and pull-up networks |
| input or cell name equal to a Verilog keyword of IEEE 1364-2005 or IEEE 1800 | the Verilog model |
| cell name of a MACRO in the kit's standard-cell LEF | the kit library |
| cell name of a `.subckt` in the kit's ngspice models (`sg13_lv_nmos`, `rhigh`) | the kit devices |
| cell name of a catalogue cell, for the `cell` command | the catalogue, unless the request has the same expression (up to white space), inputs, drive, rows and late input |

### 3.3 Refusals

Bad input is refused with a message and exit status 2 before anything is written. The refusals are listed below.

| input | refused when |
|---|---|
| `--expr` | it does not parse, is not one inverted sum or product, or lies past a limit of section 3.1 |
| `--inputs` | it is empty, names an input twice or differs from the inputs of the expression |
| `--late` | it is empty, not an input, or an input that appears more than once |
| `--drive`, `--rows` | the value lies outside section 3.1 |
| `--name` and input names | the name is malformed or reserved by section 3.2 |
| `--out` | it is a file, lies under a file or cannot be created |
| `--catalog` | it is missing, a folder, not UTF-8, not valid TOML, or has an entry that is garbled, reserved, past a limit or names a `nearest` cell absent from the kit |
| kit LEF | `$PDK_ROOT/ihp-sg13g2/` plus the template's `sources.lef` is missing (`PDK_ROOT` defaults to `/opt/pdk`) |
| `klayout` | it is not on PATH or a macro fails |
| track file | `$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl` is missing or garbled |

### 3.4 Gate order and delay estimate

`make ordering-report` runs the gate-order chooser and an exhaustive search of the same space (every series order, input order and finger count F or F + 1) on every catalogue cell and writes `doc/ordering.md`. It prints each cell on which the chooser has more diffusion breaks than the exhaustive least, and exits with status 1 when fewer than 9 of 10 cells reach it.

`usefulgatesynth/elmore.py` estimates tpHL and tpLH as 0.69 times the Elmore time constant of the worst conducting path, with every node on that path at its full diffusion capacitance. It is tested against hand-worked cases, among them section 4 of 'Exercise 21: complex gate D plus A times (B plus C), sizing and Elmore delays'. `make elmore-report` fits its SG13G2 unit values to the extracted sg13g2_inv_1 at tt and ss and writes `doc/elmore.md`, which sets the estimates of every input of the built cells beside ngspice on the extracted cells. It runs outside `make check`.

`make rings-survey` runs every input of each cell, nearest kit gate and kit composition in an 11-stage ring at tt and ss, records the slowest in `doc/rings.md` and writes the decks `benches/ring_CELL.sp` again. It runs outside `make check`, and `signoff run` runs the decks.

### 3.5 Characterisation

`make lib` extracts the built cells with `signoff extract` (with wire resistance, `parasitics = "rc"`) and runs `usefulgatesynth characterise`, which simulates them in ngspice at the corners of the locked limits file and writes `build/lib/us_gates_typ_1p20V_25C.lib` and `build/lib/us_gates_slow_1p08V_125C.lib`. Each input has a default timing group of its slowest states and a group of its own, with `when` and `sdf_cond`, for every side state more than 5% faster. It then rewrites each cell's Verilog with a `specify` block, whose conditional paths match those groups, and its datasheet with a timing section, both read from the typical Liberty. The table indexes, thresholds and units are read from the kit's Liberty of the same corner, and the model lines are the ones `signoff` uses. One ngspice run simulates one row of one input's tables, with seven copies of the cell for every side state that sensitises the input, and runs go to a pool of `--jobs` workers (`JOBS`, default the core count), each in its own folder under `build/char/`. A cell whose run or measure fails is left out of the Liberty with its deck and log named, and the command exits 1 unless `signoff/pending` already lists it under the liberty and arcs rows. `doc/characterisation.md` gives the method's figures and times.

`make extraction-report` compares every cell's delays with and without wire resistance at one table point, outside `make check`.

### 3.6 Pin access

The build runs the QA deck `layout/qa.rb` after the LEF and writes `build/qa/CELL.json`. It places the cell in every phase against the platform's routing tracks and requires a Metal2 access point on every signal pin in each of them. It also compares the drawn diffusion breaks with the plan's in every band, and fails a contact that lies under a rail anywhere but on a tie strip. Its figures go into the datasheet. A failing pin does not stop `usefulgatesynth build`, but `make qa`, which `make` runs on every cell of `CELLS`, fails on it.

## 4 Repository

The folders below hold the sources. Generated files name their generator in their first line.

| folder | contents |
|---|---|
| `usefulgatesynth/` | the Python package |
| `layout/` | KLayout Ruby macros (drawing, LEF writer) |
| `cells/` | `catalog.toml` and the generated schematics |
| `tech/` | generated rule table, cell template and double-height template |
| `lef/`, `verilog/`, `doc/cells/` | released views, equal to the rebuilt ones, and the site LEF `lef/us_sites.lef` |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configuration, the locked limits copy and `pending` |
| `doc/` | datasheets and reports |
| `tests/` | pytest suites, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` the planted faults of the sign-off configuration |

`build/` holds everything else and is not committed.
