# ----------------------------------------------------------------------
# ordering_catalogue.toml  Best gate order of every catalogue cell
# ----------------------------------------------------------------------
# Breaks are counted per network. Output diffusion (output_cap, nm) adds
# one finger width for every output strip of both networks, the wider one
# where two groups share the strip, and columns is the total finger count.
# A network drawn in both halves of a double-height cell counts both copies.
#
# us_oa211oi_1 and us_a32oi_1 are counted by hand below. The other
# single-row cells were taken from order_cell on commit 50f6a4b. The four
# double-height cells (us_nand4_4, us_nor4_4, us_a222oi_2, us_nand6_1)
# were taken from order_cell with the values of sizing_kit.toml in the
# change that added that file, once each network was sized in two
# halves, as printed by
#   python3 -m pytest -s -p no:cacheprovider tests/test_ordering.py -k whole_catalogue
# Every break count was then checked with breaks() on the chosen sequence.
# The single nMOS break of us_a222oi_2 (A1:4 A2:3 B1:3 B2:4 C1:4 C2:4)
# sits between B2 (n2 Y n2 Y n2) and C1 (n3 Y n3 Y n3), whose facing
# strips are n2 and n3. The exhaustive search (ordering.exhaustive) over
# every series order, leaf order and finger count (least or one more)
# found no order of that cell with fewer breaks.

[us_oa211oi_1]
# B3 C3 A3 D4, fingers in nm (nMOS / pMOS): B and C 495 / 1120,
# A 495 / 750, D 300 / 840
# PDN  n1 VSS n1 VSS | VSS n1 VSS n1 | n1 Y n1 Y | Y VSS Y VSS Y
#      output strips: inside A 495, A and D shared 495, inside D 300,
#      right end 300, total 1590
# PUN  p1 p2 p1 p2 | p2 VDD p2 VDD | VDD p1 VDD p1 | p1 Y p1 Y p1
#      output strips: two inside D, 2 x 840 = 1680
# 1590 + 1680 = 3270, no break in either network, 13 columns
sequence   = [["B", 3], ["C", 3], ["A", 3], ["D", 4]]
breaks_n   = 0
breaks_p   = 0
output_cap = 3270
columns    = 13

[us_o22ai_1]
breaks_n   = 0
breaks_p   = 0
output_cap = 3735
columns    = 11

[us_a211oi_1]
breaks_n   = 0
breaks_p   = 0
output_cap = 3570
columns    = 13

[us_nand4_4]
breaks_n   = 0
breaks_p   = 0
output_cap = 15200
columns    = 30

[us_oa211oi_2]
breaks_n   = 0
breaks_p   = 0
output_cap = 6045
columns    = 24

[us_a32oi_1]
# A1 A2 A3 B1 B2, three fingers each. Fingers in nm (nMOS / pMOS): A 740 / 750,
# B 495 / 750. Only the A3 B1 B2 end touches the output.
# PDN  ... | n1 Y n1 Y | Y n3 Y n3 | n3 VSS n3 VSS
#      inside A3 740, A3 and B1 shared 740, inside B1 495, total 1975
# PUN  ... | VDD p1 VDD p1 | p1 Y p1 Y | Y p1 Y p1
#      inside B1 750, shared 750, inside B2 750, total 2250
# 1975 + 2250 = 4225, no break in either network, 15 columns
breaks_n   = 0
breaks_p   = 0
output_cap = 4225
columns    = 15

[us_o221ai_1]
breaks_n   = 0
breaks_p   = 0
output_cap = 5215
columns    = 16

[us_nor4_4]
breaks_n   = 0
breaks_p   = 0
output_cap = 14890
columns    = 34

[us_a222oi_2]
breaks_n   = 1
breaks_p   = 0
output_cap = 11160
columns    = 22

[us_nand6_1]
breaks_n   = 0
breaks_p   = 0
output_cap = 5670
columns    = 20
