# ----------------------------------------------------------------------
# rings_no_nearest.toml  Central cell without a nearest kit gate
# ----------------------------------------------------------------------

[[cell]]
name       = "us_oa211oi_1"
expression = "!(D | A & (B | C))"
inputs     = ["A", "B", "C", "D"]
drive      = 1
rows       = 1
late       = ""
release    = "central"
composed   = [["sg13g2_or2_1", "sg13g2_a21oi_1"], ["sg13g2_o21ai_1", "sg13g2_nor2b_1"]]
