# ----------------------------------------------------------------------
# rings_port_order.toml  us_oa211oi_1 with C listed before B
# ----------------------------------------------------------------------
# Through A, B = 1 and C = 1 both sensitise; the input listed first is
# the one held high.

[[cell]]
name       = "us_oa211oi_1"
expression = "!(D | A & (B | C))"
inputs     = ["A", "C", "B", "D"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_a21oi_1"
release    = "central"
composed   = [["sg13g2_or2_1", "sg13g2_a21oi_1"], ["sg13g2_o21ai_1", "sg13g2_nor2b_1"]]
