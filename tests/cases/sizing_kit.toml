# ----------------------------------------------------------------------
# sizing_kit.toml  Kit lengths of the sizing step, written by hand
# ----------------------------------------------------------------------
# Lengths in um, read from tech/sg13g2_template.json (template) and
# tech/sg13g2_rules.json (rule table). test_sizing.py compares this file
# with what cli.sizing_values derives from the same two files.
#
# inv      sg13g2_inv_1 widths, template inv_1.wn and inv_1.wp
# bands.n  low   pSD tie top 0.18 + pSD.j 0.30 = 0.48, which is above
#                substrate tie top 0.15 + Gat.d 0.07 + Gat.c 0.18 = 0.40
#          high  NWell bottom 1.75 - NW.d 0.31 = 1.44
# bands.p  low   NWell bottom 1.75 + NW.c 0.31 = 2.06
#          high  pMOS pSD top 3.60 - pSD.i 0.30 = 3.30, which is below
#                well tie bottom 3.63 - Gat.d 0.07 - Gat.c 0.18 = 3.38
# floor    Cnt.a 0.16 + 2 x Cnt.c 0.07 = 0.30
# grid     rule table grid
# length   Gat.a

floor  = 0.30
grid   = 0.005
length = 0.13

[inv]
n = 0.74
p = 1.12

[bands]
n = [0.48, 1.44]
p = [2.06, 3.30]
