# ----------------------------------------------------------------------
# ordering_exhaustive.toml  Exhaustive gate-order counts by hand
# ----------------------------------------------------------------------
# Sizes are those of drive 1 with the kit's inv_1. The space holds every
# series order of the free members, every input order and, for each
# leaf, the least finger count F or F + 1.

[nand2]
# PDN Y-A-n1-B-VSS or Y-B-n1-A-VSS: 2 series orders. Inputs A B or B A: 2.
# Fingers: nMOS 2 x 0.74 = 1.48 um over a 0.96 um band needs 2, pMOS
# 1.12 um needs 1, so F = 2 and each leaf takes 2 or 3: 4 choices.
# 2 x 2 x 4 = 16 sequences. Both devices of the PDN meet on n1 and both
# pMOS lie between Y and VDD, so every sequence joins without a break.
# Least columns: 2 + 2.
expression    = "!(A & B)"
fingers       = { A = 2, B = 2 }
sequences     = 16
least_breaks  = 0
least_columns = 4

[inv]
# One leaf, one series order, one input order, 1 or 2 fingers: 2
# sequences, neither with a break. 0.74 um and 1.12 um each fit one finger.
expression    = "!A"
fingers       = { A = 1 }
sequences     = 2
least_breaks  = 0
least_columns = 1

[nor2_late]
# PUN VDD-B-p1-A-Y with A held at the output: 1 series order, 2 input
# orders, fingers: pMOS 2 x 1.12 = 2.24 um over a 1.24 um band needs 2,
# so A and B take 2 or 3 each: 4 choices. 1 x 2 x 4 = 8 sequences.
expression    = "!(A | B)"
late          = "A"
fingers       = { A = 2, B = 2 }
sequences     = 8
least_breaks  = 0
least_columns = 4
