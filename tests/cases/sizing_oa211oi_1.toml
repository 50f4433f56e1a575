# ----------------------------------------------------------------------
# sizing_oa211oi_1.toml  Hand sizing of us_oa211oi_1 at drive 1
# ----------------------------------------------------------------------
# Y = !(D | A & (B | C)), one row. Widths are integer nanometres.
#
# Reference inverter (sg13g2_inv_1)  nMOS 740, pMOS 1120
# nMOS band 480 to 1440              height 960
# pMOS band 2060 to 3300             height 1240
# Finger floor (Cnt.a + 2 Cnt.c)     300
# Grid                               5
#
# Longest conducting path through each device
#   PDN  D || (A - (B || C))   D 1, A 2, B 2, C 2
#   PUN  D - (A || (B - C))    D 3, A 2, B 3, C 3
#
# Fingers F = max(ceil(Wn / 960), ceil(Wp / 1240)); finger = W / F rounded
# up to 5, never below 300; total = F x finger.

expression = "!(D | A & (B | C))"
drive      = 1
rows       = 1

[leaf.D]
# Wn = 1 x 740 = 740         ceil(740 / 960)  = 1
# Wp = 3 x 1120 = 3360       ceil(3360 / 1240) = ceil(2.71) = 3, so F = 3
# n finger 740 / 3 = 246.7, up to 250, floor 300, total 900 (grown from 740)
# p finger 3360 / 3 = 1120, total 3360
path_n   = 1
path_p   = 3
target_n = 740
target_p = 3360
need_n   = 1
need_p   = 3
fingers  = 3
finger_n = 300
finger_p = 1120
width_n  = 900
width_p  = 3360

[leaf.A]
# Wn = 2 x 740 = 1480        ceil(1480 / 960)  = 2
# Wp = 2 x 1120 = 2240       ceil(2240 / 1240) = 2, so F = 2
# n finger 740, p finger 1120
path_n   = 2
path_p   = 2
target_n = 1480
target_p = 2240
need_n   = 2
need_p   = 2
fingers  = 2
finger_n = 740
finger_p = 1120
width_n  = 1480
width_p  = 2240

[leaf.B]
# Wn = 2 x 740 = 1480        need 2
# Wp = 3 x 1120 = 3360       need 3, so F = 3
# n finger 1480 / 3 = 493.3, up to 495, total 1485
path_n   = 2
path_p   = 3
target_n = 1480
target_p = 3360
need_n   = 2
need_p   = 3
fingers  = 3
finger_n = 495
finger_p = 1120
width_n  = 1485
width_p  = 3360

[leaf.C]
# as B
path_n   = 2
path_p   = 3
target_n = 1480
target_p = 3360
need_n   = 2
need_p   = 3
fingers  = 3
finger_n = 495
finger_p = 1120
width_n  = 1485
width_p  = 3360

[raised.A]
# A raised from 2 to 3 fingers by the order step
# n finger 1480 / 3 = 493.3, up to 495, total 1485
# p finger 2240 / 3 = 746.7, up to 750, total 2250
fingers  = 3
finger_n = 495
finger_p = 750
width_n  = 1485
width_p  = 2250

[raised.D]
# D raised from 3 to 4 fingers
# n finger 740 / 4 = 185, floor 300, total 1200
# p finger 3360 / 4 = 840, total 3360
fingers  = 4
finger_n = 300
finger_p = 840
width_n  = 1200
width_p  = 3360
