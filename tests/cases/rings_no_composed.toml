# ----------------------------------------------------------------------
# rings_no_composed.toml  Central cell without a kit composition
# ----------------------------------------------------------------------

[[cell]]
name       = "us_oa211oi_1"
expression = "!(D | A & (B | C))"
inputs     = ["A", "B", "C", "D"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_a21oi_1"
release    = "central"
