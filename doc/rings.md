# Ring oscillators

Every built central cell has a deck `benches/ring_CELL.sp`, written by `benches/make_rings.py` from `cells/catalog.toml`, the about texts of `signoff/usefulgatesynth.limits.toml` and the survey table of section 1.3. A deck holds an 11-stage ring of the cell through each of its inputs, a ring of the catalogue's nearest kit gate through that gate's slowest input, and a ring of each kit composition that the lock names through the composition's slowest input. The deck of the double-height us_nand4_4 runs the cell through its slowest input only, because its rings through all four inputs took longer than the three single-row decks together and gave the same figures. `signoff` runs the decks at tt and ss on the extracted netlists, kit gates included.

The rows of the specification stood as below in `signoff run signoff/usefulgatesynth.toml` of the `.ci/run` of commit ce82bc6 on a clean clone, worst corner ss. Every binding row of a built cell was met. The cells beat the kit compositions by 1.29 to 1.80 times, but us_oa211oi_1 and us_a211oi_1 reach only 0.71 and 0.73 of the nearest kit gate, sg13g2_a21oi_1, a stretch row. They also spend about 2.9 times its supply energy per transition (section 2).

| cell | slowest ring at ss (MHz, at least 100) | over the nearest kit gate (stretch, at least 1) | over the faster composition (at least 1.2) |
|---|---:|---:|---:|
| us_oa211oi_1 | 328.6 | 0.714 | 1.590 |
| us_o22ai_1 | 413.3 | 1.087 | 1.796 |
| us_a211oi_1 | 334.3 | 0.727 | 1.293 |

## 1 Survey of the slowest inputs

### 1.1 Rings

Every ring of the survey and of the decks is built in the same way. It has 11 stages and a supply source of its own, so its energy can be read apart from the others. Side inputs are tied to vdd or to ground. Of the side states under which the output follows the switching input, the one with the fewest inputs high is taken, and of those the one whose high inputs come first in port order. A single `.ic` holds the input of stage 0 at 0 V for the operating point, so the ring starts at once. Two periods are skipped and three are measured, from rise 3 to rise 6 of that node at vdd/2, with a maximum step of 10 ps.

The figures of a deck are listed below. A ring is named by its subject and switching input (`us_c`, `kit_a2`, `or2_a21oi_b`).

| figure | meaning |
|---|---|
| RING_mhz | 3 / (t6 - t3) of the ring, in MHz |
| RING_fj | supply energy of the ring from t3 to t6 over its 66 transitions, in fJ, for the cell's and the kit gate's rings |
| us_mhz, us_fj | the cell's slowest input |
| kit_mhz, kit_fj | the nearest kit gate through its slowest input |
| composed_mhz | the faster of the compositions, each through its slowest input |
| ratio | us_mhz / kit_mhz |
| loaded_mhz | the loaded ring of the cell, where the lock loads every stage |
| composed_ratio | us_mhz / composed_mhz, or loaded_mhz / composed_mhz where the lock loads every stage |

The transient of a deck ends 5.25 periods of its slowest ring at ss after the start, rounded up to a whole ns, which leaves room for rise 6 after the first edge. Where the lock loads every stage (us_nand4_4, 20 fF), the composition carries that load, and the deck adds a ring of the cell with the same load through the slowest input that the survey finds for the loaded cell.

### 1.2 Compositions

A composition is wired as its about text in the lock reads. The first gate takes the listed inputs of the cell in its own port order, or all inputs where none are listed. Its output drives the named pin of the second gate, or that gate's only input. The second gate takes the inputs listed after it, or else the cell's remaining inputs in catalogue order. The generator checks every composition against the cell's expression over all input values and refuses one that differs. The wiring that follows is shown below.

| cell | first gate, inputs in port order | drives | second gate, other inputs |
|---|---|---|---|
| us_oa211oi_1 | sg13g2_or2_1 (A = B, B = C) | A2 | sg13g2_a21oi_1 (A1 = A, B1 = D) |
| us_oa211oi_1 | sg13g2_o21ai_1 (A1 = B, A2 = C, B1 = A) | B_N | sg13g2_nor2b_1 (A = D) |
| us_o22ai_1 | sg13g2_or2_1 (A = B1, B = B2) | B1 | sg13g2_o21ai_1 (A1 = A1, A2 = A2) |
| us_a211oi_1 | sg13g2_or2_1 (A = B1, B = C1) | B1 | sg13g2_a21oi_1 (A1 = A1, A2 = A2) |
| us_a211oi_1 | sg13g2_a21oi_1 (A1 = A1, A2 = A2, B1 = B1) | B_N | sg13g2_nor2b_1 (A = C1) |
| us_nand4_4 | sg13g2_nand4_1 (A = A, B = B, C = C, D = D) | A | sg13g2_buf_4, with 20 fF on every stage |

### 1.3 Results

`make rings-survey` runs a deck for each ring subject with a ring through every input, by `signoff sim` at tt and ss on the extracted netlists, with a 40 ns transient. It writes the table below and then the decks again. The slowest input is the one whose ring is least at ss. In this run tt gives the same input for every subject. The rows of us_nand4_4, unloaded and with 20 fF on every stage, were added by the same survey once the cell was drawn, and the rows of its kit gate and composition came out unchanged.

| ring | input | side inputs | tt (MHz) | ss (MHz) | slowest |
|---|---|---|---|---|---|
| us_oa211oi_1 | A | B=1 C=0 D=0 | 749.1 | 460.8 |  |
| us_oa211oi_1 | B | A=1 C=0 D=0 | 566.2 | 350.2 |  |
| us_oa211oi_1 | C | A=1 B=0 D=0 | 533.3 | 328.6 | yes |
| us_oa211oi_1 | D | A=0 B=0 C=0 | 1200.1 | 736.9 |  |
| sg13g2_a21oi_1 | A1 | A2=1 B1=0 | 802.1 | 498.1 |  |
| sg13g2_a21oi_1 | A2 | A1=1 B1=0 | 742.5 | 459.9 | yes |
| sg13g2_a21oi_1 | B1 | A1=0 A2=0 | 1335.2 | 834.7 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | A | B=1 C=0 D=0 | 801.5 | 497.6 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | B | A=1 C=0 D=0 | 332.9 | 206.6 | yes |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | C | A=1 B=0 D=0 | 340.7 | 211.8 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | D | A=0 B=0 C=0 | 1335.4 | 834.8 |  |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | A | B=1 C=0 D=0 | 372.9 | 232.5 |  |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | B | A=1 C=0 D=0 | 307.2 | 192.0 | yes |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | C | A=1 B=0 D=0 | 321.1 | 200.8 |  |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | D | A=0 B=0 C=0 | 1096.1 | 685.4 |  |
| us_o22ai_1 | A1 | A2=0 B1=1 B2=0 | 668.0 | 413.3 | yes |
| us_o22ai_1 | A2 | A1=0 B1=1 B2=0 | 693.5 | 428.8 |  |
| us_o22ai_1 | B1 | A1=1 A2=0 B2=0 | 730.3 | 452.1 |  |
| us_o22ai_1 | B2 | A1=1 A2=0 B1=0 | 679.1 | 419.0 |  |
| sg13g2_o21ai_1 | A1 | A2=0 B1=1 | 603.5 | 380.1 | yes |
| sg13g2_o21ai_1 | A2 | A1=0 B1=1 | 655.1 | 413.9 |  |
| sg13g2_o21ai_1 | B1 | A1=1 A2=0 | 929.2 | 581.3 |  |
| sg13g2_or2_1 into sg13g2_o21ai_1 (us_o22ai_1) | A1 | A2=0 B1=1 B2=0 | 596.9 | 375.7 |  |
| sg13g2_or2_1 into sg13g2_o21ai_1 (us_o22ai_1) | A2 | A1=0 B1=1 B2=0 | 648.2 | 409.4 |  |
| sg13g2_or2_1 into sg13g2_o21ai_1 (us_o22ai_1) | B1 | A1=1 A2=0 B2=0 | 370.1 | 230.2 | yes |
| sg13g2_or2_1 into sg13g2_o21ai_1 (us_o22ai_1) | B2 | A1=1 A2=0 B1=0 | 379.5 | 236.5 |  |
| us_a211oi_1 | A1 | A2=1 B1=0 C1=0 | 543.2 | 334.3 | yes |
| us_a211oi_1 | A2 | A1=1 B1=0 C1=0 | 573.2 | 354.0 |  |
| us_a211oi_1 | B1 | A1=0 A2=0 C1=0 | 775.8 | 474.6 |  |
| us_a211oi_1 | C1 | A1=0 A2=0 B1=0 | 959.2 | 590.3 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_a211oi_1) | A1 | A2=1 B1=0 C1=0 | 793.5 | 492.5 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_a211oi_1) | A2 | A1=1 B1=0 C1=0 | 735.0 | 455.1 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_a211oi_1) | B1 | A1=0 A2=0 C1=0 | 414.8 | 258.5 | yes |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_a211oi_1) | C1 | A1=0 A2=0 B1=0 | 428.3 | 267.1 |  |
| sg13g2_a21oi_1 into sg13g2_nor2b_1 (us_a211oi_1) | A1 | A2=1 B1=0 C1=0 | 349.6 | 217.3 |  |
| sg13g2_a21oi_1 into sg13g2_nor2b_1 (us_a211oi_1) | A2 | A1=1 B1=0 C1=0 | 337.9 | 209.8 | yes |
| sg13g2_a21oi_1 into sg13g2_nor2b_1 (us_a211oi_1) | B1 | A1=0 A2=0 C1=0 | 423.4 | 263.9 |  |
| sg13g2_a21oi_1 into sg13g2_nor2b_1 (us_a211oi_1) | C1 | A1=0 A2=0 B1=0 | 1096.1 | 685.4 |  |
| us_nand4_4 | A | B=1 C=1 D=1 | 807.3 | 494.2 |  |
| us_nand4_4 | B | A=1 C=1 D=1 | 637.9 | 393.6 |  |
| us_nand4_4 | C | A=1 B=1 D=1 | 566.8 | 350.7 |  |
| us_nand4_4 | D | A=1 B=1 C=1 | 539.9 | 333.1 | yes |
| sg13g2_nand4_1 | A | B=1 C=1 D=1 | 680.1 | 412.4 |  |
| sg13g2_nand4_1 | B | A=1 C=1 D=1 | 637.3 | 386.8 |  |
| sg13g2_nand4_1 | C | A=1 B=1 D=1 | 609.0 | 370.2 |  |
| sg13g2_nand4_1 | D | A=1 B=1 C=1 | 595.7 | 362.2 | yes |
| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | A | B=1 C=1 D=1 | 284.4 | 175.3 |  |
| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | B | A=1 C=1 D=1 | 275.0 | 169.4 |  |
| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | C | A=1 B=1 D=1 | 268.6 | 165.5 |  |
| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | D | A=1 B=1 C=1 | 265.7 | 163.7 | yes |
| us_nand4_4 with 20fF | A | B=1 C=1 D=1 | 602.8 | 368.1 |  |
| us_nand4_4 with 20fF | B | A=1 C=1 D=1 | 500.5 | 307.2 |  |
| us_nand4_4 with 20fF | C | A=1 B=1 D=1 | 456.8 | 280.9 |  |
| us_nand4_4 with 20fF | D | A=1 B=1 C=1 | 442.0 | 271.0 | yes |

### 1.4 Why the slowest input is the slowest

In every subject the slowest input drives the transistor at the rail end of the longest series stack that it sits in. Its edge must then charge or discharge every internal node of the stack as well as the output, while an input nearer the output finds the nodes below it already at the rail. The pMOS stacks count for more than the nMOS stacks, since the pMOS devices are the weaker ones.

us_oa211oi_1 has the gate order B B B C C C A A A D D D D. In the pull-down network B and C lie in parallel between VSS and n1, A joins n1 to Y, and D joins Y to VSS. In the pull-up network C runs from VDD to p2, B from p2 to p1, A from VDD to p1 and D from p1 to Y. Through C (A = 1, B = D = 0) the rising edge discharges Y and n1, and the falling edge charges p2, p1 and Y through the three-device path C, B, D with C at VDD. B has the same place in the pull-down network but sits in the middle of that pull-up path, where p2 is already charged through C, so it is 6% faster. A switches the top of the pull-down stack and a pMOS beside the B and C pair, and D switches one device in each network.

us_o22ai_1 has the gate order A1 A1 A2 A2 A2 B1 B1 B1 B2 B2 B2. A1 and A2 lie in parallel between VSS and n1 below B1 and B2, A1 runs from VDD to p1 above A2, and B2 runs from VDD to p2 above B1. A1 is the only input at the rail end of both of its stacks. B2 is at the VDD end of its pMOS pair only and comes next, A2 is at the VSS end of the nMOS pair only, and B1 is at neither end and is the fastest.

us_a211oi_1 has the gate order A1 A1 A1 A2 A2 A2 B1 B1 B1 C1 C1 C1 C1. A1 runs from VSS to n1 below A2, and A1 and A2 lie in parallel from VDD to p2 above B1 (p2 to p1) and C1 (p1 to Y). Through A1 the rising edge discharges n1 and Y and the falling edge charges p2, p1 and Y. A2 has the same pMOS place but sits next to Y in the nMOS stack. B1 and C1 switch a single nMOS each and the middle and the output end of the pMOS stack.

sg13g2_a21oi_1 has A2 from VSS to net1 below A1, while A1 and A2 lie in parallel from VDD to net2, so A2 is slowest by its nMOS place alone. sg13g2_o21ai_1 has A1 from VDD to net14 above A2, with A1 and A2 in parallel below B1 in the pull-down network, so A1 is slowest by its pMOS place. sg13g2_nand4_1 stacks A, B, C and D from Y down to VSS, and its rings slow down in that order.

The compositions follow their gates. sg13g2_or2_1 is a NOR stage with A at the VDD end of its pMOS pair, followed by an inverter. The lock's (B, C) and (B1, B2) and (B1, C1) put the first-named input on that pin, so B of us_oa211oi_1 and B1 of us_o22ai_1 and us_a211oi_1 are the slowest inputs of the or2 compositions. Through the inputs that bypass the first gate, a composition ring is the ring of its second gate alone (A and D of the or2 into a21oi composition of us_oa211oi_1 equal A1 and B1 of sg13g2_a21oi_1). B of us_oa211oi_1 reaches A1 of sg13g2_o21ai_1, A2 of us_a211oi_1 reaches A2 of sg13g2_a21oi_1, and D of us_nand4_4 reaches D of sg13g2_nand4_1, each the slowest input of that gate.

### 1.5 Against the outside run

An outside run of the same benches gave the figures below, which this survey matches within 0.5%.

| ring | outside tt (MHz) | survey tt (MHz) | outside ss (MHz) | survey ss (MHz) |
|---|---|---|---|---|
| us_oa211oi_1 through C | 534 | 533.3 | 329 | 328.6 |
| sg13g2_a21oi_1 through A2 | 744 | 742.5 | 460 | 459.9 |
| sg13g2_or2_1 into sg13g2_a21oi_1 through C | 342 | 340.7 | 212 | 211.8 |

The outside run names C as the slowest input of the or2 into a21oi composition, while this survey finds B slower by 2.3% at tt and 2.5% at ss, because the lock's (B, C) puts B on the or2 pin at the VDD end. The deck of us_oa211oi_1 therefore runs that composition through B, at 332.9 MHz (tt) and 206.6 MHz (ss), 2.7% and 2.5% under the outside figures for C.

## 2 Rings of the sign-off run

The tables below hold every ring of the decks as `signoff run signoff/usefulgatesynth.toml in the .ci/run of commit ce82bc6 on a clean clone` printed them, in the deck logs under `build/signoff/usefulgatesynth/spec/`. The limits and their status are in that run's `spec/table.md`. Energy is the supply energy per transition of a ring, printed for the cell's and the kit gate's rings only. Width is the width in sites of what the ring is built of, from the LEF files.

### 2.1 tt

Table 1 lists the rings at tt.

| deck | ring | built of | sites | frequency (MHz) | energy (fJ) |
|---|---|---|---:|---:|---:|
| ring_us_oa211oi_1 | us_a | us_oa211oi_1 | 15 | 749.1 | 12.59 |
| ring_us_oa211oi_1 | us_b | us_oa211oi_1 | 15 | 566.2 | 15.49 |
| ring_us_oa211oi_1 | us_c | us_oa211oi_1 | 15 | 533.3 | 17.42 |
| ring_us_oa211oi_1 | us_d | us_oa211oi_1 | 15 | 1200.1 | 10.28 |
| ring_us_oa211oi_1 | kit_a2 | sg13g2_a21oi_1 | 5 | 742.5 | 5.99 |
| ring_us_oa211oi_1 | or2_a21oi_b | sg13g2_or2_1 + sg13g2_a21oi_1 | 10 | 332.9 |  |
| ring_us_oa211oi_1 | o21ai_nor2b_b | sg13g2_o21ai_1 + sg13g2_nor2b_1 | 10 | 307.2 |  |
| ring_us_o22ai_1 | us_a1 | us_o22ai_1 | 13 | 668.0 | 13.11 |
| ring_us_o22ai_1 | us_a2 | us_o22ai_1 | 13 | 693.5 | 12.13 |
| ring_us_o22ai_1 | us_b1 | us_o22ai_1 | 13 | 730.3 | 11.54 |
| ring_us_o22ai_1 | us_b2 | us_o22ai_1 | 13 | 679.1 | 12.77 |
| ring_us_o22ai_1 | kit_a1 | sg13g2_o21ai_1 | 5 | 603.5 | 6.60 |
| ring_us_o22ai_1 | or2_o21ai_b1 | sg13g2_or2_1 + sg13g2_o21ai_1 | 10 | 370.0 |  |
| ring_us_a211oi_1 | us_a1 | us_a211oi_1 | 15 | 543.2 | 17.22 |
| ring_us_a211oi_1 | us_a2 | us_a211oi_1 | 15 | 573.2 | 16.19 |
| ring_us_a211oi_1 | us_b1 | us_a211oi_1 | 15 | 775.8 | 12.33 |
| ring_us_a211oi_1 | us_c1 | us_a211oi_1 | 15 | 959.2 | 10.82 |
| ring_us_a211oi_1 | kit_a2 | sg13g2_a21oi_1 | 5 | 742.5 | 5.99 |
| ring_us_a211oi_1 | or2_a21oi_b1 | sg13g2_or2_1 + sg13g2_a21oi_1 | 10 | 414.8 |  |
| ring_us_a211oi_1 | a21oi_nor2b_a2 | sg13g2_a21oi_1 + sg13g2_nor2b_1 | 10 | 337.9 |  |

### 2.2 ss

Table 2 lists the rings at ss.

| deck | ring | built of | sites | frequency (MHz) | energy (fJ) |
|---|---|---|---:|---:|---:|
| ring_us_oa211oi_1 | us_a | us_oa211oi_1 | 15 | 460.8 | 10.13 |
| ring_us_oa211oi_1 | us_b | us_oa211oi_1 | 15 | 350.2 | 12.43 |
| ring_us_oa211oi_1 | us_c | us_oa211oi_1 | 15 | 328.6 | 13.98 |
| ring_us_oa211oi_1 | us_d | us_oa211oi_1 | 15 | 736.9 | 8.21 |
| ring_us_oa211oi_1 | kit_a2 | sg13g2_a21oi_1 | 5 | 459.9 | 4.82 |
| ring_us_oa211oi_1 | or2_a21oi_b | sg13g2_or2_1 + sg13g2_a21oi_1 | 10 | 206.6 |  |
| ring_us_oa211oi_1 | o21ai_nor2b_b | sg13g2_o21ai_1 + sg13g2_nor2b_1 | 10 | 192.0 |  |
| ring_us_o22ai_1 | us_a1 | us_o22ai_1 | 13 | 413.3 | 10.54 |
| ring_us_o22ai_1 | us_a2 | us_o22ai_1 | 13 | 428.8 | 9.73 |
| ring_us_o22ai_1 | us_b1 | us_o22ai_1 | 13 | 452.1 | 9.27 |
| ring_us_o22ai_1 | us_b2 | us_o22ai_1 | 13 | 419.0 | 10.28 |
| ring_us_o22ai_1 | kit_a1 | sg13g2_o21ai_1 | 5 | 380.0 | 5.29 |
| ring_us_o22ai_1 | or2_o21ai_b1 | sg13g2_or2_1 + sg13g2_o21ai_1 | 10 | 230.2 |  |
| ring_us_a211oi_1 | us_a1 | us_a211oi_1 | 15 | 334.3 | 13.81 |
| ring_us_a211oi_1 | us_a2 | us_a211oi_1 | 15 | 354.0 | 13.00 |
| ring_us_a211oi_1 | us_b1 | us_a211oi_1 | 15 | 474.6 | 9.90 |
| ring_us_a211oi_1 | us_c1 | us_a211oi_1 | 15 | 590.3 | 8.65 |
| ring_us_a211oi_1 | kit_a2 | sg13g2_a21oi_1 | 5 | 459.9 | 4.82 |
| ring_us_a211oi_1 | or2_a21oi_b1 | sg13g2_or2_1 + sg13g2_a21oi_1 | 10 | 258.5 |  |
| ring_us_a211oi_1 | a21oi_nor2b_a2 | sg13g2_a21oi_1 + sg13g2_nor2b_1 | 10 | 209.8 |  |
