# us_oa211oi_1 energy and side-state cases

us_oa211oi_1 is the drive 1 gate Y = !(D | A & (B | C)). Two cases raised against the characterisation plan were simulated on its extracted netlist. Case A checks how internal energy is split between the two output edges. Case B checks how much the side inputs of an arc change its delay.

## 1 Conditions

Both decks ran under the conditions below.

| item | value |
|---|---|
| netlist | `build/extracted/us_oa211oi_1.spice` from `signoff extract` (Magic, 26 devices, 36 capacitors, no wire resistance) |
| models | `.lib cornerMOSlv.lib mos_tt` with the PDK's own `.spiceinit` |
| supply | 1.2 V |
| temperature | 25 C |
| input | ideal straight ramp, 0 to 100 % in 100 ps |
| simulator | ngspice-45, `set num_threads=1` |
| step limit | 2 ps (case A), 0.5 ps (case B) |
| tolerance | `reltol=1e-4` (case A), default (case B) |

## 2 Commands

The netlist was built and extracted from the project root, and the decks were run from `build/cases`.

```
python3 -m usefulgatesynth build us_oa211oi_1
signoff extract signoff/usefulgatesynth.toml us_oa211oi_1
mkdir -p build/cases
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/
cd build/cases
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 NGSPICE_INPUT_DIR=../.. ngspice -b ../../benches/case_falling_energy.sp > case_falling_energy.log 2>&1
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 NGSPICE_INPUT_DIR=../.. ngspice -b ../../benches/case_side_states.sp > case_side_states.log 2>&1
```

The decks include the netlist as `build/extracted/us_oa211oi_1.spice`. `NGSPICE_INPUT_DIR` adds the project root to the include search, because ngspice otherwise resolves a relative include only against the deck's folder, the working folder and its sourcepath.

## 3 Case A, internal energy on falling arcs

D was switched with A = B = C = 0 and 300 fF on Y. D rises at 2 ns (Y falls) and falls at 22 ns (Y rises). The supply energy is the integral of 1.2 V times the VDD current over a 10 ns window from the start of each input ramp, and over 2 ns to 32 ns for the cycle. Y was within 1 uV of its rail at the end of each window. Leakage power was averaged over 14 ns to 21 ns (Y low) and 34 ns to 43 ns (Y high) and removed for the time spent in each state.

The measured energies are listed below (run `benches/case_falling_energy.sp`, commands of section 2).

| quantity | value |
|---|---|
| leakage power, Y low | 0.316 nW |
| leakage power, Y high | 0.235 nW |
| supply energy, Y falling edge, less leakage | -0.81 fJ |
| supply energy, Y rising edge, less leakage | 444.16 fJ |
| supply energy, cycle, less leakage | 443.35 fJ |
| C V^2 of the load (300 fF, 1.2 V) | 432.00 fJ |

The internal energy given by each rule, and its closure against the cycle, are listed below (same run).

| rule | rise internal (fJ) | fall internal (fJ) | rise + fall + C V^2 (fJ) | cycle measured (fJ) |
|---|---|---|---|---|
| C V^2 taken off both edges | 12.16 | -432.81 | 11.35 | 443.35 |
| C V^2 taken off the rising edge only | 12.16 | -0.81 | 443.35 | 443.35 |

The case holds, because taking C V^2 off the falling edge gives -432.8 fJ there and leaves the cycle 432 fJ short, while taking it off the rising edge only closes on the measured 443.35 fJ. This matches the energy definition printed by `signoff help models`, which removes the load's C V^2 only where the supply charges it.

## 4 Case B, side states of a falling arc

The arc A rising to Y falling was simulated with D = 0 in each side state (B, C) that lets it switch. The arc D rising to Y falling was simulated in every side state (A, B, C) that holds Y high before the edge. All eight copies of the cell were driven by one input source in one transient run, each with 10 fF on Y. tpHL runs from 50 % of the input to 50 % of Y.

The delays are listed below (run `benches/case_side_states.sp`, commands of section 2).

| arc | side state | tpHL (ps) |
|---|---|---|
| A rising | B = 1, C = 0 | 74.13 |
| A rising | B = 0, C = 1 | 79.58 (slowest) |
| A rising | B = 1, C = 1 | 63.25 (fastest) |
| D rising | A = 0, B = 0, C = 0 | 53.21 (fastest) |
| D rising | A = 0, B = 0, C = 1 | 53.48 |
| D rising | A = 0, B = 1, C = 0 | 53.51 |
| D rising | A = 0, B = 1, C = 1 | 53.51 |
| D rising | A = 1, B = 0, C = 0 | 53.84 (slowest) |

The spread (slowest over fastest) is 1.258 on the A arc and 1.012 on the D arc.

The case holds on us_oa211oi_1 for the A arc, where a table of the slowest state (79.58 ps) overstates the fastest state (63.25 ps) by 26 %, so a hold check that reads it is optimistic. The D arc moves by only 1.2 % across its side states.
