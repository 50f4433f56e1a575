# ----------------------------------------------------------------------
# rings_limits.toml  Ring rows of the lock for the generator tests
# ----------------------------------------------------------------------
# The about texts of the lock for us_oa211oi_1 and us_nand4_4.

kind = "cells"
kit  = "ihp-sg13g2"

[[spec]]
name    = "ring_us_oa211oi_1_over_kit"
figure  = "ring_us_oa211oi_1.ratio"
min     = 1.0
stretch = true
unit    = "ratio"
about   = "slowest-input ring frequency over that of the sg13g2_a21oi_1 ring in the same deck"

[[spec]]
name   = "ring_us_oa211oi_1_over_composed"
figure = "ring_us_oa211oi_1.composed_ratio"
min    = 1.2
unit   = "ratio"
about  = "against sg13g2_or2_1 (B, C) into A2 of sg13g2_a21oi_1, and sg13g2_o21ai_1 (B, C, A) into B_N of sg13g2_nor2b_1"

[[spec]]
name    = "ring_us_nand4_4_over_kit"
figure  = "ring_us_nand4_4.ratio"
min     = 1.0
stretch = true
unit    = "ratio"
about   = "slowest-input ring frequency over that of the sg13g2_nand4_1 ring in the same deck"

[[spec]]
name    = "ring_us_nand4_4_over_composed"
figure  = "ring_us_nand4_4.composed_ratio"
min     = 1.2
stretch = true
unit    = "ratio"
about   = "with 20 fF on every stage, against sg13g2_nand4_1 into sg13g2_buf_4 with the same load"
