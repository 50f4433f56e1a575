# ----------------------------------------------------------------------
# catalog_late.toml  One cell with a late input
# ----------------------------------------------------------------------

[[cell]]
name       = "us_nand3_late_1"
expression = "!(A & B & C)"
inputs     = ["A", "B", "C"]
drive      = 1
rows       = 1
late       = "C"
nearest    = "sg13g2_nand3_1"
release    = "next"
