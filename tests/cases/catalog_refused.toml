# ----------------------------------------------------------------------
# catalog_refused.toml  Catalogues with a reserved name or past a limit
# ----------------------------------------------------------------------
# Each case holds a whole catalogue as text; loading it must fail with a
# message holding every string in words.

[[case]]
label = "kit cell name"
words = ["cell sg13g2_nand2_1", "'name'", "cell of the kit library"]
text  = '''
[[cell]]
name       = "sg13g2_nand2_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "kit cell name in upper case"
words = ["cell SG13G2_NAND2_1", "'name'", "lower-case"]
text  = '''
[[cell]]
name       = "SG13G2_NAND2_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "keyword name"
words = ["cell module", "'name'", "Verilog keyword"]
text  = '''
[[cell]]
name       = "module"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "keyword name in mixed case"
words = ["cell Primitive", "'name'", "lower-case"]
text  = '''
[[cell]]
name       = "Primitive"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "name starting with an underscore"
words = ["cell _us_bad_1", "'name'", "starting with a letter"]
text  = '''
[[cell]]
name       = "_us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "name starting with a digit"
words = ["cell 1us_bad", "'name'", "starting with a letter"]
text  = '''
[[cell]]
name       = "1us_bad"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "input is the output"
words = ["cell us_bad_1", "'inputs'", "input Y", "output"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(Y & B)"
inputs     = ["Y", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "input is a supply"
words = ["cell us_bad_1", "'inputs'", "input VDD", "supply"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & VDD)"
inputs     = ["A", "VDD"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "input is the ngspice ground"
words = ["cell us_bad_1", "'inputs'", "input GND"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A | GND)"
inputs     = ["A", "GND"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
'''

[[case]]
label = "input is an internal net"
words = ["cell us_bad_1", "'inputs'", "input N1", "internal net"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & N1)"
inputs     = ["A", "N1"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "input is a keyword"
words = ["cell us_bad_1", "'inputs'", "input WIRE", "Verilog keyword"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & WIRE)"
inputs     = ["A", "WIRE"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "drive five"
words = ["cell us_bad_1", "'drive'", "at most 4", "got 5"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 5
rows       = 1
late       = ""
nearest    = "sg13g2_nand2_1"
release    = "central"
'''

[[case]]
label = "seven inputs"
words = ["cell us_bad_1", "'expression'", "7 inputs", "limit is 6"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B & C & D & E & F & G)"
inputs     = ["A", "B", "C", "D", "E", "F", "G"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nand4_1"
release    = "central"
'''

[[case]]
label = "eight leaves"
words = ["cell us_bad_1", "'expression'", "8 input occurrences", "limit is 7"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B | C & D | E & F | A & B)"
inputs     = ["A", "B", "C", "D", "E", "F"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_a221oi_1"
release    = "central"
'''

[[case]]
label = "nearest not in the kit"
words = ["cell us_bad_1", "'nearest'", "sg13g2_nothere_1", "not a cell of the kit"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nothere_1"
release    = "central"
'''

[[case]]
label = "upper-case twin of a name"
words = ["cell US_TWICE_1", "'name'", "lower-case"]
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
name       = "US_TWICE_1"
expression = "!(A | B)"
inputs     = ["A", "B"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_nor2_1"
release    = "central"
'''

[[case]]
label = "name given twice"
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
label = "late input that appears twice"
words = ["cell us_bad_1", "late input A appears 2 times"]
text  = '''
[[cell]]
name       = "us_bad_1"
expression = "!(A & B | C & (A | B))"
inputs     = ["A", "B", "C"]
drive      = 1
rows       = 1
late       = "A"
nearest    = "sg13g2_a21oi_1"
release    = "central"
'''
