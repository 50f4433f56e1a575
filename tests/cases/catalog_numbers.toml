# ----------------------------------------------------------------------
# catalog_numbers.toml  Garbled entries reported by their position
# ----------------------------------------------------------------------
# An entry without a usable name is reported as "cell number N", counted
# from 1.

[[case]]
label = "first entry not a table"
words = ["cell number 1:", "expected a [[cell]] table"]
text  = '''
cell = ["us_bad_1"]
'''

[[case]]
label = "second entry not a table"
words = ["cell number 2:", "expected a [[cell]] table"]
text  = '''
cell = [
  { name = "us_nand2_1", expression = "!(A & B)", inputs = ["A", "B"], drive = 1, rows = 1, late = "", nearest = "sg13g2_nand2_1", release = "central" },
  "us_bad_2",
]
'''

[[case]]
label = "first entry without a name"
words = ["cell number 1:", "missing key 'name'"]
text  = '''
[[cell]]
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "second entry without a name"
words = ["cell number 2:", "missing key 'name'"]
text  = '''
[[cell]]
name       = "us_nand2_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"

[[cell]]
expression = "!(A | B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
'''
