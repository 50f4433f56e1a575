# ----------------------------------------------------------------------
# cli_refusals.toml  Expressions the cell command must refuse
# ----------------------------------------------------------------------
# column is 1-based; words must appear in the message on stderr.

[[case]]
label  = "unbalanced"
text   = "!(A | B"
column = 2
words  = ["unbalanced parentheses"]

[[case]]
label  = "empty_group"
text   = "!()"
column = 2
words  = ["empty parentheses"]

[[case]]
label  = "unknown_character"
text   = "!(A ^ B)"
column = 5
words  = ["unknown character '^'"]

[[case]]
label  = "negated_literal"
text   = "!(!A | B)"
column = 3
words  = ["negated literal !A"]

[[case]]
label  = "constant"
text   = "!(A & 0)"
column = 7
words  = ["constant 0"]

[[case]]
label  = "double_negation"
text   = "!(!(A | B))"
column = 3
words  = ["double negation"]

[[case]]
label  = "not_inverting"
text   = "A | B"
column = 1
words  = ["not an inverting function", "must be supplied inverted"]
