# ----------------------------------------------------------------------
# catalog_inside.toml  Cells just inside every limit
# ----------------------------------------------------------------------
# Six inputs, six input occurrences with 720 series orders, drive 4 and
# input names next to the reserved ones.

[[cell]]
name       = "us_nand6_4"
expression = "!(A & B & C & D & E & F)"
inputs     = ["A", "B", "C", "D", "E", "F"]
drive      = 4
rows       = 1
late       = ""
nearest    = "sg13g2_nand4_1"
release    = "central"

[[cell]]
name       = "us_nand2_n"
expression = "!(N & P1A)"
inputs     = ["N", "P1A"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"

[[cell]]
name       = "us_nor2_y"
expression = "!(YB | VDDA)"
inputs     = ["YB", "VDDA"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
