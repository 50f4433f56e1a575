# ----------------------------------------------------------------------
# qa_hand.toml  Small cell for qa.rb, pin A access counted by hand
# ----------------------------------------------------------------------
# Lengths are in um. The cell is 4 sites wide (1.92 um), with one signal
# pin A, a bar 0.90 by 0.29 um like the pin bars of the built cells, and a
# loose Metal2 wire of another net to its right. The tracks are those of
# qa_tracks.tcl: Metal1 at y = 0.48 j, Metal2 at x = 0.42 i.

cell = "qa_hand_1"

shapes = [
    # boundary and rails
    { layer = "prBoundary", rect = [0.0,   0.0,   1.92,  3.78 ] },
    { layer = "Metal1",     rect = [0.0,  -0.22,  1.92,  0.22 ] },
    { layer = "Metal1.pin", rect = [0.0,  -0.22,  1.92,  0.22 ] },
    { layer = "Metal1",     rect = [0.0,   3.56,  1.92,  4.0  ] },
    { layer = "Metal1.pin", rect = [0.0,   3.56,  1.92,  4.0  ] },

    # ties, which lie outside both gate bands
    { layer = "Activ",      rect = [0.0,  -0.15,  1.92,  0.15 ] },
    { layer = "Activ",      rect = [0.0,   3.63,  1.92,  3.93 ] },

    # two nMOS pieces (one break) and one pMOS piece (none)
    { layer = "Activ",      rect = [0.20,  0.60,  0.70,  1.10 ] },
    { layer = "Activ",      rect = [1.00,  0.60,  1.70,  1.10 ] },
    { layer = "Activ",      rect = [0.20,  2.20,  1.70,  3.20 ] },

    # pin A
    { layer = "Metal1",     rect = [0.30,  1.605, 1.20,  1.895] },
    { layer = "Metal1.pin", rect = [0.30,  1.605, 1.20,  1.895] },

    # Metal2 of another net, 0.04 um right of the pin
    { layer = "Metal2",     rect = [1.24,  1.30,  1.44,  2.20 ] },
]

labels = [
    { text = "VSS", at = [0.96, 0.0 ] },
    { text = "VDD", at = [0.96, 3.78] },
    { text = "A",   at = [0.75, 1.75] },
]

[breaks]
n = 1
p = 0

# ----------------------------------------------------------------------
# Hand count of pin A
# ----------------------------------------------------------------------
# Via1 0.19 square. Metal1 landing with V1.c 0.01 and V1.c1 0.05:
#   end caps in y, 0.21 by 0.29   centre y 1.75 only, x 0.405 to 1.095
#   end caps in x, 0.29 by 0.21   centre y 1.71 to 1.79, x 0.445 to 1.055
# Metal2 landing with M2.c 0.005 and M2.c1 0.05 must keep M2.b 0.21 from
# the wire at x 1.24, which spans the landing in y:
#   0.20 wide    centre x up to 1.24 - 0.21 - 0.10  = 0.93
#   0.29 wide    centre x up to 1.24 - 0.21 - 0.145 = 0.885
# So a Metal2 track is an access point when it lies at x 0.405 to 0.93.
#
# Metal2 tracks in the cell at an offset of k sites:
#   N, FS     0.42 i - 0.48 k
#   FN, S     1.92 + 0.48 k - 0.42 i
#
#   k   N, FS tracks in 0.405..0.93   count   FN, S tracks        count
#   0   0.42 0.84                     2       0.66                1
#   1   0.78                          1       0.72                1
#   2   0.72                          1       0.78                1
#   3   0.66                          1       0.42 0.84           2
#   4   0.60                          1       0.48 0.90           2
#   5   0.54 (0.96 blocked)           1       0.54 (0.96 blocked) 1
#   6   0.48 0.90                     2       0.60                1
#
# Each entry holds for 8 rows and 2 y orientations, so of 224 phases,
# 4 x 16 = 64 have 2 access points and 10 x 16 = 160 have 1. Phases run
# over k, then row, then N FS FN S, so the least, 1, comes first at x0 r0 FN.
#
# A Metal1 track crosses the pin over 0.16 when it lies at y 1.685 to 1.815.
# Metal1 tracks in the cell in row r:
#   N, FN     0.48 j - 3.78 r, which is 0.06 r modulo 0.48
#   FS, S     3.78 (r + 1) - 0.48 j, which is -0.06 (r + 1) modulo 0.48
#
#   r   N, FN                 FS, S
#   0   1.44 1.92             1.86
#   1   1.50                  1.80  crosses
#   2   1.56                  1.74  crosses
#   3   1.62                  1.68  (0.005 short)
#   4   1.68  (0.005 short)   1.62
#   5   1.74  crosses         1.56
#   6   1.80  crosses         1.50
#   7   1.86                  1.44 1.92
#
# So 4 of the 16 row and orientation pairs cross, a Metal1 share of 0.25.

[hand]
metal2_least   = 1
least_phase    = "x0 r0 FN"
metal2_twos    = 64
metal2_ones    = 160
metal1_share   = 0.25
metal2_shapes  = 1
phases         = 224

# the tables above, by k and by r
metal2_n       = [2, 1, 1, 1, 1, 1, 2]
metal2_fn      = [1, 1, 1, 2, 2, 1, 1]
metal1_n       = [0, 0, 0, 0, 0, 1, 1, 0]
metal1_fs      = [0, 1, 1, 0, 0, 0, 0, 0]
