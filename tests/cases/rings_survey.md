<!-- rings_survey.md  Survey table of us_oa211oi_1 for the ring tests -->
# Ring oscillators

Figures of make rings-survey at tt and ss, copied for the tests.

| ring | input | side inputs | tt (MHz) | ss (MHz) | slowest |
|---|---|---|---|---|---|
| us_oa211oi_1 | A | B=1 C=0 D=0 | 749.1 | 460.8 |  |
| us_oa211oi_1 | B | A=1 C=0 D=0 | 566.2 | 350.2 |  |
| us_oa211oi_1 | C | A=1 B=0 D=0 | 533.3 | 328.6 | yes |
| us_oa211oi_1 | D | A=0 B=0 C=0 | 1200.1 | 736.9 |  |
| sg13g2_a21oi_1 | A1 | A2=1 B1=0 | 802.1 | 498.1 |  |
| sg13g2_a21oi_1 | A2 | A1=1 B1=0 | 742.5 | 459.9 | yes |
| sg13g2_a21oi_1 | B1 | A1=0 A2=0 | 1335.2 | 834.7 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | A | B=1 C=0 D=0 | 801.4 | 497.6 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | B | A=1 C=0 D=0 | 332.9 | 206.6 | yes |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | C | A=1 B=0 D=0 | 340.7 | 211.8 |  |
| sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) | D | A=0 B=0 C=0 | 1335.4 | 834.8 |  |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | A | B=1 C=0 D=0 | 372.9 | 232.5 |  |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | B | A=1 C=0 D=0 | 307.2 | 192.0 | yes |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | C | A=1 B=0 D=0 | 321.0 | 200.8 |  |
| sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) | D | A=0 B=0 C=0 | 1096.1 | 685.4 |  |
