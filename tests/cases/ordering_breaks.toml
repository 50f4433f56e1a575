# ----------------------------------------------------------------------
# ordering_breaks.toml  Break counts worked by hand
# ----------------------------------------------------------------------
# One network: devices as [leaf, drain, source]. A group of F fingers has
# F + 1 diffusion strips alternating between its two nets. An odd group
# faces either net left; an even group shows the same net at both ends.
# A break is a gap where the facing nets of two neighbours differ.

[chain]
# Y -A- n1 -B- n2 -C- VSS
devices = [["A", "Y", "n1"], ["B", "n1", "n2"], ["C", "n2", "VSS"]]

[[chain.case]]
# Y|n1 n1|n2 n2|VSS, an Euler path
sequence = [["A", 1], ["B", 1], ["C", 1]]
breaks   = 0

[[chain.case]]
# the same path walked from VSS; C must face VSS left
sequence = [["C", 1], ["B", 1], ["A", 1]]
breaks   = 0

[[chain.case]]
# A ends on Y or n1, C starts on n2 or VSS: one break, then C n2 meets B
sequence = [["A", 1], ["C", 1], ["B", 1]]
breaks   = 1

[[chain.case]]
# odd group of 3 acts as one edge: Y n1 Y n1 | n1 n2 | n2 VSS
sequence = [["A", 3], ["B", 1], ["C", 1]]
breaks   = 0

[[chain.case]]
# even A shows n1 at both ends (n1 Y n1), then n1 n2, n2 VSS
sequence = [["A", 2], ["B", 1], ["C", 1]]
breaks   = 0

[[chain.case]]
# even A at the right end, reached from VSS: VSS n2 | n2 n1 | n1 Y n1
sequence = [["C", 1], ["B", 1], ["A", 2]]
breaks   = 0

[[chain.case]]
# even B in the middle ends on n1 or n2, never both: one break either way
sequence = [["A", 1], ["B", 2], ["C", 1]]
breaks   = 1

[[chain.case]]
# B3 is odd again: Y n1 | n1 n2 n1 n2 | n2 VSS
sequence = [["A", 1], ["B", 3], ["C", 1]]
breaks   = 0

[[chain.case]]
# B first: n2 n1 | A loop n1 Y n1 | C needs n2 or VSS, one break
sequence = [["B", 1], ["A", 2], ["C", 1]]
breaks   = 1

[[chain.case]]
# two even groups apart: A loop n1, C loop n2, B between joins them
sequence = [["A", 2], ["B", 1], ["C", 2]]
breaks   = 0

[[chain.case]]
# A and C both even and adjacent: A ends Y or n1, C ends n2 or VSS
sequence = [["A", 2], ["C", 2], ["B", 1]]
breaks   = 1

[star]
# D from Y to VSS beside the chain Y -A- n1 -B- VSS
devices = [["D", "Y", "VSS"], ["A", "Y", "n1"], ["B", "n1", "VSS"]]

[[star.case]]
# VSS Y | Y n1 | n1 VSS
sequence = [["D", 1], ["A", 1], ["B", 1]]
breaks   = 0

[[star.case]]
# even D as a loop on Y (Y VSS Y), then Y n1, n1 VSS
sequence = [["D", 2], ["A", 1], ["B", 1]]
breaks   = 0

[[star.case]]
# even D as a loop on VSS (VSS Y VSS) after B, which ends on VSS
sequence = [["A", 1], ["B", 1], ["D", 2]]
breaks   = 0

[[star.case]]
# A and B even: A loop on n1, B loop on n1, D must then break
sequence = [["A", 2], ["B", 2], ["D", 1]]
breaks   = 1

[[star.case]]
# all even, D loop on Y or VSS, A on Y or n1, B on n1 or VSS: D Y, A Y, B breaks
sequence = [["D", 2], ["A", 2], ["B", 2]]
breaks   = 1
