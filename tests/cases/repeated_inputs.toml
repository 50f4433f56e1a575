# ----------------------------------------------------------------------
# repeated_inputs.toml  Test cells whose inputs appear more than once
# ----------------------------------------------------------------------
# Built into build/cases/ and judged by tests/signoff/repeated_inputs.toml,
# never part of the library.

[[cell]]
name       = "x_lit_1"
expression = "!(A & B | A & C)"
inputs     = ["A", "B", "C"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_a22oi_1"
release    = "test"

# carry gate of the mirror adder
[[cell]]
name       = "x_carry_1"
expression = "!(A & B | C & (A | B))"
inputs     = ["A", "B", "C"]
drive      = 1
rows       = 1
late       = ""
nearest    = "sg13g2_a21oi_1"
release    = "test"
