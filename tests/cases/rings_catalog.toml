# ----------------------------------------------------------------------
# rings_catalog.toml  Central cells for the ring deck generator
# ----------------------------------------------------------------------
# us_nand4_4 spans two rows, so its deck runs the cell through its
# slowest input only. us_a32oi_1 is not central and names no composition.

[[cell]]
name       = "us_oa211oi_1"
expression = "!(D | A & (B | C))"
inputs     = ["A", "B", "C", "D"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_a21oi_1"
release    = "central"
composed   = [["sg13g2_or2_1", "sg13g2_a21oi_1"], ["sg13g2_o21ai_1", "sg13g2_nor2b_1"]]

[[cell]]
name       = "us_nand4_4"
expression = "!(A & B & C & D)"
inputs     = ["A", "B", "C", "D"]
drive      = 4
rows       = 2
late       = ""
nearest    = "sg13g2_nand4_1"
release    = "central"
composed   = [["sg13g2_nand4_1", "sg13g2_buf_4"]]

[[cell]]
name       = "us_a32oi_1"
expression = "!(A1 & A2 & A3 | B1 & B2)"
inputs     = ["A1", "A2", "A3", "B1", "B2"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_a22oi_1"
release    = "next"
