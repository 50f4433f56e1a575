# usefulgatesynth

usefulgatesynth turns a Boolean expression and a drive into a finished IHP SG13G2 standard cell: one complementary CMOS stage (complex AOI and OAI gates, wide NAND and NOR gates) drawn in 3.78 um rows beside sg13g2_stdcell. The Python package derives the pull-down and pull-up networks, sizes every device for the worst conducting path, chooses a gate order with the fewest diffusion breaks, writes the schematic and routes the cell on Metal1. KLayout macros draw the GDS and write the LEF abstract.

## 1 Fresh machine

Two commands set up and exercise a fresh machine from the repository root.

| command | what it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` and builds the default cell set (the Makefile's `CELLS`, now us_oa211oi_1) into `build/` |
| `make check` | runs everything CI runs: the unit tests, the build and `signoff run signoff/usefulgatesynth.toml` |

`.ci/run` installs what it uses and calls `make check`.

## 2 Tools

The tools below must be on the machine. Only the process kit under `PDK_ROOT` is used.

| tool | used for |
|---|---|
| Python 3.11 with networkx, numpy, jinja2, klayout and pytest | the package and its tests |
| KLayout 0.30 (`klayout -b`) | drawing and LEF writing |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rule decks, kit cells, models |
| `signoff` | sign-off of the library |

`signoff` is the project's sign-off command and the only judge of DRC, LVS, extraction, abutment, LEF, logic and the other checks it makes. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 3 Use

A single cell is built from an expression as follows.

```
python -m usefulgatesynth cell --expr '!(D | A & (B | C))' --drive 1 --name us_oa211oi_1 --inputs 'A B C D'
```

The command prints the cell's width in sites, gate order, finger counts and diffusion breaks, and where each view went. A catalogue cell is built with `python -m usefulgatesynth build us_oa211oi_1`. Bad input is refused with a message and exit status 2, and nothing is written. The rule table and template are regenerated from the kit with `make tech`.

## 4 Repository

The folders below hold the sources. Generated files name their generator in their first line.

| folder | contents |
|---|---|
| `usefulgatesynth/` | the Python package |
| `layout/` | KLayout Ruby macros (drawing, LEF writer) |
| `cells/` | `catalog.toml` and the generated schematics |
| `tech/` | generated rule table and cell template |
| `lef/`, `verilog/`, `doc/cells/` | released views, equal to the rebuilt ones |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configuration, the locked limits copy and `pending` |
| `doc/` | datasheets and reports |
| `tests/` | pytest suites, `cases/` written here, `fixtures/` taken from elsewhere |

`build/` holds everything else and is not committed.
