# ----------------------------------------------------------------------
# names_reserved.toml  Input and cell names refused and accepted
# ----------------------------------------------------------------------
# Names are compared without regard to case. Each refused entry holds the
# name and the words its message must contain.

accepted_inputs = ["A", "B1", "N", "P", "NA", "N1A", "PN1", "Y1", "YN", "VDDA", "VSS1",
                   "GNDA", "AND2", "ORB", "NOTA", "WIRES"]

accepted_cells = ["us_oa211oi_9", "us_module_1", "modules", "a", "sg13g2_inv", "sg13g2_inv_1a",
                  "x_1"]

[[refused_input]]
name  = "Y"
words = ["input Y", "output"]

[[refused_input]]
name  = "y"
words = ["input y", "output"]

[[refused_input]]
name  = "VDD"
words = ["input VDD", "supply"]

[[refused_input]]
name  = "Vss"
words = ["input Vss", "supply"]

[[refused_input]]
name  = "GND"
words = ["input GND", "ngspice"]

[[refused_input]]
name  = "gnd"
words = ["input gnd", "ngspice"]

[[refused_input]]
name  = "N1"
words = ["input N1", "internal net"]

[[refused_input]]
name  = "P1"
words = ["input P1", "internal net"]

[[refused_input]]
name  = "n12"
words = ["input n12", "internal net"]

[[refused_input]]
name  = "P007"
words = ["input P007", "internal net"]

# IEEE 1364-2005 keywords
[[refused_input]]
name  = "AND"
words = ["input AND", "and is a Verilog keyword"]

[[refused_input]]
name  = "OR"
words = ["input OR", "Verilog keyword"]

[[refused_input]]
name  = "CELL"
words = ["input CELL", "Verilog keyword"]

[[refused_input]]
name  = "UWIRE"
words = ["input UWIRE", "Verilog keyword"]

# IEEE 1800 keywords
[[refused_input]]
name  = "BIT"
words = ["input BIT", "Verilog keyword"]

[[refused_input]]
name  = "UNIQUE0"
words = ["input UNIQUE0", "Verilog keyword"]

[[refused_input]]
name  = "SOFT"
words = ["input SOFT", "Verilog keyword"]

[[refused_cell]]
name  = "sg13g2_inv_1"
words = ["cell name sg13g2_inv_1", "cell of the kit library"]

[[refused_cell]]
name  = "SG13G2_Nand2_1"
words = ["'SG13G2_Nand2_1'", "lower-case"]

[[refused_cell]]
name  = "module"
words = ["cell name module", "Verilog keyword"]

[[refused_cell]]
name  = "MODULE"
words = ["'MODULE'", "lower-case"]

[[refused_cell]]
name  = "always_ff"
words = ["cell name always_ff", "Verilog keyword"]

[[refused_cell]]
name  = "X_1"
words = ["'X_1'", "lower-case"]

[[refused_cell]]
name  = "sg13_lv_pmos"
words = ["cell name sg13_lv_pmos", "device subcircuit of the kit models"]

[[refused_cell]]
name  = "ntap1"
words = ["cell name ntap1", "device subcircuit of the kit models"]

[[refused_cell]]
name  = "1us_nand2"
words = ["'1us_nand2'", "starting with a letter"]

[[refused_cell]]
name  = "_us_nand2"
words = ["'_us_nand2'", "starting with a letter"]

[[refused_cell]]
name  = "us-nand2"
words = ["'us-nand2'", "letters, digits and underscores"]

[[refused_cell]]
name  = "us nand2"
words = ["'us nand2'", "letters, digits and underscores"]

[[refused_cell]]
name  = "../us_nand2"
words = ["'../us_nand2'", "letters, digits and underscores"]

[[refused_cell]]
name  = ""
words = ["''", "starting with a letter"]
