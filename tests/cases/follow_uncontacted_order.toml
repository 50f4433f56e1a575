# ----------------------------------------------------------------------
# follow_uncontacted_order.toml  Order with one uncontacted gate gap
# ----------------------------------------------------------------------
# No order of a catalogue cell has a gap that needs a contact on neither
# network, so this one is written by hand. It is geometry only, and its
# networks are no logic function.
#
# A1 and A2 are one run of input A. The gap between A2 and B carries n1
# and p1, each named once, so it takes the uncontacted pitch. Only B has
# a pad next to that gap, because A's pad takes the columns beside A1.

cell    = "us_uncontacted_1"
rows    = 1
inputs  = ["A", "B"]
output  = "Y"
columns = ["A1", "A2", "B"]

[leaves.A1]
input = "A"
n     = { finger = 0.5 }
p     = { finger = 0.75 }

[leaves.A2]
input = "A"
n     = { finger = 0.5 }
p     = { finger = 0.75 }

[leaves.B]
input = "B"
n     = { finger = 0.5 }
p     = { finger = 0.75 }

[gaps]
n = [["VSS"], ["Y"], ["n1"], ["VSS"]]
p = [["VDD"], ["Y"], ["p1"], ["VDD"]]
