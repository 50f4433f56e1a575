# ----------------------------------------------------------------------
# catalog_latin1.toml  A catalogue saved as Latin-1 (café)
# ----------------------------------------------------------------------

[[cell]]
name       = "us_nand2_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
