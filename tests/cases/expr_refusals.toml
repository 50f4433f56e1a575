# ----------------------------------------------------------------------
# expr_refusals.toml  Expressions the parser must refuse
# ----------------------------------------------------------------------
# column is 1-based; words must appear in the message.

[[case]]
text   = "A | B"
column = 1
words  = ["not an inverting function", "one-stage complementary gate", "supplied inverted", "!(AN & BN)"]

[[case]]
text   = "(A1 | A2) & B1"
column = 1
words  = ["not an inverting function", "supplied inverted"]

[[case]]
text   = "!(!(A | B))"
column = 3
words  = ["double negation", "non-inverting", "supplied inverted"]

[[case]]
text   = "!!A"
column = 2
words  = ["double negation"]

[[case]]
text   = "!(!A | B)"
column = 3
words  = ["negated literal !A"]

[[case]]
text   = "!(A & B | !C)"
column = 11
words  = ["negated literal !C"]

[[case]]
text   = "!(A | !(B & C))"
column = 7
words  = ["negated sub-expression"]

[[case]]
text   = "!(A) & B"
column = 1
words  = ["not one inverted sum or product"]

[[case]]
text   = "!(A & 0)"
column = 7
words  = ["constant 0"]

[[case]]
text   = "!(1 | B)"
column = 3
words  = ["constant 1"]

[[case]]
text   = ""
column = 1
words  = ["empty expression"]

[[case]]
text   = "   "
column = 1
words  = ["empty expression"]

[[case]]
text   = "!()"
column = 2
words  = ["empty parentheses"]

[[case]]
text   = "!(A | ())"
column = 7
words  = ["empty parentheses"]

[[case]]
text   = "!(A | B"
column = 2
words  = ["unbalanced parentheses", "never closed"]

[[case]]
text   = "!(A | (B & C)"
column = 2
words  = ["unbalanced parentheses", "never closed"]

[[case]]
text   = "!(A | B))"
column = 9
words  = ["unbalanced parentheses", "no matching"]

[[case]]
text   = "!(A ^ B)"
column = 5
words  = ["unknown character '^'"]

[[case]]
text   = "!(A | B_1)"
column = 8
words  = ["unknown character '_'"]

[[case]]
text   = "!(a | B)"
column = 3
words  = ["upper-case"]

[[case]]
text   = "!(2A | B)"
column = 3
words  = ["start with a letter"]

[[case]]
text   = "!(A B)"
column = 5
words  = ["expected an operator"]

[[case]]
text   = "!(A |)"
column = 6
words  = ["expected an input name"]

[[case]]
text   = "!(A &"
column = 2
words  = ["unbalanced parentheses"]

[[case]]
text   = "!"
column = 2
words  = ["expected an input name"]
