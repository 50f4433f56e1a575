# ----------------------------------------------------------------------
# report_catalog.toml  Two small cells for the ordering report
# ----------------------------------------------------------------------

[[cell]]
name       = "us_nand2_r"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"

[[cell]]
name       = "us_o21ai_r"
expression = "!((A1 | A2) & B1)"
inputs     = ["A1", "A2", "B1"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_o21ai_1"
release    = "central"
