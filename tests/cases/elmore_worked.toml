# ----------------------------------------------------------------------
# elmore_worked.toml  Elmore cases worked by hand
# ----------------------------------------------------------------------
# Resistances in kOhm per square, Cd0 in fF per um of width per terminal,
# lengths in um, Cext in fF, delays in ps. Shape factors Z = W / L.

[worked]
# Section 4 of 'Exercise 21: complex gate D plus A times (B plus C),
# sizing and Elmore delays'. Zn = 2 for A, B and C and 1 for D; Zp = 3r
# for D, B and C and 2r for A. Output node: pMOS D 3.63 + nMOS D 0.5 +
# nMOS A 1.0 + Cext 10 = 15.13 fF. PDN node n1 (A, B, C): 3 x 1.0 fF.
# PUN node p1 (D, A, B) 3.63 + 2.42 + 3.63 = 9.68 fF, node p2 (B, C) 7.26 fF.
# tpHL = 0.69 (6.5 x 3.0 + 13 x 15.13) = 149.2
# tpLH = 0.69 (4.34 x 7.26 + 8.68 x 9.68 + 13.02 x 15.13) = 215.6
# inverter (Zn 1, Zp r) = 0.69 x 13 x (0.5 + 1.21 + 10) = 105.0
# The same gate with only the output node counted: 0.69 x 13 x 15.13 = 135.7
expression    = "!(D | A & (B | C))"
rn0           = 13.0
rp0           = 31.5
r             = 2.42
cd0           = 2.0
length        = 0.25
cext          = 10.0
zn            = { A = 2.0, B = 2.0, C = 2.0, D = 1.0 }
zp            = { A = 4.84, B = 7.26, C = 7.26, D = 7.26 }
shape_factors = 33.7
tphl          = 149.0
tplh          = 215.0
inverter      = 105.0
output_only   = 136.0

[nand2]
# Zn = 2 for A and B in series, Zp = r for each parallel pMOS. Same
# process as above. Output node: two pMOS drains 2 x 2 x 2.42 x 0.25 =
# 2.42, nMOS A drain 2 x 2 x 0.25 = 1.0, Cext 10: 13.42 fF. Node n1:
# A source and B drain, 2 x 1.0 = 2.0 fF.
# tpHL = 0.69 (6.5 x 2.0 + 13 x 13.42) = 0.69 x 187.46 = 129.3
# tpLH = 0.69 x 13.02 x 13.42 = 120.5 (one pMOS, r = 2.42)
# shape factors 2 + 2 + 2.42 + 2.42 = 8.84
expression    = "!(A & B)"
rn0           = 13.0
rp0           = 31.5
r             = 2.42
cd0           = 2.0
length        = 0.25
cext          = 10.0
zn            = { A = 2.0, B = 2.0 }
zp            = { A = 2.42, B = 2.42 }
shape_factors = 8.84
tphl          = 129.3
tplh          = 120.5
