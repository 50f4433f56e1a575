# Characterisation

The built cells are characterised by `python -m usefulgatesynth characterise`, which `make lib` runs after `signoff extract`. It simulates the extracted netlist of each cell in ngspice at the two corners of the locked limits file, tt (1.2 V, 25 C) and ss (1.08 V, 125 C, worst-case resistors and capacitors), with the model lines and `.spiceinit` that `signoff` uses at the same corner. It writes `build/lib/us_gates_typ_1p20V_25C.lib` and `build/lib/us_gates_slow_1p08V_125C.lib`, the Verilog models with their `specify` blocks and the timing section of each datasheet. The committed copies are in `lib/`, `verilog/` and `doc/cells/`.

## 1 Method

### 1.1 Tables

The tables use the index values, thresholds and units of the kit's Liberty of the same corner: 7 input transitions from 18.6 ps to 2.507 ns, 7 loads from 1 fF to 300 fF, delays from 50% to 50% and transitions from 20% to 80%. The input is a straight ramp whose 20% to 80% time is the index value. Every input gets both output edges, and every arc is negative unate.

A side state sensitises an input when the output follows that input with the other inputs held. Every sensitising state of an input is tabulated. One ngspice run simulates one row of one input at one corner: seven copies of the cell for each state, one for each load, each with its own supply, input and side-input sources. The input rises and then falls, and each edge's window is long enough for the slowest copy, which the screening sets. An output that has not come within 2% of its rail by the end of a window fails the cell. The maximum time step is a tenth of the row's input transition and at most 50 ps, with the integration options of signoff's own decks (`klu method=gear reltol=1e-3 chgtol=1e-16`) and a trtol of 0.15.

Each input's states are first screened with one copy each at the table's two extreme points, (18.6 ps, 1 fF) and (2.507 ns, 300 fF). The screening sets the windows of the rows and is kept in each cell's result file for the timing groups of the faster states. A screening run whose output does not settle runs again with twice the window, at most three times.

The default timing group of an input holds, at every point, the greatest delay over its states and, apart, the greatest transition, so that setup analysis is safe. The result file names the state that gives each entry.

A state whose cell_rise or cell_fall lies more than 5% under the greatest over the input's states, at either screened point or at any of the 49 points of its tables, gets a timing group of its own with that state's four tables, an exact `when` and an `sdf_cond`, written before the default group as the kit writes sg13g2_a21oi_1. Hold analysis then sees the faster states. The margin is taken from the size of the greatest, because a slow input into a light load gives us_nand4_4 a negative cell_fall (-7.2 ps through A at tt, 2.507 ns and 1 fF), where the output crosses half the swing before the input does. The groups of a cell are the union over both corners, so the two libraries carry the same groups. The Verilog model has one conditional path for each group, `if (SDF_COND) (PIN => Y)`, with the delays of that group at 18.6 ps and 23.4 fF, and the default as `ifnone`. The view writer checks every model against the groups of both libraries, condition for condition and, at tt, delay for delay, and checks that every default table is at least every group's at every point.

### 1.2 Power and capacitance

Pin capacitance is the charge drawn from the input source over the whole window of an edge, divided by the swing, so that the Miller charge through the gate-drain overlap is counted. Rising and falling inputs are averaged apart over every copy of that input's runs, and their range is written beside them.

Leakage is found in one DC run per cell and corner, with one copy for every input state. It is the power of every source of the copy, the inputs' gate leakage included, and `cell_leakage_power` is the mean over the states.

The internal energy of an edge is the energy from the copy's supply over the edge's window, less the DC leakage of the state held through the window, and, on a rising output only, less the load's C V^2. On a falling output the load discharges into VSS, so the supply delivers no part of its energy. The internal_power group of an input holds the mean over its states.

### 1.3 Runs and failures

The runs go to a pool of `--jobs` workers, one ngspice thread each, each run in its own folder under `build/char/CELL/CORNER/`. Progress is printed as runs done of runs planned. The results are merged in a fixed order, so `result.json` does not depend on the number of workers. Wall and CPU times go to `time.json` beside it.

A run that fails, a measure that fails or a point that does not settle stops that cell only, with its deck and log named. The Liberty files are written for the other cells. The command prints the liberty and arcs rows of `signoff/pending` that cover the failed cell, writes them to `build/lib/failed.txt` and exits 1 unless both rows are already listed.

## 2 Extraction mode

The library is extracted with wire resistance (`parasitics = "rc"` in `signoff/usefulgatesynth.toml`), because the falling delay of us_nand4_4 through A moves by 2.69% at tt when the resistance is dropped, over the 2% under which C-only extraction would do. `make extraction-report` runs `python -m usefulgatesynth.extraction_mode`, which extracts every cell with both settings and simulates one table point (0.3294 ns, 64.8 fF) for every input and side state on both netlists.

Table 1 gives the greatest differences per cell from the runs `python -m usefulgatesynth.extraction_mode --cells us_oa211oi_1 us_o22ai_1 us_a211oi_1 us_nand4_4 --corner tt --jobs 3` and the same with `--corner ss`, on the cells of commit f7c4265 and the characteriser of this release. Wire resistance slows every point.

| cell | tt, rc over c (%) | tt, c over rc (%) | ss, rc over c (%) | ss, c over rc (%) |
|---|---:|---:|---:|---:|
| us_oa211oi_1 | +1.14 | -0.43 | +0.89 | -0.30 |
| us_o22ai_1 | +1.40 | -0.69 | +1.10 | -0.60 |
| us_a211oi_1 | +1.14 | -0.34 | +0.86 | -0.27 |
| us_nand4_4 | +2.69 | -0.50 | +1.70 | -0.40 |

The differences over 2% are the falling outputs of us_nand4_4 through A (131.99 ps against 135.54 ps) and B (+2.30%) at tt. The drive-4 cell has the longest output wiring and the smallest device resistance, so its wires weigh most.

## 3 Runs and time

The four central cells make 248 runs at the two corners: 224 table rows (16 inputs, 7 rows, 2 corners), 16 screening runs and 8 leakage runs. Every state is tabulated in the runs of its rows, so the timing groups of the faster states add no run. Table 2 counts the tabulated states and the groups with a `when`, which are the same at tt and ss, and the screening runs of each cell at each corner.

| cell | inputs | tabulated states | groups with a when | screening runs a corner | copies in a row run |
|---|---:|---|---|---:|---|
| us_oa211oi_1 | 4 | 10 (A 3, B 1, C 1, D 5) | 6 (A 2, D 4) | 2 | 7 to 35 |
| us_o22ai_1 | 4 | 12 (3 each) | 10 (A1 3, A2 3, B1 2, B2 2) | 2 | 21 |
| us_a211oi_1 | 4 | 8 (A1 1, A2 1, B1 3, C1 3) | 4 (B1 2, C1 2) | 2 | 7 to 21 |
| us_nand4_4 | 4 | 4 (1 each) | 0 | 2 | 7 |

That is 20 groups with a `when` at each corner, 40 tables of each kind over both, beside the 32 default groups.

Table 3 gives the times of the run that wrote the committed `lib/` files, `python -m usefulgatesynth characterise --cells us_oa211oi_1 us_o22ai_1 us_a211oi_1 us_nand4_4 --jobs 8` on this machine (8 cores), from the `time.json` files. The whole run took 14.7 minutes of wall time and 104 CPU-minutes.

| cell | tt wall (s) | tt CPU (s) | ss wall (s) | ss CPU (s) |
|---|---:|---:|---:|---:|
| us_oa211oi_1 | 267 | 752 | 409 | 853 |
| us_o22ai_1 | 373 | 764 | 517 | 892 |
| us_a211oi_1 | 294 | 572 | 267 | 686 |
| us_nand4_4 | 261 | 853 | 289 | 870 |

The first row of each input (18.6 ps) takes about half the time, because its step is 1.86 ps over a window that the slowest copy, at 300 fF, sets. On 2 cores the same 104 CPU-minutes project to about 52 minutes, against a share of 9 minutes for the central cells in a CI run that must end within 60 minutes. The timing groups of the faster states change none of this, since they are written from the same runs. The stage is over its share, and `signoff/pending` lists it with its measured time (`brief:ci_budget`). A window set row by row, from a screening point at the row's own transition, would shorten the first rows.

The ten catalogue cells have 152 sensitising states against the 34 of the four central cells. Scaled by the number of states, their characterisation would take about 460 CPU-minutes, some 230 minutes on 2 cores, so the next-release cells cannot join CI before the characteriser is much faster.

## 4 Use of the conditional delays

OpenSTA reads both libraries, writes the conditional delays to an SDF as `COND` entries beside the plain IOPATH, and reads them back. Icarus Verilog drops the `COND` entries of an SDF and keeps the plain path, so an SDF simulation there sees only the default delays. Yosys 0.69 does not read the `if` and `ifnone` paths of the models, as it does not read the kit's own models, and no step of the project reads the models with Yosys.
