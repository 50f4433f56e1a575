# ----------------------------------------------------------------------
# sizing_worst_paths.toml  Longest paths with the long branch on either side
# ----------------------------------------------------------------------
# Each case lists the devices on the longest rail-to-output path through
# every leaf, in the PDN (path_n) and in the PUN (path_p), with the width
# targets at drive 1 (nMOS 740 nm and pMOS 1120 nm per device on the path).
# The cases come in pairs, so the longer branch of a parallel group is
# listed once first and once last.

[[case]]
label      = "worked"
expression = "!(D | A & (B | C))"
# PUN D - (A || (B - C)), branches of 1 and 2 devices. 'Exercise 21: complex
# gate D plus A times (B plus C), sizing and Elmore delays (example from the
# slides)', section 2, gives Zp = 3r for D, B and C and 2r for A.
path_n     = { D = 1, A = 2, B = 2, C = 2 }
path_p     = { D = 3, A = 2, B = 3, C = 3 }
target_n   = { D = 740, A = 1480, B = 1480, C = 1480 }
target_p   = { D = 3360, A = 2240, B = 3360, C = 3360 }

[[case]]
label      = "worked_reversed"
expression = "!(D | (B | C) & A)"
# PUN D - ((B - C) || A), branches of 2 and 1 devices, same sizes as above
path_n     = { D = 1, A = 2, B = 2, C = 2 }
path_p     = { D = 3, A = 2, B = 3, C = 3 }
target_n   = { D = 740, A = 1480, B = 1480, C = 1480 }
target_p   = { D = 3360, A = 2240, B = 3360, C = 3360 }

[[case]]
label      = "long_branch_first"
expression = "!((A & B & C | D) & E)"
# PDN ((A - B - C) || D) - E, branches of 3 and 1 devices: E sees 3 + 1
# PUN ((A || B || C) - D) || E
path_n     = { A = 4, B = 4, C = 4, D = 2, E = 4 }
path_p     = { A = 2, B = 2, C = 2, D = 2, E = 1 }
target_n   = { A = 2960, B = 2960, C = 2960, D = 1480, E = 2960 }
target_p   = { A = 2240, B = 2240, C = 2240, D = 2240, E = 1120 }

[[case]]
label      = "long_branch_last"
expression = "!((D | A & B & C) & E)"
# PDN (D || (A - B - C)) - E, branches of 1 and 3 devices
path_n     = { A = 4, B = 4, C = 4, D = 2, E = 4 }
path_p     = { A = 2, B = 2, C = 2, D = 2, E = 1 }
target_n   = { A = 2960, B = 2960, C = 2960, D = 1480, E = 2960 }
target_p   = { A = 2240, B = 2240, C = 2240, D = 2240, E = 1120 }
