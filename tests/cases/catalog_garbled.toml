# ----------------------------------------------------------------------
# catalog_garbled.toml  Catalogues with one defect each
# ----------------------------------------------------------------------
# Each case holds a whole catalogue as text; loading it must fail with a
# message holding every string in words (the cell and the key).

[[case]]
label = "missing key"
words = ["cell us_bad_1", "missing key 'rows'"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "unknown key"
words = ["cell us_bad_1", "unknown key 'height'"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
height     = 3.78
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "drive zero"
words = ["cell us_bad_1", "'drive'", "positive integer"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 0
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "drive fractional"
words = ["cell us_bad_1", "'drive'", "positive integer"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1.5
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "drive as text"
words = ["cell us_bad_1", "'drive'", "positive integer"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = "2"
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "rows three"
words = ["cell us_bad_1", "'rows'", "1 or 2"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 3
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "rows zero"
words = ["cell us_bad_1", "'rows'", "1 or 2"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 0
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "input missing"
words = ["cell us_bad_1", "'inputs'", "differs"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B & C)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand3_1"
release    = "central"
'''

[[case]]
label = "input extra"
words = ["cell us_bad_1", "'inputs'", "differs"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B", "C"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "input twice"
words = ["cell us_bad_1", "'inputs'", "differs"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "late not an input"
words = ["cell us_bad_1", "'late'", "C"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = "C"
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "duplicate name"
words = ["cell us_twice_1", "duplicate 'name'"]
text  = '''
[[cell]]
name       = "us_twice_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"

[[cell]]
name       = "us_twice_1"
expression = "!(A | B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
'''

[[case]]
label = "expression does not parse"
words = ["cell us_bad_1", "'expression'", "column 9", "unbalanced"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B))"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "expression not inverting"
words = ["cell us_bad_1", "'expression'", "supplied inverted"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "A & B"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_and2_1"
release    = "central"
'''

[[case]]
label = "name not a string"
words = ["cell number 1", "'name'"]
text  = '''
[[cell]]
name       = 7
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "name with a space"
words = ["cell us bad", "'name'"]
text  = '''
[[cell]]
name       = "us bad"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "no cells"
words = ["no [[cell]] entries"]
text  = '''
'''

[[case]]
label = "unknown table"
words = ["unknown top-level key 'cells'"]
text  = '''
[[cells]]
name = "us_bad_1"
'''

[[case]]
label = "not TOML"
words = ["not valid TOML"]
text  = '''
[[cell]
name = "us_bad_1"
'''

[[case]]
label = "composed not a list"
words = ["'composed' must be a list of lists"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A | B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
composed   = "sg13g2_or2_1"
'''

[[case]]
label = "composed of one cell"
words = ["two or more kit cells"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A | B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
composed   = [["sg13g2_or2_1"]]
'''

[[case]]
label = "composed not names"
words = ["two or more kit cells"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A | B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
composed   = [["sg13g2_or2_1", 2]]
'''

[[case]]
label = "composed of a foreign cell"
words = ["'composed' cell sg13g2_nokit_1 is not a cell of the kit library"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A | B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
composed   = [["sg13g2_or2_1", "sg13g2_nokit_1"]]
'''
