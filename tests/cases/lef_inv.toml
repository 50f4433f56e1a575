# ----------------------------------------------------------------------
# lef_inv.toml  Small inverter for the LEF writer, areas by hand
# ----------------------------------------------------------------------
# Lengths are in um. One GatPoly column crosses an nMOS and a pMOS finger.
# The source strips (left) go to the rails and the drain strips (right)
# to Y, so the two sides are made unequal in length on purpose.

cell    = "lef_inv_1"
ports   = ["Y", "A", "VDD", "VSS"]
pininfo = "A:I Y:O VDD:B VSS:B"
devices = [
    "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1",
    "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1",
]

shapes = [
    # boundary and rails
    { layer = "prBoundary", rect = [0.0,   0.0,   1.44,  3.78] },
    { layer = "Metal1",     rect = [0.0,  -0.22,  1.44,  0.22] },
    { layer = "Metal1.pin", rect = [0.0,  -0.22,  1.44,  0.22] },
    { layer = "Metal1",     rect = [0.0,   3.56,  1.44,  4.0 ] },
    { layer = "Metal1.pin", rect = [0.0,   3.56,  1.44,  4.0 ] },

    # substrate and well ties under the rails
    { layer = "Activ",      rect = [0.0,  -0.15,  1.44,  0.15] },
    { layer = "Activ",      rect = [0.0,   3.63,  1.44,  3.93] },
    { layer = "Cont",       rect = [0.16, -0.08,  0.32,  0.08] },
    { layer = "Cont",       rect = [1.12, -0.08,  1.28,  0.08] },
    { layer = "Cont",       rect = [0.16,  3.70,  0.32,  3.86] },
    { layer = "Cont",       rect = [1.12,  3.70,  1.28,  3.86] },

    # fingers: nMOS W = 1.24 - 0.50 = 0.74, pMOS W = 3.32 - 2.20 = 1.12
    { layer = "Activ",      rect = [0.315, 0.50,  1.205, 1.24] },
    { layer = "Activ",      rect = [0.315, 2.20,  1.205, 3.32] },

    # gate column, L = 0.785 - 0.655 = 0.13, and its poly pad off the Activ
    { layer = "GatPoly",    rect = [0.655, 0.32,  0.785, 3.50] },
    { layer = "GatPoly",    rect = [0.25,  1.60,  0.785, 1.90] },
    { layer = "Cont",       rect = [0.32,  1.67,  0.48,  1.83] },
    { layer = "Metal1",     rect = [0.27,  1.67,  0.53,  1.83] },
    { layer = "Metal1.pin", rect = [0.27,  1.67,  0.53,  1.83] },

    # sources and their teeth to the rails
    { layer = "Cont",       rect = [0.385, 0.79,  0.545, 0.95] },
    { layer = "Cont",       rect = [0.385, 2.68,  0.545, 2.84] },
    { layer = "Metal1",     rect = [0.385, 0.0,   0.545, 0.95] },
    { layer = "Metal1",     rect = [0.385, 2.68,  0.545, 3.78] },

    # drains tied by the Y wire; the pin covers only its middle
    { layer = "Cont",       rect = [0.895, 0.79,  1.055, 0.95] },
    { layer = "Cont",       rect = [0.895, 2.68,  1.055, 2.84] },
    { layer = "Metal1",     rect = [0.895, 0.79,  1.055, 2.84] },
    { layer = "Metal1.pin", rect = [0.895, 1.20,  1.055, 2.40] },
]

labels = [
    { text = "VSS", at = [0.72,  0.0 ] },
    { text = "VDD", at = [0.72,  3.78] },
    { text = "A",   at = [0.40,  1.75] },
    { text = "Y",   at = [0.975, 1.75] },
]

# A point on the Y wire below its pin shape
off_pin = [0.975, 1.0]

[antenna]
# Gate area behind A: the column over both fingers
#   nMOS  0.13 x 0.74 = 0.0962
#   pMOS  0.13 x 1.12 = 0.1456
#   sum                 0.2418
A = 0.2418

# Diffusion on Y: the drain strips right of the column, 1.205 - 0.785 = 0.42 long
#   nMOS  0.42 x 0.74 = 0.3108
#   pMOS  0.42 x 1.12 = 0.4704
#   sum                 0.7812
# The source strips, 0.655 - 0.315 = 0.34 long, would give 0.6324 instead.
Y = 0.7812
